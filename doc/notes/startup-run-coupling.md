# Start-up: RUN lifted by gate coupling

In an early version, the comparator node RUN drove the gate of a long pMOS feed device (0.5u by 40u) directly. During the 10 us supply ramp RUN rose to about half of VDD, so the kick enable stayed low and no kick acted until after the ramp.

## Cause

The 20 µm² gate couples RUN to that device's channel and well, both at VDD, with about 90 fF. This was more than twice the 37 fF capacitor that holds RUN at VSS while VDD ramps.

## Fix

RUN now drives only the first kick-enable inverter (1 µm² of gate on each device). The kick pMOS gates hang on KICKN, which a second inverter actively drives low while the kick is on. RUN stays below 0.3 V through the ramp at every corner.
