* lna_core wire loads, estimated before layout; the drawn core drops this file

.subckt lna_core_wires RF_IN D_CG X AMP BOOST OUT_P OUT_N VSS
cw_rf RF_IN VSS 40f       $ pin to M_CG source, C_C and the amplifier coupling
cw_dcg D_CG VSS 20f
cw_x X VSS 40f            $ M_CS drain across the centroid to M_B and M_BLD
cw_amp AMP VSS 15f
cw_boost BOOST VSS 15f
cw_op OUT_P VSS 60f
cw_on OUT_N VSS 60f
.ends
