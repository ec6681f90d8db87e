# Amplifier and bias: VREF step on a mode change

The function bench switches fast, low-power and fast again. The first whole reference stepped VREF by 114 mV on the change to fast mode and by 40 mV on the change to low-power (typical corner, schematic).

## Cause

The bias switched its four extra sink units in at their drains. While a unit was off, its drain sat at 0 V, and on the change to fast mode that node shared its charge with IBT and IBO, pulling both pMOS gate nodes about 0.5 V low. The tail and the second-stage load then ran far above their fast-mode current for about 1 us.

## Fix

The switches now sit in the units' sources, so IBT and IBO see no discharged node. The amplifier's LPB inverter is weak and loaded with 0.4 pF, so its units follow the bias currents more closely, and the mirror's fast-mode units have the same length as the low-power one, so their VGS matches. The peak step is now 19 mV at typical, 13 mV at slow and 31 mV at fast, settling within 1 mV in 3.3 to 5.6 us (function bench, schematic).

## Still open

The remaining step comes from the sink units' gate charge, which their source switches inject into NB, and from the different times that the pMOS current sources and the switched nMOS units take to change. A larger NB capacitance halved the step but slowed start-up in fast mode to 33 us at typical, too close to the 40 us row, so it was not kept. No row of the specification bounds the step, and the function rows hold at every corner.
