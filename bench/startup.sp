* geode-vref startup bench
.include circuit/vref.spice
.include bench/pins.spice
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12

* OFFSET
* 50 nA into OUTA moves VREF in low-power mode as far as 4.8 to 10.5 mV at the pair's input would
* (fast corner to slow corner), more than the 3.7 to 4.2 mV that the mirror offset gave before.
.param ioffset=0
IOFFSET 0 xdut.outa dc {ioffset}

* CASE
.param only_case=0
VONLY ONLY 0 dc {only_case}

.control
* Cases 1 and 2 are the rows' 10 us ramps in low-power and fast mode. Cases 3 to 6 are low-power cases
* that the start-up must also survive: an input offset of either sign, a 10 ms ramp, and a dip to 0.5 V
* for 50 us at 500 us.
set cases = ( 1 2 3 4 5 6 )
if $?bench_modes
  if $bench_modes = 0
    set cases = ( 2 )
  else
    set cases = ( 1 3 4 5 6 )
  end
end
* A block's own configuration runs the case of its row alone, and so does a row with only_case.
if $?bench_cases
  set cases = ( $bench_cases )
end
let only = @vonly[dc]
if only gt 0
  set cases = ( $&only )
end
foreach case $cases
  set offset = 0
  set start = 0
  set stop = 1000u
  set step = 1u
  alterparam lp = 1
  alterparam tramp = 10u
  alterparam tdip = 1
  set tolerance = 1e-4
  set truncation = 7
  if $case = 2
    alterparam lp = 0
    set stop = 200u
  end
  if $case = 3
    set offset = 50n
  end
  if $case = 4
    set offset = -50n
  end
  if $case = 5
    alterparam tramp = 10m
    set start = 10m
    set stop = 11m
    set step = 5u
    * The extracted array stops this ramp with "timestep too small" as it starts to conduct, near
    * 0.6 to 0.9 V. A looser reltol, with the 0.5% window five times wider, passed it until the bias
    * got its hold caps; a truncation tolerance of 1 instead of 7, which shortens the steps, passes
    * it at every corner since.
    set tolerance = 1e-3
    set truncation = 1
  end
  if $case = 6
    alterparam tdip = 500u
    set start = 554u
    set stop = 1500u
  end
  * The offset is a bench current into OUTA, a port that keeps its name in every extraction.
  alterparam ioffset = $offset
  reset
  * vntol of 10 uV, 600 times inside the 0.5% window: at 1 uV the extracted npn array stopped
  * transients with a time step too small.
  option reltol=$tolerance vntol=1e-5 trtol=$truncation
  tran 0.2u $stop 0 $step uic

  * Settled is the value at the end, held to 1.200 V +-2%; the time counts from the ramp or the dip.
  let vout = v(vref)
  let final = vout[length(vout) - 1]
  let outside = abs(vout - final) gt 0.005*final
  let settle = vecmax(outside*(time - $start))*1e6
  let settle = abs(settle)
  echo "settled_v = $&final"
  if abs(final - 1.2) gt 0.024
    if $case lt 3
      echo "Error: in case $case VREF settles at $&final V, outside 1.200 V +-2%, so this run is void"
    else
      * A case of the project's own rows that never reaches the reference reports its whole window.
      let settle = ($stop - $start)*1e6
    end
  end
  let peak = (vecmax(vout) - final)/1.2*100
  if $case = 1
    echo "lp_us = $&settle"
    echo "lp_overshoot_pct = $&peak"
  end
  if $case = 2
    echo "fast_us = $&settle"
    echo "fast_overshoot_pct = $&peak"
  end
  if $case = 3
    echo "offset_pos_us = $&settle"
  end
  if $case = 4
    echo "offset_neg_us = $&settle"
  end
  if $case = 5
    echo "slow_ramp_us = $&settle"
  end
  if $case = 6
    echo "dip_us = $&settle"
  end
  setplot const
end
.endc
.end
