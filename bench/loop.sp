* geode-vref loop bench
.include circuit/vref.spice
.param vdd=3.3 lp=1
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12

* REFERENCE WITH THE LOOP BROKEN AT VREF
* The blocks are joined as in vref, but the amplifier drives VO and the probe sits between VO and VREF.
.subckt vref_open VDD LP VO VREF
XCORE VDD 0 VREF VCAS TAIL OUTA OUTB TRIM3 0 0 0 SENSE vref_core
XAMP VDD 0 LP TAIL OUTA OUTB VO IBT IBO vref_amp
XBIAS VDD 0 LP IBT IBO VCAS KICK vref_bias
XSTART VDD 0 KICK VREF OUTB SENSE vref_startup
RTRIM3 VDD TRIM3 1k
XWVREF VREF 0 cparasitic c=15f
XWVCAS VCAS 0 cparasitic c=10f
XWTAIL TAIL 0 cparasitic c=10f
XWOUTA OUTA 0 cparasitic c=10f
XWOUTB OUTB 0 cparasitic c=10f
XWIBT IBT VDD cparasitic c=10f
XWIBO IBO VDD cparasitic c=10f
XWKICK KICK 0 cparasitic c=10f
XWSENSE SENSE 0 cparasitic c=10f
CLOAD VREF 0 10p
.ends vref_open

* PINS
VSUP SUP 0 {vdd}
RSUP SUP VDD 2
VLP LPS 0 {vdd*lp}
RLP LPS LP 1k

* TIAN PROBES
* Two copies of the loop take the voltage and the current injection in one run.
XVOLTAGE VDD LP VOV VREFV vref_open
VINJV VREFV VOV dc 0 ac 1
XCURRENT VDD LP VOC VREFC vref_open
VINJC VREFC VOC dc 0
IINJC 0 VOC dc 0 ac 1

* A guess for the operating point only; the bench voids a run that does not end in the running reference.
.nodeset v(vrefv)=1.2 v(xvoltage.xcore.vb)=1.04 v(xvoltage.xcore.e)=0.43 v(xvoltage.xcore.e2)=0.48
+ v(xvoltage.xcore.c1)=1.07 v(xvoltage.xcore.c2)=1.07 v(xvoltage.xcore.s)=1.4 v(xvoltage.vcas)=2.4 v(xvoltage.tail)=1.7
+ v(xvoltage.outa)=0.49 v(xvoltage.outb)=0.54 v(xvoltage.ibt)={vdd-0.75} v(xvoltage.ibo)={vdd-0.75}
+ v(xvoltage.sense)={vdd-0.95} v(xvoltage.xbias.pg)={vdd-0.62} v(xvoltage.kick)=0.5 v(xvoltage.xbias.nb)=0.5
+ v(xvoltage.xbias.vx)=1.4 v(xvoltage.xbias.vy)=0.61
+ v(vrefc)=1.2 v(xcurrent.xcore.vb)=1.04 v(xcurrent.xcore.e)=0.43 v(xcurrent.xcore.e2)=0.48
+ v(xcurrent.xcore.c1)=1.07 v(xcurrent.xcore.c2)=1.07 v(xcurrent.xcore.s)=1.4 v(xcurrent.vcas)=2.4 v(xcurrent.tail)=1.7
+ v(xcurrent.outa)=0.49 v(xcurrent.outb)=0.54 v(xcurrent.ibt)={vdd-0.75} v(xcurrent.ibo)={vdd-0.75}
+ v(xcurrent.sense)={vdd-0.95} v(xcurrent.xbias.pg)={vdd-0.62} v(xcurrent.kick)=0.5 v(xcurrent.xbias.nb)=0.5
+ v(xcurrent.xbias.vx)=1.4 v(xcurrent.xbias.vy)=0.61
+ v(xvoltage.xamp.lpb)={1.3*(1-lp)} v(xvoltage.xamp.lpd)={vdd-1.4*(1-lp)} v(xvoltage.xamp.pu)=0 v(xvoltage.xamp.sn)=0.55
+ v(xvoltage.xstart.run)={vdd} v(xvoltage.xstart.enable)=0 v(xvoltage.xstart.kickn)={vdd} v(xvoltage.xstart.lowv)=0
+ v(xvoltage.xstart.ref)=0.45 v(xvoltage.xstart.refa)={0.43*vdd+0.7}
+ v(xcurrent.xamp.lpb)={1.3*(1-lp)} v(xcurrent.xamp.lpd)={vdd-1.4*(1-lp)} v(xcurrent.xamp.pu)=0 v(xcurrent.xamp.sn)=0.55
+ v(xcurrent.xstart.run)={vdd} v(xcurrent.xstart.enable)=0 v(xcurrent.xstart.kickn)={vdd} v(xcurrent.xstart.lowv)=0
+ v(xcurrent.xstart.ref)=0.45 v(xcurrent.xstart.refa)={0.43*vdd+0.7}

.control
set modes = ( 1 0 )
if $?bench_modes
  set modes = ( $bench_modes )
end
* Where the operating point does not converge from the guess, ngspice holds the supply and runs a
* transient from it; 300 us lets that settle into the running reference (10 us, the default, left
* VREF 20 to 30 mV high at the slow corner with 3.6 V), and the check below voids any other state.
optran 1 1 1 100n 300u 0
foreach mode $modes
  alterparam lp = $mode
  reset
  op
  let vref_v = v(vrefv)
  * The kicks are off while ENABLE is low and RUN high. Both are labelled nets of the start-up,
  * so they keep their names in its extraction, where device names do not survive.
  let enable_v = v(xvoltage.xstart.enable)
  let run_v = v(xvoltage.xstart.run)
  echo "vref_v = $&vref_v"
  echo "enable_v = $&enable_v"
  echo "run_v = $&run_v"
  if abs(vref_v - 1.2) gt 0.024 or enable_v gt 0.1*v(vdd) or run_v lt 0.9*v(vdd)
    echo "Error: the operating point is not the running reference, so this run is void"
  end

  ac dec 20 10 100meg
  let voltage_ratio = -v(vov)/v(vrefv)
  let into_load = -i(vinjc)
  let current_ratio = (1 - into_load)/into_load
  let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  let gain_db = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac unity when gain_db=0 fall=1
  meas ac phase_unity find phase at=unity
  let margin = 180 + phase_unity
  if $mode = 1
    echo "lp_deg = $&margin"
  else
    echo "fast_deg = $&margin"
  end
  setplot const
end
.endc
.end
