* geode-vref model bench: the Verilog-A model at every code against temperature
.include bench/pins.spice

* The model stands where the reference's subcircuit does in the pins' fixture.
.subckt vref VDD VSS VREF LP TRIM3 TRIM2 TRIM1 TRIM0
NMODEL VDD VSS VREF LP TRIM3 TRIM2 TRIM1 TRIM0 vref_fitted
.ends vref

.control
save v(vref)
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
  dc temp 27 -40 -3.35
  wrdata model_cold_$code v(vref)
  dc temp 27 85 2.9
  wrdata model_hot_$code v(vref)
end
.endc
.end
