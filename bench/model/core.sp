* geode-vref model bench: the core alone
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12

* SUPPLY
.param t3=0 t2=0 t1=0 t0=0
VSUP SUP 0 dc {vdd}
RSUP SUP VDD 2

* CASCODE BIAS
* As the core bench: VCAS follows its generator, 2.40 V at 27 C and 1.2 mV/K, through about the
* generator's own output resistance.
BVCAS VCASS 0 V = 2.40 + 1.2m*(temper - 27)
RVCAS VCASS VCAS 200k

* TAIL
IBT IBT 0 dc 100n
XMBT IBT IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT1 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT2 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT3 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT4 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT5 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT6 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u

* START-UP SENSE
XSENSE SENSE SENSE VDD VDD sg13_hv_pmos w=1u l=10u

* PAIR DRAINS
* Each drain is held where the amplifier puts it (a polynomial in temperature from the amplifier's
* own block run, or 0.52 V for both), and the ammeters read each current.
.param a0=0.52 a1=0 a2=0 b0=0.52 b1=0 b2=0
BHOLDA HOLDA 0 V = {a0} + {a1}*(temper - 27) + {a2}*(temper - 27)*(temper - 27)
BHOLDB HOLDB 0 V = {b0} + {b1}*(temper - 27) + {b2}*(temper - 27)*(temper - 27)
VOUTA HOLDA OUTA dc 0
VOUTB HOLDB OUTB dc 0

* TRIM PINS
BTRIM3 T3S 0 V = v(SUP)*{t3}
RTRIM3 T3S TRIM3 1k
BTRIM2 T2S 0 V = v(SUP)*{t2}
RTRIM2 T2S TRIM2 1k
BTRIM1 T1S 0 V = v(SUP)*{t1}
RTRIM1 T1S TRIM1 1k
BTRIM0 T0S 0 V = v(SUP)*{t0}
RTRIM0 T0S TRIM0 1k

* REFERENCE
VREF VREF 0 dc 1.2
XDUT VDD 0 VREF VCAS TAIL OUTA OUTB TRIM3 TRIM2 TRIM1 TRIM0 SENSE vref_core

.control
save v(vref) i(vouta) i(voutb)

* VREF in 5 mV steps at every temperature; the script finds where the drain currents balance.
dc vref 1.1 1.3401 0.005 temp -40 85 5
wrdata core.txt v(vref) i(vouta) i(voutb)
.endc
.end
