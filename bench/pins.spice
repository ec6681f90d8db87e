* SUPPLY
* A 10 us ramp by default; benches move tramp, and tdip for a dip to vdip lasting 50 us.
.param vdd=3.3 tramp=10u tdip=1 vdip=0.5 held=0
* An operating-point bench sets held=1, so that ngspice's transient operating point, which takes the
* sources' values at time zero, runs with the supply up.
VSUP SUP 0 dc {vdd} ac 1 pwl(0 {vdd*held} {tramp} {vdd} {tdip} {vdd} {tdip+2u} {vdip} {tdip+52u} {vdip} {tdip+54u} {vdd})
RSUP SUP VDD 2

* CONTROL PINS
* LP follows the supply, as the level shifter that drives it does, and switches with 100 ns edges.
.param lp=1 tlp1=1 tlp2=2 b3=1 b2=0 b1=0 b0=0
VLPC LPC 0 dc {lp} pwl(0 {lp} {tlp1} {lp} {tlp1+100n} {1-lp} {tlp2} {1-lp} {tlp2+100n} {lp})
BLP LPS 0 V = v(SUP)*v(LPC)
RLP LPS LP 1k
* The trim pins follow the supply too, at mid code by default.
BTRIM3 T3S 0 V = v(SUP)*{b3}
RTRIM3 T3S TRIM3 1k
BTRIM2 T2S 0 V = v(SUP)*{b2}
RTRIM2 T2S TRIM2 1k
BTRIM1 T1S 0 V = v(SUP)*{b1}
RTRIM1 T1S TRIM1 1k
BTRIM0 T0S 0 V = v(SUP)*{b0}
RTRIM0 T0S TRIM0 1k

* REFERENCE
* The pin table allows up to 10 pF on VREF and no DC load; the start-up load bench moves cload.
.param cload=10p
XDUT VDD 0 VREF LP TRIM3 TRIM2 TRIM1 TRIM0 vref
CLOAD VREF 0 {cload}
