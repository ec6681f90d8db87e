* geode-vref supply step from 2.7 to 3.6 V and back in both modes, for the datasheet
.include circuit/vref.spice
.param vdd=3.3 lp=1
.options method=gear reltol=1e-4 vntol=1e-5 itl1=500 rshunt=1e12

* SUPPLY
* As the line bench: a 10 us ramp to 2.7 V, 3.6 V from 300 us and 2.7 V again from 400 us, 1 us edges
VSUP SUP 0 pwl(0 0 10u 2.7 300u 2.7 301u 3.6 400u 3.6 401u 2.7)
RSUP SUP VDD 2

* CONTROL PINS
BLP LPS 0 V = v(SUP)*{lp}
RLP LPS LP 1k
BTRIM3 T3S 0 V = v(SUP)
RTRIM3 T3S TRIM3 1k
RTRIM2 0 TRIM2 1k
RTRIM1 0 TRIM1 1k
RTRIM0 0 TRIM0 1k

* REFERENCE
XDUT VDD 0 VREF LP TRIM3 TRIM2 TRIM1 TRIM0 vref
CLOAD VREF 0 10p

.control
foreach mode 1 0
  alterparam lp = $mode
  reset
  tran 0.1u 500u 0 0.1u uic
  wrdata line_$mode v(vref) v(vdd)
  setplot const
end
echo "plotted = 1"
.endc
.end
