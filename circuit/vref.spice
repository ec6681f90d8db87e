.include amp_sizes.spice
.include vref_core.spice
.include vref_amp.spice
.include vref_bias.spice
.include vref_startup.spice

.subckt vref VDD VSS VREF LP TRIM3 TRIM2 TRIM1 TRIM0
XCORE VDD VSS VREF VCAS TAIL OUTA OUTB TRIM3 TRIM2 TRIM1 TRIM0 SENSE vref_core
XAMP VDD VSS LP TAIL OUTA OUTB VREF IBT IBO vref_amp
XBIAS VDD VSS LP IBT IBO VCAS KICK vref_bias
XSTART VDD VSS KICK VREF OUTB SENSE vref_startup

* WIRE LOADS
* Routes between the blocks, about 100 um each on Metal2. IBT and IBO run between VDD shields.
XWVREF VREF VSS cparasitic c=15f
XWVCAS VCAS VSS cparasitic c=10f
XWTAIL TAIL VSS cparasitic c=10f
XWOUTA OUTA VSS cparasitic c=10f
XWOUTB OUTB VSS cparasitic c=10f
XWIBT IBT VDD cparasitic c=10f
XWIBO IBO VDD cparasitic c=10f
XWKICK KICK VSS cparasitic c=10f
XWSENSE SENSE VSS cparasitic c=10f
.ends vref
