* noise: noise figure from .noise with the source resistor held at 290 K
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

* SOURCE AT 290 K
* ngspice 45 takes a resistor's instance temp as an offset from 27 C in its noise, so temp=-10.15
* gives 290 K at every corner. The known-F test in tests/ checks this.
vs src 0 dc 0 ac 1
rs src blk 50 temp=-10.15
cblk blk rf_in 1n

.control
set num_threads=1
op
noise v(out_p,out_n) vs dec 20 40e6 1e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
