* geode-vref noise bench
.include circuit/vref.spice
.include bench/pins.spice
.include bench/guess.spice
.param held=1
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12

.control
* Where the operating point does not converge from the guess, ngspice holds the supply and runs a
* transient from it; 300 us lets that settle into the running reference, and the check on VREF,
* ENABLE and RUN voids any other state.
optran 1 1 1 100n 300u 0
set sqrnoise=0
set modes = ( 1 0 )
if $?bench_modes
  set modes = ( $bench_modes )
end
foreach mode $modes
  alterparam lp = $mode
  reset
  op
  let vref_v = v(vref)
  * The kicks are off while ENABLE is low and RUN high. Both are labelled nets of the start-up,
  * so they keep their names in its extraction, where device names do not survive.
  let enable_v = v(xdut.xstart.enable)
  let run_v = v(xdut.xstart.run)
  echo "vref_v = $&vref_v"
  echo "enable_v = $&enable_v"
  echo "run_v = $&run_v"
  if abs(vref_v - 1.2) gt 0.024 or enable_v gt 0.1*v(vdd) or run_v lt 0.9*v(vdd)
    echo "Error: the operating point is not the running reference, so this run is void"
  end

  * Sparse, not KLU, which breaks .noise.
  noise v(vref) vsup dec 20 0.1 10
  let total = onoise_total*1e6
  if $mode = 1
    echo "lp_uv = $&total"
  else
    echo "fast_uv = $&total"
  end
  setplot const
end
.endc
.end
