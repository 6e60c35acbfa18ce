* startup: slow supply ramp, then EN low and high; bias and branch settling
.include spice/balun_lna.spice
.include benches/fixtures.spice

.param tramp=20u ten_low=50u ten_high=60u tstop=90u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
xlna rf_in out_p out_n en trim0 trim1 vdd 0 balun_lna

* PIN, OUTPUTS AND CONTROL PINS
xpad rf_in vdd 0 pad_esd
xmixp out_p vdd 0 mixer_load
xmixn out_n vdd 0 mixer_load
ven en_level 0 pwl(0 0 {tramp} {vdd} {ten_low} {vdd} {ten_low+1n} 0 {ten_high} 0 {ten_high+1n} {vdd})
xen en_level en pin_drive
xtrim1 vdd trim1 pin_drive
xtrim0 0 trim0 pin_drive

* SOURCE
vs src 0 dc 0
rs src blk 50
cblk blk rf_in 1n

.tran 20n {tstop}

.control
set num_threads=1
save i(vdd) v(vdd) v(out_p) v(out_n) v(xlna.amp) v(xlna.x1.ib_cg) v(xlna.x1.ib_amp) v(xlna.x1.vcas_p) v(xlna.x1.vcas_n) v(xlna.x1.ib_cs) v(rf_in) v(xlna.x1.xcore.x)
run
* Branch currents as drops across their fixed loads, bias lines as levels; the supply is flat after the ramp.
let idd = -i(vdd)
let i_cg = v(vdd) - v(out_p)
let i_b = v(vdd) - v(out_n)
let i_amp = v(vdd) - v(xlna.amp)
let i_sink = v(rf_in)
let ib_cg = v(xlna.x1.ib_cg)
let ib_amp = v(xlna.x1.ib_amp)
let vcas_p = v(xlna.x1.vcas_p)
let vcas_n = v(xlna.x1.vcas_n)
let ib_cs = v(xlna.x1.ib_cs)
set wr_singlescale
set wr_vecnames
wrdata startup.txt idd i_cg i_b i_amp i_sink ib_cg ib_amp vcas_p vcas_n ib_cs
.endc
.end
