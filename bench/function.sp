* geode-vref function bench
.include circuit/vref.spice
.include bench/pins.spice
.param lp=0 tlp1=150u tlp2=650u
* vntol is 10 uV, 600 times inside the narrowest window these benches judge (0.5% of VREF); at
* 1 uV the extracted npn array stopped transients with a time step too small.
.options method=gear reltol=1e-4 vntol=1e-5 itl1=500 rshunt=1e12

.control
* Fast from the ramp, low-power from 150 us, fast again from 650 us
tran 0.1u 850u 0 0.1u uic
let vout = v(vref)
meas tran fast1 avg v(vref) from=140u to=150u
meas tran slow avg v(vref) from=640u to=650u
meas tran fast2 avg v(vref) from=840u to=850u
let errors = abs(vector(3))
let errors[0] = abs(fast1 - 1.2)/1.2*100
let errors[1] = abs(slow - 1.2)/1.2*100
let errors[2] = abs(fast2 - 1.2)/1.2*100
let error_pct = vecmax(errors)

* Each change: peak deviation from the value before it, and time to stay within 1 mV of the value after it
let after_lp = (time gt 150u) * (time lt 650u)
let after_fast = time gt 650u
let step_lp_mv = vecmax(abs(vout - fast1)*after_lp)*1000
let step_fast_mv = vecmax(abs(vout - slow)*after_fast)*1000
let settle_lp_us = vecmax((abs(vout - slow) gt 1m)*after_lp*(time - 150u))*1e6
let settle_fast_us = vecmax((abs(vout - fast2) gt 1m)*after_fast*(time - 650u))*1e6
let step_mv = step_lp_mv
if step_fast_mv gt step_mv
  let step_mv = step_fast_mv
end
let settle_us = settle_lp_us
if settle_fast_us gt settle_us
  let settle_us = settle_fast_us
end
echo "error_pct = $&error_pct"
echo "step_mv = $&step_mv"
echo "settle_us = $&settle_us"
echo "step_lp_mv = $&step_lp_mv"
echo "settle_lp_us = $&settle_lp_us"
echo "step_fast_mv = $&step_fast_mv"
echo "settle_fast_us = $&settle_fast_us"
.endc
.end
