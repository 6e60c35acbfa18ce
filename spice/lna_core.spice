* lna_core: the CG-CS balun core, the block that is drawn

* OPEN LOOP FORM
* AMP is the boost amplifier's output and BOOST the input of the M_CG gate coupling. They are
* joined in lna_core below and kept apart here only for the loop bench.
.subckt lna_core_open RF_IN OUT_P OUT_N IB_CS VCAS_P VCAS_N VG_CG VG_AMP AMP BOOST VDD VSS
xcg RF_IN d_cg VG_CG VG_AMP AMP BOOST VDD VSS cg_boost
xcs RF_IN x IB_CS VCAS_N VDD VSS cs_bleed
xcas d_cg x VCAS_P VCAS_N OUT_P OUT_N VDD VSS cascode_load
xwire RF_IN d_cg x AMP BOOST OUT_P OUT_N VSS lna_core_wires
.ends

.subckt lna_core RF_IN OUT_P OUT_N IB_CS VCAS_P VCAS_N VG_CG VG_AMP VDD VSS
x1 RF_IN OUT_P OUT_N IB_CS VCAS_P VCAS_N VG_CG VG_AMP amp amp VDD VSS lna_core_open
.ends

.include lna_core_wires.spice
