* noise_budget: each device's share of the output noise at spot frequencies, source at 290 K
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
* temp=-10.15 gives 290 K at every corner, as in the noise bench.
vs src 0 dc 0 ac 1
rs src blk 50 temp=-10.15
cblk blk rf_in 1n

* SPOT FREQUENCIES
* One summary point per run puts every device's output noise density in the plot as onoise_*.
* The default solver stays, because KLU breaks .noise.
.control
set num_threads=1
op
noise v(out_p,out_n) vs lin 1 400e6 400e6 1
print all > budget_400meg.txt
noise v(out_p,out_n) vs lin 1 864e6 864e6 1
print all > budget_864meg.txt
.endc
.end
