# Benches: the model bench's output runs

The model bench (`bench/model.py`) fits the Verilog-A model at one corner from runs of the blocks, and then compares it with the whole reference. Two of its first runs went wrong, and both were bench faults rather than circuit ones.

## Both modes gave the same noise

The first output deck ran low-power and fast mode one after the other in a single ngspice run and wrote the spectrum from the plot named `noise1`. Each `.noise` makes two plots, so the second mode's spectrum was in `noise3`, and the model got the low-power spectrum twice (11.604 uVrms in both modes at typical, where the noise bench gives 11.6 and 10.2). The output deck now runs one mode per ngspice run, and the fit of the fast mode gives 10.25 uVrms against the transistors' 10.26.

## A trim fault voided the output run

The output runs (noise and output impedance) were first made at mid code, and they void a run whose operating point lies outside 1.200 V ±2%, as every operating-point bench does. With the planted trim fault (bit 3's units at twice their length) mid code sits at 1.2328 V, so the bench failed before it printed the trim span that the fault must move, and a crash is no catch. The bench now chooses its code from the fitted equations first and makes the output runs at that code. With the fault it then prints a span of 14.1% (row: 6 to 11%) and a model error of 11.8 mV at typical, since codes 8 to 15 no longer step evenly.

## Two codes tied under the trim fault

The bench first chose its code from the fitted equations and then required the compiled model to choose the same code from its own curves. In CI's run of the trim fault at tt and fast the two choices differed, because two codes of the faulty trim lie within the simulator's rounding of each other in box coefficient, so the bench failed before it printed the span, and the fault counted as not caught. The bench now checks the compiled model against its equations at every code (within 1 uV) and keeps the equations' choice. The next CI run caught the fault at every corner (span 14.1% at tt).
