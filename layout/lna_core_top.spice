.subckt lna_core RF_IN OUT_P OUT_N IB_CS IB_CG IB_AMP VCAS_P VCAS_N AMP BOOST VDD VSS
xcg RF_IN d_cg IB_CG IB_AMP VCAS_N AMP BOOST VDD VSS cg_boost
xcs RF_IN x IB_CS VCAS_N VDD VSS cs_bleed
xcas d_cg x VCAS_P VCAS_N OUT_P OUT_N VDD VSS cascode_load
.ends
