* geode-vref mode change from fast to low-power and back to fast, for the datasheet
.include circuit/vref.spice
.include bench/pins.spice
.param lp=0 tlp1=150u tlp2=650u
.options method=gear reltol=1e-4 vntol=1e-5 itl1=500 rshunt=1e12

.control
tran 0.1u 850u 0 0.1u uic
wrdata mode_step v(vref) v(lp)
echo "plotted = 1"
.endc
.end
