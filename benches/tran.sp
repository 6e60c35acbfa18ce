* tran: supply ramp from zero, idle power, then a 400 MHz tone at -30 dBm
.include spice/balun_lna.spice
.include benches/fixtures.spice

.param tramp=1u ttone=25.2u tstop=25.26u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
xlna rf_in out_p out_n en trim0 trim1 vdd 0 balun_lna

* PIN, OUTPUTS AND CONTROL PINS
xpad rf_in vdd 0 pad_esd
xmixp out_p vdd 0 mixer_load
xmixn out_n vdd 0 mixer_load
xen vdd en pin_drive
xtrim1 vdd trim1 pin_drive
xtrim0 0 trim0 pin_drive

* SOURCE
* -30 dBm available from 50 ohm is 20 mV peak open-circuit.
vs src 0 dc 0 sin(0 20m 400e6 {ttone})
rs src blk 50
cblk blk rf_in 1n

* STEP CONTROL
* The settling runs on a coarse step. Breakpoints every 50 ps hold the step fine during the tone only.
vtick tick 0 pwl(0 0 25p 1 50p 0 r=0 td={ttone})
rtick tick 0 1k

.tran 10n {tstop}

.control
set num_threads=1
save v(rf_in) v(out_p) v(out_n) v(vdd) i(vdd)
run
meas tran idd_avg avg i(vdd) from=23u to=25u
let supply = v(vdd)
let power_mw = -idd_avg*supply[length(supply)-1]*1e3
print power_mw
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(rf_in) v(out_p) v(out_n)
.endc
.end
