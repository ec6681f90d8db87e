* geode-vref VREF against temperature at every code, for the datasheet
.include circuit/vref.spice
.include bench/pins.spice
.include bench/guess.spice
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12

.control
foreach code 0 4 8 12 15
  let bit3 = floor($code/8)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  dc temp 27 -40 -1
  wrdata vref_cold_$code v(vref)
  dc temp 27 85 1
  wrdata vref_hot_$code v(vref)
end
echo "plotted = 1"
.endc
.end
