.subckt vref_bias VDD VSS LP IBT IBO VCAS KICK

* KICK is the gate and drain of the diode xn1. It sits at 0 V in the
* zero-current state, and the start-up cell senses and lifts it there.
* Seven eighths of each sink mirror xn5, which copies the xn2 branch,
* because a kick into KICK inflates the xn1 branch many times but xn2
* only logarithmically; the last eighth mirrors xn1, so that the kick
* brings IBT and IBO down before the start-up lets go.
* Junction areas and perimeters are left at zero so that the kit
* subcircuit computes them from w and ng.

* BETA MULTIPLIER
xp3 PG PG VDD VDD sg13_hv_pmos w=8u l=4u ng=1      ; weak inversion at 50 nA, long for mirror accuracy
xp4 KICK PG VDD VDD sg13_hv_pmos w=8u l=4u ng=1    ; equal to xp3
xn1 KICK KICK VSS VSS sg13_hv_nmos w=8u l=4u ng=1  ; W/L 2 keeps 50 nA in weak inversion
xn2 PG KICK NR VSS sg13_hv_nmos w=64u l=4u ng=8    ; K = 8 fingers of xn1
xr NR VSS VSS rhigh w=0.5u l=36u b=9               ; 1.08 MOhm for VT ln 8 / 50 nA, as xn2's body at VSS removes n

* OUTPUT REFERENCE
xp5 NB PG VDD VDD sg13_hv_pmos w=8u l=4u ng=1      ; equal to xp3
xn5 NB NB VSS VSS sg13_hv_nmos w=8u l=4u ng=1      ; equal to xn1, 50 nA

* VCAS REPLICA
* VX is one VBE plus a PTAT drop and sits near 1.4 V, rising about 1 mV/K.
* xrep then puts VCAS one core-cascode VGS above it.
xpv VCAS PG VDD VDD sg13_hv_pmos w=24u l=4u ng=3   ; 150 nA, three fingers of xp3
xrep VCAS VCAS VX VSS sg13_hv_nmos w=2u l=6.6u ng=1 ; core cascode W/L scaled by 0.15/0.5, matches its VGS within 11 mV
xrs VX VY VSS rhigh w=0.5u l=36u b=44             ; PTAT part of VX, same legs as xr
xqv VY VY VSS VSS npn13G2 Nx=1 selft=0             ; CTAT part of VX, selft off as it stalls at zero current
xcvx VX VY cap_cmim w=30u l=30u                 ; 1.35 pF, holds VX-VY through a supply step

* IBT AND IBO SINKS
* The amplifier switches its own units with the mode, so both sinks carry 100 nA in either mode and
* LP goes no further than the port.
* An eighth of each sink mirrors xn1 on KICK, which the start-up's kick inflates many times while
* the bias is still off, so IBT and IBO reach their level during the kick. The amplifier is thus
* biased before RUN can end the kicks, which needs VCAS and so PG, and with PG down NB holds the
* sinks. Running, xn1 and xn5 carry the same current, so the split leaves 100 nA.
xt IBT NB VSS VSS sg13_hv_nmos w=14u l=4u ng=2    ; seven eighths of two xn5 fingers
xtk IBT KICK VSS VSS sg13_hv_nmos w=2u l=4u ng=1  ; a quarter of xn1: 12.5 nA running, a quarter of the 0.2 to 0.7 uA kick
xo IBO NB VSS VSS sg13_hv_nmos w=14u l=4u ng=2
xok IBO KICK VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* HOLD CAPS
* pMOS gate capacitance to VDD holds each pMOS gate node to the supply through a step. A larger cap
* on PG slows start-up at the slow corner, where xn2 alone discharges it.
xcpg VDD PG VDD VDD sg13_hv_pmos w=30u l=10u ng=3     ; 0.65 to 0.9 pF over the corners (VSG 0.54 to 0.74 V)
xcibt VDD IBT VDD VDD sg13_hv_pmos w=16u l=10u ng=2   ; 0.5 to 0.65 pF
xcibo VDD IBO VDD VDD sg13_hv_pmos w=24u l=10u ng=3   ; 0.75 to 0.95 pF

.ends vref_bias
