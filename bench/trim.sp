* geode-vref trim bench
.include circuit/vref.spice
.include bench/pins.spice
.include bench/guess.spice
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12

.control
op
set best_ppm = 1e9
set best_code = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($code/8)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0

  * A mismatch sample can fall into another state from one guess and not from the other, so a
  * code that leaves the running reference is swept again from the second guess of SENSE.
  set running = 0
  set retried = 0
  foreach guess 0.95 0.78
    if $running = 0
      if $guess = 0.78
        alterparam guess_sense = 0.78
        set retried = 1
      end
      reset

      * Each sweep starts from 27 C, where the operating point is found most easily, and steps
      * about 3.2 C: 22 temperatures down to -40 C and 19 up to 85 C. In steps of 10 C two mismatch
      * samples left the running branch between 66 and 75 C on the extracted core, and ngspice
      * stopped with a transient operating point that failed; the same point solved by itself ran.
      * ENABLE is high while the start-up kicks, and node voltages are kept at every step of a
      * sweep, where a device current is not.
      dc temp 27 -40 -3.190476
      let vout = v(vref)
      let enable = v(xdut.xstart.enable)
      let cold_max = vecmax(vout)
      let cold_min = vecmin(vout)
      let cold_sum = mean(vout)*length(vout)
      let cold_count = length(vout)
      let cold_enable = vecmax(enable - 0.5*v(vdd))
      set cold_max = "$&cold_max"
      set cold_min = "$&cold_min"
      set cold_sum = "$&cold_sum"
      set cold_count = "$&cold_count"
      set cold_enable = "$&cold_enable"
      dc temp 27 85 3.222222
      let vout = v(vref)
      let enable = v(xdut.xstart.enable)
      let vref27 = vout[0]
      let high = vecmax(vout)
      if $cold_max gt high
        let high = $cold_max
      end
      let low = vecmin(vout)
      if $cold_min lt low
        let low = $cold_min
      end

      * Codes and mismatch move VREF by several percent, so this window only tells the running
      * reference from the zero-current and latched states.
      if low ge 1.0 and high le 1.4 and vecmax(enable - 0.5*v(vdd)) le 0 and $cold_enable le 0
        set running = 1
      end
    end
  end
  if $retried = 1
    alterparam guess_sense = 0.95
  end
  if $running = 0
    echo "Error: code $code leaves the running reference in the sweep from both guesses, so this run is void"
  end
  * The mean counts each temperature once, 27 C being the first point of both sweeps.
  let box = (high - low)/((mean(vout)*length(vout) + $cold_sum - vref27)/(length(vout) + $cold_count - 1))/125*1e6
  echo "code $code: vref27 $&vref27 V, box $&box ppm/C"
  if $code = 0
    set vref_low = "$&vref27"
  end
  if $code = 15
    set vref_high = "$&vref27"
  end
  if box lt $best_ppm
    set best_ppm = "$&box"
    set best_code = $code
  end
end

let range = ($vref_high - $vref_low)*1000
let end_code = 0
if $best_code = 0 or $best_code = 15
  let end_code = 1
end
echo "tc_ppm = $best_ppm"
echo "code = $best_code"
echo "range_mv = $&range"
echo "end_code = $&end_code"
.endc
.end
