* SUPPLY
* A 10 us ramp by default; benches move tramp, and tdip for a dip to vdip lasting 50 us.
.param vdd=3.3 tramp=10u tdip=1 vdip=0.5
VSUP SUP 0 dc {vdd} ac 1 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+2u} {vdip} {tdip+52u} {vdip} {tdip+54u} {vdd})
RSUP SUP VDD 2

* CONTROL PINS
* LP follows the supply, as the level shifter that drives it does, and switches with 100 ns edges.
.param lp=1 tlp1=1 tlp2=2 code=8
VLPC LPC 0 dc {lp} pwl(0 {lp} {tlp1} {lp} {tlp1+100n} {1-lp} {tlp2} {1-lp} {tlp2+100n} {lp})
BLP LPS 0 V = v(SUP)*v(LPC)
RLP LPS LP 1k
* The trim pins follow the supply too, and take the code from one source so that a DC sweep can step it.
VCODE CODE 0 {code}
RCODE CODE 0 1meg
BTRIM3 T3S 0 V = v(SUP)*u(v(CODE) - 7.5)
RTRIM3 T3S TRIM3 1k
BTRIM2 T2S 0 V = v(SUP)*(u(v(CODE) - 3.5) - u(v(CODE) - 7.5) + u(v(CODE) - 11.5))
RTRIM2 T2S TRIM2 1k
BTRIM1 T1S 0 V = v(SUP)*(u(v(CODE) - 1.5) - u(v(CODE) - 3.5) + u(v(CODE) - 5.5) - u(v(CODE) - 7.5)
+ + u(v(CODE) - 9.5) - u(v(CODE) - 11.5) + u(v(CODE) - 13.5))
RTRIM1 T1S TRIM1 1k
BTRIM0 T0S 0 V = v(SUP)*(u(v(CODE) - 0.5) - u(v(CODE) - 1.5) + u(v(CODE) - 2.5) - u(v(CODE) - 3.5)
+ + u(v(CODE) - 4.5) - u(v(CODE) - 5.5) + u(v(CODE) - 6.5) - u(v(CODE) - 7.5) + u(v(CODE) - 8.5)
+ - u(v(CODE) - 9.5) + u(v(CODE) - 10.5) - u(v(CODE) - 11.5) + u(v(CODE) - 12.5) - u(v(CODE) - 13.5)
+ + u(v(CODE) - 14.5))
RTRIM0 T0S TRIM0 1k

* REFERENCE
XDUT VDD 0 VREF LP TRIM3 TRIM2 TRIM1 TRIM0 vref
CLOAD VREF 0 10p
