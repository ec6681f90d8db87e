vref_startup block testbench: ramps, slow ramp, dip and the held dead state with a stand-in core and amplifier

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../../circuit/vref_bias.spice
.include ../../circuit/vref_startup.spice

.param vdd=3.3
.param isense=31n
.temp 27
.options method=gear reltol=1e-4

* STAND-IN RIG
* The real bias and start-up cells, with ideal stand-ins for the rest:
* - SENSE: the npn replica, ISENSE at VREF = 1.2 V, exponential in
*   VREF/1.12 and collapsing as SENSE nears VSS.
* - OUTB: the first stage. With no core current it sources OFFSET from
*   the moment VDD rises, as an amplifier whose offset points the wrong
*   way. With core current it regulates VREF to 1.2 V. The change-over
*   sits at ISENSE/125, which is the same core current whatever share
*   of Q1 the sense unit carries.
* - the second stage: a real nMOS on OUTB, a real pMOS load mirrored
*   from the IBO diode (15 times, 1.5 uA low-power), 5 pF Miller cap.
* - VREF: 10 pF and the divider, 4.8 MOhm end to end (0.25 uA at 1.2 V).
*   Its 480 kOhm Thevenin resistance is what the bases see.
.subckt rig VDD LP offset=3u
xbias VDD 0 LP IBT IBO VCAS KICK vref_bias
vstart VDD VDDS 0
xstart VDDS 0 KICK VREF OUTB SENSE vref_startup

xlt IBT IBT VDD VDD sg13_hv_pmos w=1u l=4u
xlo IBO IBO VDD VDD sg13_hv_pmos w=1u l=4u
xload VREF IBO VDD VDD sg13_hv_pmos w=15u l=4u ng=15

vsense SENSE SENSEQ 0
bnpn SENSEQ 0 i = {isense}*exp(min((v(VREF)-1.2)/0.0295, 3))*(1-exp(-max(v(SENSEQ),0)/0.05))

bamp 0 OUTB i = {offset}*(1-exp(-max(v(VDD)-v(OUTB),0)/0.1))
+ * (i(vsense)/(i(vsense)+{isense/125})*tanh((v(VREF)-1.2)/0.3) + {isense/125}/(i(vsense)+{isense/125}))
xsecond VREF OUTB 0 0 sg13_hv_nmos w=2u l=1u
ccomp OUTB VREF 5p
cout VREF 0 10p
rdiv VREF 0 4.8meg
.ends rig

* SCENARIOS
* ramp: 10 us ramp, low-power, 3 uA offset current
* fast: 10 us ramp, fast mode, 5.4 uA offset current
* slow: 10 ms ramp, low-power
* dip: 10 us ramp, then 0.5 V for 50 us from 1 ms, low-power
vramp VR 0 pwl(0 0 10u {vdd})
vslow VS 0 pwl(0 0 10m {vdd})
vdip VD 0 pwl(0 0 10u {vdd} 1m {vdd} 1.001m 0.5 1.05m 0.5 1.051m {vdd})
vlph LPH 0 pwl(0 0 10u {vdd})
vlps LPS 0 pwl(0 0 10m {vdd})
vlpd LPD 0 pwl(0 0 10u {vdd} 1m {vdd} 1.001m 0.5 1.05m 0.5 1.051m {vdd})
rlph LPH LPHR 1k
rlps LPS LPSR 1k
rlpd LPD LPDR 1k
vlpf LPF 0 0
rlpf LPF LPFR 1k

xramp VR LPHR rig offset=3u
xfast VR LPFR rig offset=5.4u
xslow VS LPSR rig offset=3u
xdip VD LPDR rig offset=3u

* DEAD STATE
* The bias held off at KICK and VREF held at 0 V, at a steady supply,
* with no core current on SENSE. No operating point may rest there, so
* XKICKB must drive its current into KICK and XKICKV into VREF.
vhold VH 0 {vdd}
xhbias VH 0 VH HIBT HIBO HVCAS HKICK vref_bias
vhkick HKICK 0 0
vhvref HVREF 0 0
xhstart VH 0 HKICK HVREF HOUTB HSENSE vref_startup

.save v(xramp.VREF) v(xfast.VREF) v(xslow.VREF) v(xdip.VREF)
.save v(VS)
.save v(xramp.SENSE) v(xfast.SENSE) v(xslow.SENSE) v(xdip.SENSE)
.save i(v.xramp.vstart) i(v.xfast.vstart) i(v.xslow.vstart) i(v.xdip.vstart)
.save i(v.xramp.vsense) i(v.xfast.vsense) i(v.xslow.vsense) i(v.xdip.vsense)
.save @n.xramp.xstart.xkickb.nsg13_hv_pmos[ids] @n.xramp.xstart.xkicko.nsg13_hv_nmos[ids] @n.xramp.xstart.xkickv.nsg13_hv_pmos[ids]
.save @n.xfast.xstart.xkickb.nsg13_hv_pmos[ids] @n.xfast.xstart.xkicko.nsg13_hv_nmos[ids] @n.xfast.xstart.xkickv.nsg13_hv_pmos[ids]
.save @n.xslow.xstart.xkickb.nsg13_hv_pmos[ids] @n.xslow.xstart.xkicko.nsg13_hv_nmos[ids] @n.xslow.xstart.xkickv.nsg13_hv_pmos[ids]
.save @n.xdip.xstart.xkickb.nsg13_hv_pmos[ids] @n.xdip.xstart.xkicko.nsg13_hv_nmos[ids] @n.xdip.xstart.xkickv.nsg13_hv_pmos[ids]
.save @n.xramp.xstart.xrefa.nsg13_hv_pmos[ids] @n.xramp.xstart.xstat.nsg13_hv_nmos[ids]
.save i(vhkick) i(vhvref) v(xhstart.RUN)

