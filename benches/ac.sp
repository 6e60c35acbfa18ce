* ac: gain, imbalance and phase from the RF_IN pin over the band
.include spice/balun_lna.spice
.include benches/fixtures.spice

vdd vdd 0 {vdd}
xlna rf_in out_p out_n en trim0 trim1 vdd 0 balun_lna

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
