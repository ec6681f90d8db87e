* geode-vref output noise density in both modes, for the datasheet
.include circuit/vref.spice
.include bench/pins.spice
.include bench/guess.spice
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12

.control
set sqrnoise=0
foreach mode 1 0
  alterparam lp = $mode
  reset
  op
  if abs(v(vref) - 1.2) gt 0.024
    echo "Error: VREF is not the running reference in mode $mode, so this run is void"
  end
  noise v(vref) vsup dec 10 0.1 1meg
  * The spectrum is the plot before the totals.
  setplot previous
  wrdata noise_$mode onoise_spectrum
  setplot const
end
echo "plotted = 1"
.endc
.end
