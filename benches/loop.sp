* loop: gm-boost loop gain by double injection between AMP and BOOST, RF_IN open
.include spice/balun_lna.spice
.include benches/fixtures.spice

vdd vdd 0 {vdd}
xlna rf_in out_p out_n en trim0 trim1 amp boost vdd 0 balun_lna_open

* PIN, OUTPUTS AND CONTROL PINS
* RF_IN carries the pad and ESD only.
xpad rf_in vdd 0 pad_esd
xmixp out_p vdd 0 mixer_load
xmixn out_n vdd 0 mixer_load
xen vdd en pin_drive
xtrim1 vdd trim1 pin_drive
xtrim0 0 trim0 pin_drive

* INJECTION
* Signal runs from BOOST through M_CG and the amplifier back to AMP.
vinj amp boost dc 0 ac 0
iinj 0 boost dc 0 ac 0

.control
set num_threads=1
op
alter vinj acmag=1
ac dec 20 1e6 10e9
let tv_x = v(boost)
let tv_y = v(amp)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1e6 10e9
let ti_x = 1 + i(vinj)
let ti_y = i(vinj)
let tv_x = ac1.tv_x
let tv_y = ac1.tv_y
set wr_singlescale
set wr_vecnames
wrdata loop.txt tv_x tv_y ti_x ti_y
.endc
.end
