# Start-up: no release with the 16-unit core

The start-up cell releases its kicks once the copies of its sense diode (xsense) pull RUN above the threshold of xthr and xstat. The sense unit XQS is one npn beside Q1, so it carries the current of one Q1 unit. With Q1 of 4 units that was 125 nA, and four copies gave 500 nA against a threshold of 122 to 144 nA while the bias kick is on.

## Cause

With Q1 of 16 units the sense unit carries 31 nA, and four copies give about 125 nA, no more than the kick-inflated threshold. A low-power start from a 10 us ramp at typical, with the 16-unit core and the old start-up, ends with RUN at 0.133 V, XKICKV driving 2.30 uA into VREF, XKICKB 458 nA into the bias and xthr sinking 126 nA. The supply draws 11.94 uA instead of 3.78 uA (transient to 600 us, mean from 500 to 600 us, typical, schematic). The amplifier still holds VREF at 1.2022 V, so no row of the startup bench sees it, but the iq row would.

## Fix

The copies grow fourfold to 16 instances of xsense, so RUN again sees 16 times the sense current, about 0.5 uA. In the same run RUN settles at 3.298 V, the kicks carry under 1 pA, xthr carries 12.3 nA and the supply draws 3.78 uA. The block testbench's stand-in sense current follows (31 nA).

We also tried shorter copies with the same W/L, because the 16 gates slow the fall of SENSE after the core starts. Copies of 0.5u by 5u gave 24.6 us in fast mode at the slow corner instead of 32.0 us, but the dip case grew from 12.3 to 32.6 us at slow, and copies of 0.3u by 3u released during the ramp and took 161 us in fast mode. SENSE follows VDD through the gate capacitance of the copies, and with small gates the ramp current through xsense alone lifts RUN early. The copies therefore stay 1u by 10u.

| startup bench, us | tt | slow | fast |
|---|---|---|---|
| lp_us | 24.6 | 34.4 | 19.1 |
| fast_us | 23.1 | 32.1 | 17.6 |
| offset_pos_us | 24.6 | 34.3 | 18.9 |
| offset_neg_us | 25.6 | 34.5 | 19.8 |
| slow_ramp_us | 0 | 0 | 0 |
| dip_us | 8.1 | 12.2 | 5.1 |

The table is from `signoff sim signoff/vref.toml startup --corner tt|slow|fast` on the schematic with the final core. Every row is met. Fast mode at the slow corner takes 32.1 us against a limit of 40 us. RUN is released about 4 us after VREF first reaches 1.2 V there, while 31 nA discharges the copies' gates, and the settling after the kicks stop adds the rest.

## Block testbench

The block testbench models the core by a sense current that is ISENSE at VREF of 1.2 V, and its stand-in first stage drives OUTB the wrong way until that current passes a fixed 1 nA. With ISENSE at 31 nA the knee lay at a four times larger share of the core current, and the ramp and fast rigs stayed at 0.81 and 0.09 V with every kick on (1.1 ms run, typical). The knee is now ISENSE/125, the same core current as before. With it the block testbench gives 25.0 us for the ramp, 19.7 us in fast mode and 6.8 us after the dip, and the held dead state still drives 458 nA into KICK and 2.30 uA into VREF with RUN at 10 mV (7.6 uV with four copies, from the leakage of the extra copies).

The slow-ramp rig ends at 0.643 V with the kicks on. It does so with the landed start-up and 125 nA as well (same testbench, same figures), so it is a limit of the stand-in rather than of the 16 copies. The startup bench's own slow ramp on the whole reference settles at once at every corner (slow_ramp_us of 0 in the table above).
