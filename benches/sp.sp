* sp: 3-port impedance matrix by current injection, for mixed-mode S-parameters
.include spice/balun_lna.spice
.include benches/fixtures.spice

vdd vdd 0 {vdd}
xlna rf_in out_p out_n en trim0 trim1 vdd 0 balun_lna

* PIN, OUTPUTS AND CONTROL PINS
* The source and its DC block are left out, so that the injection sees the LNA alone.
xpad rf_in vdd 0 pad_esd
xmixp out_p vdd 0 mixer_load
xmixn out_n vdd 0 mixer_load
xen vdd en pin_drive
xtrim1 vdd trim1 pin_drive
xtrim0 0 trim0 pin_drive

* INJECTION
iin 0 rf_in dc 0 ac 0
iop 0 out_p dc 0 ac 0
ion 0 out_n dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
alter iin acmag=1
ac dec 20 1e6 10e9
wrdata sp1.txt v(rf_in) v(out_p) v(out_n)
alter iin acmag=0
alter iop acmag=1
ac dec 20 1e6 10e9
wrdata sp2.txt v(rf_in) v(out_p) v(out_n)
alter iop acmag=0
alter ion acmag=1
ac dec 20 1e6 10e9
wrdata sp3.txt v(rf_in) v(out_p) v(out_n)
.endc
.end
