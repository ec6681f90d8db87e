* geode-vref core bench
.include circuit/amp_sizes.spice
.include circuit/vref_core.spice
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12

* SUPPLY
.param vdd=3.3 b3=1 b2=0 b1=0 b0=0 vhold=0.52
VSUP SUP 0 dc {vdd}
RSUP SUP VDD 2

* CASCODE BIAS
* VCAS follows its generator in the whole reference, 2.40 V at 27 C and 1.2 mV/K, through about
* the generator's own output resistance.
BVCAS VCASS 0 V = 2.40 + 1.2m*(temper - 27)
RVCAS VCASS VCAS 200k

* TAIL
* A copy of the amplifier's tail source: six pMOS units off a diode fed with 100 nA.
IBT IBT 0 dc 100n
XMBT IBT IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT1 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT2 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT3 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT4 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT5 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT6 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u

* START-UP SENSE
* The start-up cell's own sense diode, so the sense unit's collector sits where it does in the
* whole reference.
XSENSE SENSE SENSE VDD VDD sg13_hv_pmos w=1u l=10u

* PAIR DRAINS
* Both drains are held near the amplifier's operating value, and the ammeters read each current.
VHOLD HOLD 0 dc {vhold}
VOUTA HOLD OUTA dc 0
VOUTB HOLD OUTB dc 0

* TRIM PINS
BTRIM3 T3S 0 V = v(SUP)*{b3}
RTRIM3 T3S TRIM3 1k
BTRIM2 T2S 0 V = v(SUP)*{b2}
RTRIM2 T2S TRIM2 1k
BTRIM1 T1S 0 V = v(SUP)*{b1}
RTRIM1 T1S TRIM1 1k
BTRIM0 T0S 0 V = v(SUP)*{b0}
RTRIM0 T0S TRIM0 1k

* REFERENCE
* VREF is swept by the bench, since no amplifier closes the loop.
VREF VREF 0 dc 1.2
XDUT VDD 0 VREF VCAS TAIL OUTA OUTB TRIM3 TRIM2 TRIM1 TRIM0 SENSE vref_core

.control
save v(vref) i(vouta) i(voutb)
set best_ppm = 1e9
set best_code = -1
set best_v27 = 0
set mid_v27 = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($code/8)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset

  * COARSE BALANCE AT 27 C
  dc vref 1.05 1.35 0.03 temp 27 27 1
  let sweep = v(vref)
  let imbalance = i(vouta) - i(voutb)
  let found = 0
  let index = 0
  while index lt length(sweep) - 1
    if found = 0 and imbalance[index]*imbalance[index + 1] le 0
      let centre = sweep[index] - imbalance[index]*(sweep[index + 1] - sweep[index])/(imbalance[index + 1] - imbalance[index])
      let found = 1
    end
    let index = index + 1
  end
  if found = 0
    echo "Error: code $code has no balance between 1.05 and 1.35 V at 27 C, so this run is void"
    let centre = 1.2
  end

  * FINE BALANCE AT EACH TEMPERATURE
  * Nine points 5 mV apart around the coarse balance, wide enough for the drift of a code far from
  * the flattest. The root of the quadratic through the two bracketing points and the point below
  * them (above, at the foot of the window) keeps the interpolation error to a few microvolts.
  let low_v = 0.005*floor(centre/0.005 + 0.5) - 0.02
  let high_v = low_v + 0.0401
  set centre = "$&centre"
  set low_v = "$&low_v"
  set high_v = "$&high_v"

  * Each dc sweep makes a new plot, so the sums carry over from one half to the other as variables.
  set total = 0
  set count = 0
  set high = 0
  set low = 1e9
  foreach hot 0 1
    if $hot = 0
      dc vref $low_v $high_v 0.005 temp 27 -40 -11.16666
    else
      dc vref $low_v $high_v 0.005 temp 27 85 9.66666
    end
    let sweep = v(vref)
    let imbalance = i(vouta) - i(voutb)
    let total = $total
    let count = $count
    let high = $high
    let low = $low
    let points = 9
    let rows = length(sweep)/points
    if rows ne floor(rows)
      echo "Error: code $code sweeps $&rows temperatures in its half $hot, so this run is void"
    end
    let row = 0
    while row lt rows
      let found = 0
      let index = row*points
      while index lt (row + 1)*points - 1
        if found = 0 and imbalance[index]*imbalance[index + 1] le 0
          let x0 = sweep[index]
          let x1 = sweep[index + 1]
          let y0 = imbalance[index]
          let y1 = imbalance[index + 1]
          if index gt row*points
            let x2 = sweep[index - 1]
            let y2 = imbalance[index - 1]
          else
            let x2 = sweep[index + 2]
            let y2 = imbalance[index + 2]
          end
          let slope01 = (y1 - y0)/(x1 - x0)
          let curve = ((y2 - y1)/(x2 - x1) - slope01)/(x2 - x0)
          let balance = x0 - y0/slope01
          let step = 0
          while step lt 3
            let value = y0 + slope01*(balance - x0) + curve*(balance - x0)*(balance - x1)
            let balance = balance - value/(slope01 + curve*(2*balance - x0 - x1))
            let step = step + 1
          end
          let found = 1
        end
        let index = index + 1
      end
      if found = 0
        echo "Error: code $code has no balance within 20 mV of $centre V in row $&row of half $hot, so this run is void"
        let balance = $centre
      end
      if row = 0
        set v27 = "$&balance"
      end
      if row gt 0 or $hot = 0
        let total = total + balance
        let count = count + 1
      end
      if balance gt high
        let high = balance
      end
      if balance lt low
        let low = balance
      end
      let row = row + 1
    end
    set total = "$&total"
    set count = "$&count"
    set high = "$&high"
    set low = "$&low"
  end

  * Same box as the trim bench: 13 temperatures with 27 C counted once.
  let box = ($high - $low)/($total/$count)/125*1e6
  echo "code $code: balance $v27 V at 27 C, box $&box ppm/C over $count temperatures"
  if $code = 8
    set mid_v27 = "$v27"
  end
  if box lt $best_ppm
    set best_ppm = "$&box"
    set best_code = $code
    set best_v27 = "$v27"
  end
end

echo "tc_ppm = $best_ppm"
echo "code = $best_code"
echo "vref_v = $best_v27"
echo "mid_vref_v = $mid_v27"
.endc
.end
