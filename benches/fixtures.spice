* Bench fixtures around balun_lna

* PAD AND ESD AT RF_IN
* Pad metal estimate and the kit's ESD diodes, about 0.2 pF in all at 0.36 V.
.subckt pad_esd PIN VDD VSS
cpad PIN VSS 0.1p
xdn VSS PIN sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=26
xdp PIN VDD sky130_fd_pr__diode_pd2nw_05v5 area=80 perim=36
.ends

* PASSIVE-MIXER LOAD ON ONE OUTPUT
* 2 pF coupling into a switch pair, one switch held on; 2 kohm and 50 fF to the 0.6 V baseband common mode.
.subckt mixer_load OUT VDD VSS
xcm OUT sw sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xon sw VDD bb_on VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.74 as=2.9 pd=12.32 ps=20.6
xoff sw VSS bb_off VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.74 as=2.9 pd=12.32 ps=20.6
xron bb_on cm VSS sky130_fd_pr__res_high_po w=0.69 l=3.4
xroff bb_off cm VSS sky130_fd_pr__res_high_po w=0.69 l=3.4
xcon bb_on VSS sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xcoff bb_off VSS sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
vcm cm VSS 0.6
.ends

* STATIC PIN DRIVER
* A logic level through 1 kohm; the level source carries the edges.
.subckt pin_drive LEVEL PIN
rdrv LEVEL PIN 1k
.ends
