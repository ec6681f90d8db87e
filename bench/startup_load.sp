* geode-vref start-up bench over the load on VREF
.include circuit/vref.spice
.include bench/pins.spice
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12

.control
* The pin table allows any load from none to 10 pF on VREF, so the 10 us ramp of the start-up rows
* runs in both modes at each of these loads. Each run also gives the largest collector-emitter
* voltage of the core's npn13G2 (Q1, Q2 and the sense unit, from the labelled nets C1, C2 and QSC
* against E and E2), which the kit's card bounds at 1.6 V; two 10 ms ramps with no load add theirs.
set loads = ( 0 1p 3p 5p 7p 10p )
set modes = ( 1 0 )
foreach mode $modes
  foreach load $loads
    alterparam lp = $mode
    alterparam cload = $load
    alterparam tramp = 10u
    reset
    * A truncation tolerance of 1: at 7, as in the startup bench, one run stopped with a time step
    * too small as the npn array started to conduct.
    option reltol=1e-4 vntol=1e-5 trtol=1
    if $mode = 1
      tran 0.2u 1000u 0 1u uic
    else
      tran 0.2u 200u 0 1u uic
    end
    let vout = v(vref)
    let final = vout[length(vout) - 1]
    let outside = abs(vout - final) gt 0.005*final
    let settle = vecmax(outside*time)*1e6
    let settle = abs(settle)
    * A run that never reaches the reference reports its whole window.
    if abs(final - 1.2) gt 0.024
      let settle = time[length(time) - 1]*1e6
    end
    let peak = (vecmax(vout) - final)/1.2*100
    let vce = vecmax(v(xdut.xcore.c1) - v(xdut.xcore.e))
    let vce2 = vecmax(v(xdut.xcore.c2) - v(xdut.xcore.e2))
    let vces = vecmax(v(xdut.xcore.qsc) - v(xdut.xcore.e))
    if vce2 gt vce
      let vce = vce2
    end
    if vces gt vce
      let vce = vces
    end
    echo "Load $load on VREF, LP at $mode: settled at $&final V"
    if $mode = 1
      echo "lp_us = $&settle"
      echo "lp_overshoot_pct = $&peak"
    else
      echo "fast_us = $&settle"
      echo "fast_overshoot_pct = $&peak"
    end
    echo "vce_v = $&vce"
    setplot const
  end
end

* 10 MS RAMPS
* The extracted array stopped the fast-mode ramp at the slow corner with a time step too small near
* 0.9 V with the startup bench's looser reltol of 1e-3; at 1e-4 it passes.
foreach mode $modes
  alterparam lp = $mode
  alterparam cload = 0
  alterparam tramp = 10m
  reset
  option reltol=1e-4 vntol=1e-5 trtol=1
  tran 0.2u 11m 0 5u uic
  let vce = vecmax(v(xdut.xcore.c1) - v(xdut.xcore.e))
  let vce2 = vecmax(v(xdut.xcore.c2) - v(xdut.xcore.e2))
  let vces = vecmax(v(xdut.xcore.qsc) - v(xdut.xcore.e))
  if vce2 gt vce
    let vce = vce2
  end
  if vces gt vce
    let vce = vces
  end
  echo "10 ms ramp, LP at $mode"
  echo "vce_v = $&vce"
  setplot const
end
.endc
.end
