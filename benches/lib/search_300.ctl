*ng_script
* Secant search for the control voltage of a 300 MHz VCO on the whole circuit,
* with the loop in reset and VCTRL forced. The first run takes the deck's own
* vctrl_start; the best point is left in found.

set v1 = 0
set v0 = 0
set f0 = 0
set step = 0
set found = 0
set error = 1e12
set lower = 0.3
set upper = 1.7

repeat 6
  if $step > 0
    alterparam vctrl_start=$v1
    reset
  end
  save xcore.vcop xcore.vcon force vdda
  tran 5p 160n
  if $step = 0
    let start = mean(v(force))
    let top = mean(v(vdda)) - 0.3
    set v1 = "$&start"
    set upper = "$&top"
  end
  let ring = v(xcore.vcop) - v(xcore.vcon)
  let t_first = 0
  let t_last = 0
  meas tran t_first when ring=0 rise=10
  meas tran t_last when ring=0 rise=30
  let frequency = 0
  if t_last > t_first
    let frequency = 20 / (t_last - t_first)
  end
  set f1 = "$&frequency"
  echo "search: vctrl $v1 V gives $f1 Hz"

  * keep the best point
  let miss = abs(frequency - 300e6)
  if miss < $error
    set error = "$&miss"
    set found = $v1
  end

  * secant step, or a first step down, which raises the frequency
  let next = $v1 - 0.1
  if $step > 0
    let slope = ($f1 - $f0) / ($v1 - $v0)
    if slope < 0
      let next = $v1 + (300e6 - $f1) / slope
    end
  end
  if next < $lower
    let next = $lower
  end
  if next > $upper
    let next = $upper
  end
  set v0 = $v1
  set f0 = $f1
  set v1 = "$&next"
  set step = 1
end
