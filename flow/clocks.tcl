# Clock figures of pll_logic for each Liberty corner of the flow.
# The VCO peak and the vco_clk slew (20-80 % rise at the clkbuf output) come from
# `signoff sim signoff/pitro.toml overshoot` at ss_1v62_m40c and ff_1v98_125c, run on
# 2026-12-23 in folders build/signoff/p_over_ss and p_over_ff (post.log and run.log).
# The slow Liberty (ss_100C_1v60) gets the ss -40 C peak, which is conservative
# because the ring is slower hot.

set vco_peak_mhz(slow)  584.8
set vco_slew_ps(slow)   160.8
set vco_peak_mhz(fast)  1207.5
set vco_slew_ps(fast)   96.4

# Highest legal reference, with the 200 ps edges of the benches
set ref_mhz     50.0
set ref_slew_ps 200.0

# Highest VCO rate in lock (Fref x B / I), for the output divider
set lock_vco_mhz 340.0
