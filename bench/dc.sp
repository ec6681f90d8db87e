* geode-vref dc bench
.include circuit/vref.spice
.include bench/pins.spice
.include bench/guess.spice
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12

.control
op
let vref_v = v(vref)
let kick_na = (abs(@n.xdut.xstart.xkickb.nsg13_hv_pmos[ids]) + abs(@n.xdut.xstart.xkicko.nsg13_hv_nmos[ids]) + abs(@n.xdut.xstart.xkickv.nsg13_hv_pmos[ids]) + abs(@n.xdut.xstart.xthr.nsg13_hv_nmos[ids]) + abs(@n.xdut.xstart.xstat.nsg13_hv_nmos[ids]) + abs(@n.xdut.xstart.xrefa.nsg13_hv_pmos[ids]) + abs(@n.xdut.xstart.xvu.nsg13_hv_pmos[ids]))*1e9
echo "vref_v = $&vref_v"
echo "kick_na = $&kick_na"
if abs(vref_v - 1.2) gt 0.024 or kick_na gt 50
  echo "Error: the operating point is not the running reference, so this run is void"
end
.endc
.end
