* geode-vref model bench: the amplifier, bias and start-up with a copy of the input pair
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12

* SUPPLY AND PINS
* Low-power mode, as the trim search.
.param vd=0
VSUP SUP 0 dc {vdd}
RSUP SUP VDD 2
BLP LPS 0 V = v(SUP)
RLP LPS LP 1k

* BLOCKS
XAMP VDD 0 LP TAIL OUTA OUTB VREF IBT IBO vref_amp
XBIAS VDD 0 LP IBT IBO VCAS KICK vref_bias
XSTART VDD 0 KICK VREF OUTB SENSE vref_startup

* INPUT PAIR
* A copy of the core's pair at the collectors' common mode. VD is the difference C1 - C2, and
* the ammeters read each drain current.
VCM C2 0 dc 1.07
VD C1 C2 dc {vd}
XPA DA C2 TAIL TAIL sg13_hv_pmos w=w_pair l=l_pair
XPB DB C1 TAIL TAIL sg13_hv_pmos w=w_pair l=l_pair
VMA DA OUTA dc 0
VMB DB OUTB dc 0

* CORE LOADS
* The divider's rhigh units load VREF, and the sense unit draws its share of Q1's current from
* the start-up's sense diode.
XRA1 VREF RA1 0 rhigh w=0.5u l=83u
XRA2 RA1 RA2 0 rhigh w=0.5u l=83u
XRA3 RA2 RA3 0 rhigh w=0.5u l=83u
XRA4 RA3 RA4 0 rhigh w=0.5u l=83u
XRA5 RA4 RA5 0 rhigh w=0.5u l=83u
XRA6 RA5 RA6 0 rhigh w=0.5u l=83u
XRA7 RA6 RA7 0 rhigh w=0.5u l=83u
XRA8 RA7 RA8 0 rhigh w=0.5u l=83u
XRA9 RA8 RA9 0 rhigh w=0.5u l=83u
XRA10 RA9 RA10 0 rhigh w=0.5u l=83u
XRA11 RA10 RA11 0 rhigh w=0.5u l=83u
XRA12 RA11 RA12 0 rhigh w=0.5u l=83u
XRA13 RA12 RA13 0 rhigh w=0.5u l=83u
XRA14 RA13 RA14 0 rhigh w=0.5u l=83u
XRA15 RA14 0 0 rhigh w=0.5u l=83u
ISENSE SENSE 0 dc 31n
CLOAD VREF 0 10p

.nodeset v(vref)=1.2 v(vcas)=2.4 v(tail)=1.7 v(outa)=0.49 v(outb)=0.54 v(ibt)={vdd-0.75}
+ v(ibo)={vdd-0.75} v(xbias.pg)={vdd-0.62} v(kick)=0.5 v(xbias.nb)=0.5 v(xbias.vx)=1.4 v(xbias.vy)=0.61

.control
save v(vref) v(outa) v(outb) i(vma) i(vmb) v(xstart.enable) v(vdd)

* The offset is a few hundred microvolts and the open-loop gain some thousands, so the sweep steps
* 2 uV over 6 mV; the script finds where the output crosses 1.2 V.
foreach temperature -40 -20 0 27 50 70 85
  dc vd -3m 3m 2u temp $temperature $temperature 1
  wrdata amp_$temperature v(vref) v(outa) v(outb) i(vma) i(vmb) v(xstart.enable) v(vdd)
end
.endc
.end
