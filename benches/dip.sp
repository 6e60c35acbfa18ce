* dip: supply interruptions with EN tied to the supply; bias restart after each
.include spice/balun_lna.spice
.include benches/fixtures.spice

* SUPPLY
* Ramp from zero, then five interruptions with 100 ns edges, each followed by 40 us at full supply.
.param tramp=20u tedge=100n ton=40u
.param t1=50u d1=1u v1=0
.param t2={t1+2*tedge+d1+ton} d2=20u v2=0.2
.param t3={t2+2*tedge+d2+ton} d3=20u v3=0
.param t4={t3+2*tedge+d3+ton} d4=300u v4=0
.param t5={t4+2*tedge+d4+ton} d5=1m v5=0
.param tstop={t5+2*tedge+d5+ton}
vdd vdd 0 pwl(0 0 {tramp} {vdd}
+ {t1} {vdd} {t1+tedge} {v1} {t1+tedge+d1} {v1} {t1+2*tedge+d1} {vdd}
+ {t2} {vdd} {t2+tedge} {v2} {t2+tedge+d2} {v2} {t2+2*tedge+d2} {vdd}
+ {t3} {vdd} {t3+tedge} {v3} {t3+tedge+d3} {v3} {t3+2*tedge+d3} {vdd}
+ {t4} {vdd} {t4+tedge} {v4} {t4+tedge+d4} {v4} {t4+2*tedge+d4} {vdd}
+ {t5} {vdd} {t5+tedge} {v5} {t5+tedge+d5} {v5} {t5+2*tedge+d5} {vdd})
xlna rf_in out_p out_n en trim0 trim1 vdd 0 balun_lna

* PIN, OUTPUTS AND CONTROL PINS
xpad rf_in vdd 0 pad_esd
xmixp out_p vdd 0 mixer_load
xmixn out_n vdd 0 mixer_load
xen vdd en pin_drive
xtrim1 vdd trim1 pin_drive
xtrim0 0 trim0 pin_drive

* SOURCE
vs src 0 dc 0
rs src blk 50
cblk blk rf_in 1n

* The 100 ns step bounds the run over the 1.3 ms of interruptions. At ss_cold on the extracted
* circuit it reads each restart within 0.11 us of a 20 ns step, in a quarter of the time.
.tran 100n {tstop}

.control
set num_threads=1
save i(vdd) v(vdd) v(out_p) v(out_n) v(xlna.amp) v(xlna.x1.ib_cg) v(xlna.x1.ib_amp) v(xlna.x1.vcas_p) v(xlna.x1.vcas_n) v(xlna.x1.ib_cs) v(rf_in)
run
* Branch currents as drops across their fixed loads, bias lines as levels, as in the startup bench.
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
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata dip.txt supply idd i_cg i_b i_amp i_sink ib_cg ib_amp vcas_p vcas_n ib_cs
.endc
.end
