* lna_core: the CG-CS balun core, the block that is drawn
* AMP is the boost amplifier's output and BOOST the input of the M_CG gate coupling. balun_lna
* joins them, and the loop bench keeps them apart to inject between them.

.subckt lna_core RF_IN OUT_P OUT_N IB_CS IB_CG IB_AMP VCAS_P VCAS_N AMP BOOST VDD VSS
xcg RF_IN d_cg IB_CG IB_AMP VCAS_N AMP BOOST VDD VSS cg_boost
xcs RF_IN x IB_CS VCAS_N VDD VSS cs_bleed
xcas d_cg x VCAS_P VCAS_N OUT_P OUT_N VDD VSS cascode_load
xwire RF_IN d_cg x AMP BOOST OUT_P OUT_N VSS lna_core_wires
.ends

.include lna_core_wires.spice
