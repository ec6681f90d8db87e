* geode-vref supply rejection against frequency in both modes, for the datasheet
.include circuit/vref.spice
.include bench/pins.spice
.include bench/guess.spice
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12

.control
foreach mode 1 0
  alterparam lp = $mode
  reset
  op
  if abs(v(vref) - 1.2) gt 0.024
    echo "Error: VREF is not the running reference in mode $mode, so this run is void"
  end
  ac dec 10 1 10meg
  let rejection = -db(v(vref))
  wrdata psrr_$mode rejection
  setplot const
end
echo "plotted = 1"
.endc
.end
