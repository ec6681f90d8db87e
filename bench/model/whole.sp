* geode-vref model bench: the whole reference at one code against temperature
.include bench/pins.spice
.include bench/guess.spice
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12

.control
save v(vref) v(xdut.xstart.enable) v(vdd)
op

* From 27 C down and up, as the trim bench, in 20 steps each way.
dc temp 27 -40 -3.35
wrdata whole_cold.txt v(vref) v(xdut.xstart.enable) v(vdd)
dc temp 27 85 2.9
wrdata whole_hot.txt v(vref) v(xdut.xstart.enable) v(vdd)
.endc
.end
