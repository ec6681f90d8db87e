* geode-vref trim bench
.include circuit/vref.spice
.include bench/pins.spice
.include bench/guess.spice
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12

.control
save v(vref) @n.xdut.xstart.xkickb.nsg13_hv_pmos[ids] @n.xdut.xstart.xkicko.nsg13_hv_nmos[ids] @n.xdut.xstart.xkickv.nsg13_hv_pmos[ids] @n.xdut.xstart.xthr.nsg13_hv_nmos[ids] @n.xdut.xstart.xstat.nsg13_hv_nmos[ids] @n.xdut.xstart.xrefa.nsg13_hv_pmos[ids] @n.xdut.xstart.xvu.nsg13_hv_pmos[ids]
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

      * 13 temperatures, each sweep from 27 C, where the operating point is found most easily
      dc temp 27 -40 -11.16666
      let vout = v(vref)
      let kick = (abs(@n.xdut.xstart.xkickb.nsg13_hv_pmos[ids]) + abs(@n.xdut.xstart.xkicko.nsg13_hv_nmos[ids]) + abs(@n.xdut.xstart.xkickv.nsg13_hv_pmos[ids]) + abs(@n.xdut.xstart.xthr.nsg13_hv_nmos[ids]) + abs(@n.xdut.xstart.xstat.nsg13_hv_nmos[ids]) + abs(@n.xdut.xstart.xrefa.nsg13_hv_pmos[ids]) + abs(@n.xdut.xstart.xvu.nsg13_hv_pmos[ids]))*1e9
      let cold_max = vecmax(vout)
      let cold_min = vecmin(vout)
      let cold_mean = mean(vout)
      let cold_kick = vecmax(kick)
      set cold_max = "$&cold_max"
      set cold_min = "$&cold_min"
      set cold_mean = "$&cold_mean"
      set cold_kick = "$&cold_kick"
      dc temp 27 85 9.66666
      let vout = v(vref)
      let kick = (abs(@n.xdut.xstart.xkickb.nsg13_hv_pmos[ids]) + abs(@n.xdut.xstart.xkicko.nsg13_hv_nmos[ids]) + abs(@n.xdut.xstart.xkickv.nsg13_hv_pmos[ids]) + abs(@n.xdut.xstart.xthr.nsg13_hv_nmos[ids]) + abs(@n.xdut.xstart.xstat.nsg13_hv_nmos[ids]) + abs(@n.xdut.xstart.xrefa.nsg13_hv_pmos[ids]) + abs(@n.xdut.xstart.xvu.nsg13_hv_pmos[ids]))*1e9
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
      if low ge 1.0 and high le 1.4 and vecmax(kick) le 50 and $cold_kick le 50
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
  let box = (high - low)/((7*mean(vout) + 7*$cold_mean - vref27)/13)/125*1e6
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
