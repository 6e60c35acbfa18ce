* balun_lna top wire loads, estimated: pin and output routes, bias lines from bias_gm to the core

.subckt balun_lna_wires RF_IN OUT_P OUT_N IB_CS IB_CG IB_AMP VCAS_P VCAS_N VSS
cw_rf RF_IN VSS 50f
cw_op OUT_P VSS 50f
cw_on OUT_N VSS 50f
cw_ib IB_CS VSS 30f
cw_cp VCAS_P VSS 30f
cw_cn VCAS_N VSS 30f
cw_gcg IB_CG VSS 30f
cw_gamp IB_AMP VSS 30f
.ends