.control
tran 0.5u 10.6m 0 2u

* SETTLED VALUES
* The residual is the start-up's own supply current less the SENSE
* current, which is core current, plus what XKICKO takes from OUTB.
foreach rig xramp xfast xslow xdip
  let iresid_{$rig} = i(v.{$rig}.vstart) - i(v.{$rig}.vsense) + @n.{$rig}.xstart.xkicko.nsg13_hv_nmos[ids]
  meas tran {$rig}_vref avg v({$rig}.VREF) from=10.5m to=10.6m
  meas tran {$rig}_resid avg iresid_{$rig} from=10.5m to=10.6m
  meas tran {$rig}_ikb avg @n.{$rig}.xstart.xkickb.nsg13_hv_pmos[ids] from=10.5m to=10.6m
  meas tran {$rig}_iko avg @n.{$rig}.xstart.xkicko.nsg13_hv_nmos[ids] from=10.5m to=10.6m
  meas tran {$rig}_ikv avg @n.{$rig}.xstart.xkickv.nsg13_hv_pmos[ids] from=10.5m to=10.6m
  meas tran {$rig}_sense avg v({$rig}.SENSE) from=10.5m to=10.6m
end

* SETTLING TO 0.5%
* The slow ramp reports its worst deviation once VDD has passed 2.7 V.
let band_ramp = abs(v(xramp.VREF) - xramp_vref) - 0.005*xramp_vref
let band_fast = abs(v(xfast.VREF) - xfast_vref) - 0.005*xfast_vref
let band_slow = abs(v(xslow.VREF) - xslow_vref) - 0.005*xslow_vref
let band_dip = abs(v(xdip.VREF) - xdip_vref) - 0.005*xdip_vref
meas tran xramp_kick_peak max @n.xramp.xstart.xkicko.nsg13_hv_nmos[ids] from=0 to=1m
meas tran t_ramp when band_ramp=0 cross=LAST
meas tran t_fast when band_fast=0 cross=LAST
meas tran t_vdd_min when v(VS)=2.7 cross=1
meas tran slow_worst max band_slow from=$&t_vdd_min to=10.6m
meas tran t_dip when band_dip=0 cross=LAST

let ramp_us = t_ramp*1e6
let fast_us = t_fast*1e6
let slow_band_pct = 100*(slow_worst/xslow_vref + 0.005)
let dip_us = (t_dip - 1.051m)*1e6
let ramp_vref_v = xramp_vref
let fast_vref_v = xfast_vref
let slow_vref_v = xslow_vref
let dip_vref_v = xdip_vref
print ramp_us fast_us dip_us slow_band_pct
print ramp_vref_v fast_vref_v slow_vref_v dip_vref_v

foreach rig ramp fast slow dip
  let {$rig}_resid_na = 1e9*abs(x{$rig}_resid)
  let {$rig}_kickb_na = 1e9*abs(x{$rig}_ikb)
  let {$rig}_kicko_na = 1e9*abs(x{$rig}_iko)
  let {$rig}_kickv_na = 1e9*abs(x{$rig}_ikv)
  let {$rig}_sense_v = x{$rig}_sense
  print {$rig}_resid_na {$rig}_kickb_na {$rig}_kicko_na {$rig}_kickv_na {$rig}_sense_v
end
let kicko_peak_ua = 1e6*xramp_kick_peak
print kicko_peak_ua

* The static threshold branch is part of the residual above.
meas tran ramp_refa avg @n.xramp.xstart.xrefa.nsg13_hv_pmos[ids] from=10.5m to=10.6m
meas tran ramp_stat avg @n.xramp.xstart.xstat.nsg13_hv_nmos[ids] from=10.5m to=10.6m
meas tran held_ikb avg i(vhkick) from=10.5m to=10.6m
meas tran held_ikv avg i(vhvref) from=10.5m to=10.6m
meas tran held_run avg v(xhstart.RUN) from=10.5m to=10.6m
let ramp_static_na = 1e9*(abs(ramp_refa) + abs(ramp_stat))
let held_kickb_na = 1e9*held_ikb
let held_kickv_na = 1e9*held_ikv
let held_run_v = held_run
print ramp_static_na held_kickb_na held_kickv_na held_run_v
if held_kickb_na lt 100 or held_kickv_na lt 500
  echo "Error: the start-up does not kick with the bias off and VREF at 0 V"
end
.endc

.end
