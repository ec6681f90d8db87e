* geode-vref start-up from a 10 us supply ramp in both modes, for the datasheet
.include circuit/vref.spice
.include bench/pins.spice
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12

.control
foreach mode 1 0
  alterparam lp = $mode
  reset
  tran 0.2u 100u 0 0.2u uic
  wrdata startup_$mode v(vref) v(vdd)
end
echo "plotted = 1"
.endc
.end
