* core: gain of the drawn lna_core from the RF_IN pin, biased by the bias_gm schematic
.include benches/fixtures.spice

vdd vdd 0 {vdd}
xbias en trim0 trim1 ib_cs ib_cg ib_amp vcas_p vcas_n vdd 0 bias_gm
xcore rf_in out_p out_n ib_cs ib_cg ib_amp vcas_p vcas_n amp amp vdd 0 lna_core

* PIN, OUTPUTS AND CONTROL PINS
xpad rf_in vdd 0 pad_esd
xmixp out_p vdd 0 mixer_load
xmixn out_n vdd 0 mixer_load
xen vdd en pin_drive
xtrim1 vdd trim1 pin_drive
xtrim0 0 trim0 pin_drive

* SOURCE
vs src 0 dc 0 ac 1
rs src blk 50
cblk blk rf_in 1n

.control
set num_threads=1
op
let idd_ma = -i(vdd)*1e3
print idd_ma
ac dec 40 40e6 1e9
set wr_singlescale
set wr_vecnames
wrdata ac.txt v(rf_in) v(out_p) v(out_n)
.endc
.end
