* geode-vref iq bench
.include circuit/vref.spice
.include bench/pins.spice
* vntol is 10 uV, 600 times inside the narrowest window these benches judge (0.5% of VREF); at
* 1 uV the extracted npn array stopped transients with a time step too small.
.options method=gear reltol=1e-4 vntol=1e-5 itl1=500 rshunt=1e12

.control
set modes = ( 1 0 )
if $?bench_modes
  set modes = ( $bench_modes )
end
foreach mode $modes
  alterparam lp = $mode
  reset

  * Quiescent current is averaged after start-up, never taken from an operating point.
  tran 0.2u 900u 0 1u uic
  let vend = v(vref)[length(v(vref)) - 1]
  meas tran supply avg i(vsup) from=800u to=900u
  meas tran vmin min v(vref) from=800u to=900u
  meas tran vmax max v(vref) from=800u to=900u
  if vmin lt 1.176 or vmax gt 1.224
    echo "Error: VREF is not settled at 1.200 V +-2% where the current is taken, so this run is void"
  end
  let current = -supply*1e6
  if $mode = 1
    echo "lp_ua = $&current"
  else
    echo "fast_ua = $&current"
  end
  setplot const
end
.endc
.end
