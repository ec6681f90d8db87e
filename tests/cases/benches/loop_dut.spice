* Stand-in blocks for the loop bench: the core passes VREF to OUTA, and the amplifier is a
* transconductor into R1 and C1 with its output behind ro. The loop gain is
* gm R1 / ((1 + s R1 C1)(1 + s ro (10 pF + the bench's 15 fF))). Every other port is tied to VSS
* through 1 MOhm so that no node floats.
.param gm=1m r1=1meg c1=1.59155n ro=79.5775k
.subckt vref_core VDD VSS VREF VCAS TAIL OUTA OUTB TRIM3 TRIM2 TRIM1 TRIM0 SENSE
EOUT OUTA VSS VREF VSS 1
RVCAS VCAS VSS 1meg
RTAIL TAIL VSS 1meg
ROUTB OUTB VSS 1meg
RTRIM3 TRIM3 VSS 1meg
RSENSE SENSE VSS 1meg
XMPB VSS VDD VDD VDD sg13_hv_pmos w=0.5u l=1u
.ends vref_core
.subckt vref_amp VDD VSS LP TAIL OUTA OUTB VREF IBT IBO
GERR VSS P VALUE = {gm*(1.2 - v(OUTA)) + 1.2/r1}
RP P VSS {r1}
CP P VSS {c1}
EBUF Q VSS P VSS 1
RO Q VREF {ro}
RIBT IBT VSS 1meg
RIBO IBO VSS 1meg
.ends vref_amp
.subckt vref_bias VDD VSS LP IBT IBO VCAS KICK
RKICK KICK VSS 1meg
.ends vref_bias
.subckt vref_startup VDD VSS KICK VREF OUTB SENSE
RRUN RUN VDD 1meg
RENABLE ENABLE VSS 1meg
.ends vref_startup
