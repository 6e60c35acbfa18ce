* balun_lna: bias_gm, lna_core and the top wiring

* OPEN LOOP FORM
* Only the loop bench uses this form, with a probe between AMP and BOOST.
.subckt balun_lna_open RF_IN OUT_P OUT_N EN TRIM0 TRIM1 AMP BOOST VDD VSS
xbias EN TRIM0 TRIM1 ib_cs ib_cg ib_amp vcas_p vcas_n VDD VSS bias_gm
xcore RF_IN OUT_P OUT_N ib_cs ib_cg ib_amp vcas_p vcas_n AMP BOOST VDD VSS lna_core
xwire RF_IN OUT_P OUT_N ib_cs ib_cg ib_amp vcas_p vcas_n VSS balun_lna_wires
.ends

.subckt balun_lna RF_IN OUT_P OUT_N EN TRIM0 TRIM1 VDD VSS
x1 RF_IN OUT_P OUT_N EN TRIM0 TRIM1 amp amp VDD VSS balun_lna_open
.ends

.include lna_core.spice
.include balun_lna_wires.spice
