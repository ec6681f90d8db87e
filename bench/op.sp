* geode-vref operating point for the amplifier sizing
.include circuit/vref.spice
.include bench/pins.spice
.include bench/guess.spice
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12

.control
op
let vref_v = v(vref)
* The kicks are off while ENABLE is low and RUN high. Both are labelled nets of the start-up,
* so they keep their names in its extraction, where device names do not survive.
let enable_v = v(xdut.xstart.enable)
let run_v = v(xdut.xstart.run)
if abs(vref_v - 1.2) gt 0.024 or enable_v gt 0.1*v(vdd) or run_v lt 0.9*v(vdd)
  echo "Error: the operating point is not the running reference, so this run is void"
end

* R2 is taken as the resistance that 2 IC would need for the emitter voltage, so the sense unit's
* current into R2 is counted in it.
let ic_a = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let ic_a = ic_a + @q.xdut.xcore.xq1_{$unit}.qnpn13g2[ic]
end
let rc_ohm = 0
foreach unit 1 2 3 4 5 6 7 8
  let rc_ohm = rc_ohm + @n.xdut.xcore.xrca_{$unit}.nr1[r_dc]
end
let r1_ohm = @n.xdut.xcore.xr1a.nr1[r_dc] + @n.xdut.xcore.xr1b.nr1[r_dc] + @n.xdut.xcore.xr1c.nr1[r_dc] + @n.xdut.xcore.xr1d.nr1[r_dc]
let r2_ohm = v(xdut.xcore.e)/(2*ic_a)
let ra_ohm = @n.xdut.xcore.xraa.nr1[r_dc] + @n.xdut.xcore.xrab.nr1[r_dc]
let rb_ohm = 13*@n.xdut.xcore.xrba.nr1[r_dc]
let id_pair_a = @n.xdut.xcore.xmpa.nsg13_hv_pmos[ids]
let id_mirror_a = @n.xdut.xamp.xmna.nsg13_hv_nmos[ids]
let temp_c = 27
echo "ic_a = $&ic_a"
echo "rc_ohm = $&rc_ohm"
echo "r1_ohm = $&r1_ohm"
echo "r2_ohm = $&r2_ohm"
echo "ra_ohm = $&ra_ohm"
echo "rb_ohm = $&rb_ohm"
echo "temp_c = $&temp_c"
echo "id_pair_a = $&id_pair_a"
echo "id_mirror_a = $&id_mirror_a"
.endc
.end
