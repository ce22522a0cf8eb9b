*ng_script
* Secant search for the VCTRL of a ring frequency, with VCTRL forced by Vset
* and the ring outputs on outp and outn. Expects target (MHz) and leaves the
* best point in found and its rate in found_mhz.

set v0 = 1.2
set v1 = 1.0
set f0 = 0
set step = 0
set found = 0
set found_mhz = 0
set error = 1e12
repeat 7
  alter vset dc=$v1
  tran 10p 60n 30n
  let t_first = 0
  let t_last = 0
  meas tran t_first when v(outp)=v(outn) td=32n rise=1
  meas tran t_last when v(outp)=v(outn) td=32n rise=6
  let rate = 0
  if t_last > t_first
    let rate = 5 / (t_last - t_first) / 1e6
  end
  set f1 = "$&rate"
  let miss = abs(rate - $target)
  if miss < $error
    set error = "$&miss"
    set found = $v1
    set found_mhz = $f1
  end

  * secant step, or a fixed step down, which raises the rate
  let next = $v1 - 0.1
  let change = $v1 - $v0
  if $step > 0 & abs(change) > 1e-6
    let slope = ($f1 - $f0) / change
    if slope < 0 & $f1 > 0
      let next = $v1 + ($target - $f1) / slope
    end
  end
  if $step > 0 & abs(change) <= 1e-6
    let next = $v1
  end
  if next < 0.3
    let next = 0.3
  end
  if next > 1.7
    let next = 1.7
  end
  set v0 = $v1
  set f0 = $f1
  set v1 = "$&next"
  set step = 1
  destroy all
end
