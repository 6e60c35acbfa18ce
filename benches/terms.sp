* terms: the match, balance and cancellation terms from short-circuit output currents at 100 MHz,
* and the coupling ratio a into the M_CS gate; it probes inner nets, so it runs on the schematic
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

* OUTPUT SHORTS
* Open at first; the second run sets them to 1 mohm so each output current is the stage's own.
rshp out_p shp 1e9
vshp shp shp2 dc 0
cshp shp2 0 1u
rshn out_n shn 1e9
vshn shn shn2 dc 0
cshn shn2 0 1u

* SOURCE
vs src 0 dc 0 ac 1
rs src blk 50
cblk blk rf_in 1n

.control
set num_threads=1
op
alter rshp = 1m
alter rshn = 1m
ac lin 1 100e6 100e6
let y_in = -i(vs)/v(rf_in)
let g_m_ms = abs(i(vshp)/v(rf_in))*1e3
let g_cs_ms = abs(i(vshn)/v(rf_in))*1e3
let g_k_ms = real(y_in)*1e3 - g_m_ms
let balance = g_cs_ms/g_m_ms
let cancellation = g_cs_ms/(20 + g_k_ms)
let coupling = abs(v(xlna.x1.xcore.xcs.g_cs)/v(rf_in))
print g_m_ms g_cs_ms g_k_ms balance cancellation coupling
.endc
.end
