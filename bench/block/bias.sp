vref_bias block testbench: sink currents in both modes, VCAS and cascode source

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../../circuit/vref_bias.spice

.param vdd=3.3
.temp 27
.options method=gear reltol=1e-4

* SUPPLIES
* The bias has its own supply source so that its draw can be told
* apart from the sink currents, which the loads take from VDD.
vsup VDD 0 pwl(0 0 10u {vdd})
vbias VDD VDDB 0

* MODE INPUT
* LP high (low-power) until 300 us, then low (fast), through 1 kOhm.
vlp LPS 0 pwl(0 0 10u {vdd} 300u {vdd} 300.1u 0)
rlp LPS LP 1k

* DEVICE UNDER TEST
xdut VDDB 0 LP IBT IBO VCAS KICK vref_bias

* ZERO-STATE KICK
* An ideal 1 uA pulse into KICK stands in for the start-up cell.
ikick 0 KICK pwl(0 0 10u 0 10.1u 1u 14u 1u 14.1u 0)

* SINK LOADS
* Diode-connected pMOS as in the amplifier, with ammeters.
vmt VDD LT 0
xlt IBT IBT LT VDD sg13_hv_pmos w=1u l=4u
vmo VDD LO 0
xlo IBO IBO LO VDD sg13_hv_pmos w=1u l=4u

* CASCODE LOAD
* The two core cascodes on VCAS, each drawing 0.5 uA from VDD into
* their joined sources. VSRC is the node that should sit near 1.4 V.
xcas1 VDD VCAS VSRC 0 sg13_hv_nmos w=2u l=2u
xcas2 VDD VCAS VSRC 0 sg13_hv_nmos w=2u l=2u
isrc VSRC 0 1u

.save v(VCAS) v(VSRC) v(KICK) v(IBT) v(IBO) i(vbias) i(vmt) i(vmo) v(VDD)
.save @n.xdut.xpv.nsg13_hv_pmos[ids] @n.xdut.xpv.nsg13_hv_pmos[vsat]

.control
tran 0.2u 600u
let ivcas = @n.xdut.xpv.nsg13_hv_pmos[ids]
meas tran ibt_lp    avg i(vmt) from=280u to=300u
meas tran ibo_lp    avg i(vmo) from=280u to=300u
meas tran ibt_fast  avg i(vmt) from=580u to=600u
meas tran ibo_fast  avg i(vmo) from=580u to=600u
meas tran ibias_lp  avg i(vbias) from=280u to=300u
meas tran ibias_fast avg i(vbias) from=580u to=600u
meas tran ivcas_lp  avg ivcas from=280u to=300u
meas tran m_vcas      avg v(VCAS) from=280u to=300u
meas tran m_vsrc      avg v(VSRC) from=280u to=300u
meas tran m_kick     avg v(KICK) from=280u to=300u
meas tran m_vibt      avg v(IBT) from=280u to=300u
meas tran m_vcas_fast avg v(VCAS) from=580u to=600u
meas tran m_vdd   avg v(VDD) from=280u to=300u
meas tran m_vsat  avg @n.xdut.xpv.nsg13_hv_pmos[vsat] from=280u to=300u
let ibt_lp_na = ibt_lp*1e9
let ibo_lp_na = ibo_lp*1e9
let ibt_fast_na = ibt_fast*1e9
let ibo_fast_na = ibo_fast*1e9
let scale_ibt = ibt_fast/ibt_lp
let scale_ibo = ibo_fast/ibo_lp
let bias_lp_na = (ibias_lp-ivcas_lp+ibt_lp+ibo_lp)*1e9
let bias_fast_na = (ibias_fast-ivcas_lp+ibt_fast+ibo_fast)*1e9
let vcas_gen_na = ivcas_lp*1e9
let vcas_v = m_vcas
let vcas_step_mv = (m_vcas_fast-m_vcas)*1e3
let vcas_room_v = m_vdd-m_vcas
let vsrc_v = m_vsrc
let kick_v = m_kick
let ibt_node_v = m_vibt
let vcas_sat_v = m_vsat
print ibt_lp_na ibo_lp_na ibt_fast_na ibo_fast_na scale_ibt scale_ibo
print bias_lp_na bias_fast_na vcas_gen_na
print vcas_v vcas_step_mv vcas_room_v vcas_sat_v vsrc_v kick_v ibt_node_v
.endc

.end
