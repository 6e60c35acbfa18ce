v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE} 1080 -180 0 0 0.5 0.5 {}
T {logic only, near minimum} 1300 30 0 0 0.25 0.25 {}
T {logic only, near minimum} 1300 270 0 0 0.25 0.25 {}
T {logic only, near minimum} 1300 510 0 0 0.25 0.25 {}
T {logic only, near minimum} 1300 750 0 0 0.25 0.25 {}
T {REFERENCE} 1640 -180 0 0 0.5 0.5 {}
T {L = 4, 320 um2: 0.3 mV of sigma} 1860 30 0 0 0.25 0.25 {}
T {L = 1, 32 um2: 1 mV of sigma against 62 mV on R_REF} 1860 270 0 0 0.25 0.25 {}
T {equal to MP1 for a 1:1 mirror} 2420 30 0 0 0.25 0.25 {}
T {K = 4: 64 fingers of MN1's width} 2420 270 0 0 0.25 0.25 {}
T {four 5.73 x 4.93 units in series, the width and orientation of the loads: I_REF 45 uA at tt, the current centred for NF at ss_hot} 2400 510 0 0 0.25 0.25 {}
T {START-UP} 2760 -180 0 0 0.5 0.5 {}
T {three in series: 0.6 to 2.4 uA over the corners, under a third of what MSC gives} 2980 1230 0 0 0.25 0.25 {}
T {SU falls whenever the reference is off, whatever the supply did before} 2980 1470 0 0 0.25 0.25 {}
T {small, injects only while EN is high} 2980 30 0 0 0.25 0.25 {}
T {long: a few uA into VBN} 2980 270 0 0 0.25 0.25 {}
T {quarter copy of MP2 charges SU} 2980 510 0 0 0.25 0.25 {}
T {small, clears SU while EN is low} 2980 750 0 0 0.25 0.25 {}
T {0.8 pF: injector on for about 0.4 us} 2960 990 0 0 0.25 0.25 {}
T {POWER-DOWN} 3320 -180 0 0 0.5 0.5 {}
T {small: VBP to VDD when off} 3540 30 0 0 0.25 0.25 {}
T {small: VBT to VDD when off} 3540 270 0 0 0.25 0.25 {}
T {small: VBN to VSS when off} 3540 510 0 0 0.25 0.25 {}
T {small: VBM to VSS when off} 3540 750 0 0 0.25 0.25 {}
T {TRIM MIRROR} 3880 -180 0 0 0.5 0.5 {}
T {a quarter of MP2: I_REF / 4 into the trim mirror} 4100 30 0 0 0.25 0.25 {}
T {15 units: code 2 is 1:4} 4100 270 0 0 0.25 0.25 {}
T {four units, I_REF at code 2; 40 um wide so every output leg keeps 0.1 V at 1.62 V and 125 C} 4100 510 0 0 0.25 0.25 {}
T {52 units, always on} 4660 30 0 0 0.25 0.25 {}
T {matches the trim switches} 4660 270 0 0 0.25 0.25 {}
T {4 units: one 6.7% step} 4660 510 0 0 0.25 0.25 {}
T {TRIM0 switch, negligible drop} 4660 750 0 0 0.25 0.25 {}
T {8 units: two steps} 4660 990 0 0 0.25 0.25 {}
T {TRIM1 switch, negligible drop} 4660 1230 0 0 0.25 0.25 {}
T {OUTPUTS AND REPLICAS} 5000 -180 0 0 0.5 0.5 {}
T {40 units: M_REP at M_CS density} 5220 30 0 0 0.25 0.25 {}
T {10 units: M_CGR at M_CG density} 5780 30 0 0 0.25 0.25 {}
T {replica in cg_boost} 5780 270 0 0 0.25 0.25 {}
T {replica in cg_boost} 5760 510 0 0 0.25 0.25 {}
T {small: line to VSS when off} 5780 750 0 0 0.25 0.25 {}
T {5.5 pF line decoupling} 5760 990 0 0 0.25 0.25 {}
T {20 units: M_AMPR at M_AMP density} 6340 30 0 0 0.25 0.25 {}
T {replica in cg_boost} 6340 270 0 0 0.25 0.25 {}
T {small: line to VSS when off} 6340 510 0 0 0.25 0.25 {}
T {5.5 pF line decoupling} 6320 750 0 0 0.25 0.25 {}
T {2 units: 25 uA} 6900 30 0 0 0.25 0.25 {}
T {M_A / 17.5 at M_A current density} 6900 270 0 0 0.25 0.25 {}
T {eight 1.41 um segments: within 0.6 % of R_REF over the corners, where 0.35 um strayed 3 %} 6880 510 0 0 0.25 0.25 {}
T {small: line to VSS when off} 6900 750 0 0 0.25 0.25 {}
T {5.5 pF line decoupling} 6880 990 0 0 0.25 0.25 {}
T {8 units: 100 uA} 7460 30 0 0 0.25 0.25 {}
T {M_B / 16 at M_B current density} 7460 270 0 0 0.25 0.25 {}
T {X near 0.35 V} 7440 510 0 0 0.25 0.25 {}
T {small: line to VSS when off} 7460 750 0 0 0.25 0.25 {}
T {5.5 pF line decoupling} 7440 990 0 0 0.25 0.25 {}
N 1180 -30 1180 -60 {lab=VDD}
N 1180 30 1180 60 {lab=ENB}
N 1140 0 1100 0 {lab=EN}
N 1180 0 1220 0 {lab=VDD}
N 1180 210 1180 180 {lab=ENB}
N 1180 270 1180 300 {lab=VSS}
N 1140 240 1100 240 {lab=EN}
N 1180 240 1220 240 {lab=VSS}
N 1180 450 1180 420 {lab=VDD}
N 1180 510 1180 540 {lab=ENP}
N 1140 480 1100 480 {lab=ENB}
N 1180 480 1220 480 {lab=VDD}
N 1180 690 1180 660 {lab=ENP}
N 1180 750 1180 780 {lab=VSS}
N 1140 720 1100 720 {lab=ENB}
N 1180 720 1220 720 {lab=VSS}
N 1740 -30 1740 -60 {lab=VDD}
N 1740 30 1740 60 {lab=VBN}
N 1700 0 1660 0 {lab=VBP}
N 1740 0 1780 0 {lab=VDD}
N 1740 210 1740 180 {lab=VBN}
N 1740 270 1740 300 {lab=VSS}
N 1700 240 1660 240 {lab=VBN}
N 1740 240 1780 240 {lab=VSS}
N 2300 -30 2300 -60 {lab=VDD}
N 2300 30 2300 60 {lab=VBP}
N 2260 0 2220 0 {lab=VBP}
N 2300 0 2340 0 {lab=VDD}
N 2300 210 2300 180 {lab=VBP}
N 2300 270 2300 300 {lab=NR}
N 2260 240 2220 240 {lab=VBN}
N 2300 240 2340 240 {lab=VSS}
N 2280 450 2280 420 {lab=NR}
N 2280 510 2280 540 {lab=NR1}
N 2260 480 2220 480 {lab=VSS}
N 2280 690 2280 660 {lab=NR1}
N 2280 750 2280 780 {lab=NR2}
N 2260 720 2220 720 {lab=VSS}
N 2280 930 2280 900 {lab=NR2}
N 2280 990 2280 1020 {lab=NR3}
N 2260 960 2220 960 {lab=VSS}
N 2280 1170 2280 1140 {lab=NR3}
N 2280 1230 2280 1260 {lab=VSS}
N 2260 1200 2220 1200 {lab=VSS}
N 2860 -30 2860 -60 {lab=VDD}
N 2860 30 2860 60 {lab=SI}
N 2820 0 2780 0 {lab=ENB}
N 2860 0 2900 0 {lab=VDD}
N 2860 210 2860 180 {lab=SI}
N 2860 270 2860 300 {lab=VBN}
N 2820 240 2780 240 {lab=SU}
N 2860 240 2900 240 {lab=VDD}
N 2860 450 2860 420 {lab=VDD}
N 2860 510 2860 540 {lab=SU}
N 2820 480 2780 480 {lab=VBP}
N 2860 480 2900 480 {lab=VDD}
N 2860 690 2860 660 {lab=SU}
N 2860 750 2860 780 {lab=VSS}
N 2820 720 2780 720 {lab=ENB}
N 2860 720 2900 720 {lab=VSS}
N 2840 930 2840 900 {lab=SU}
N 2840 990 2840 1020 {lab=VSS}
N 2860 1170 2860 1140 {lab=SU}
N 2860 1230 2860 1260 {lab=SL1}
N 2820 1200 2780 1200 {lab=ENP}
N 2860 1200 2900 1200 {lab=VSS}
N 2860 1410 2860 1380 {lab=SL1}
N 2860 1470 2860 1500 {lab=SL2}
N 2820 1440 2780 1440 {lab=ENP}
N 2860 1440 2900 1440 {lab=VSS}
N 2860 1650 2860 1620 {lab=SL2}
N 2860 1710 2860 1740 {lab=VSS}
N 2820 1680 2780 1680 {lab=ENP}
N 2860 1680 2900 1680 {lab=VSS}
N 3420 -30 3420 -60 {lab=VDD}
N 3420 30 3420 60 {lab=VBP}
N 3380 0 3340 0 {lab=ENP}
N 3420 0 3460 0 {lab=VDD}
N 3420 210 3420 180 {lab=VDD}
N 3420 270 3420 300 {lab=VBT}
N 3380 240 3340 240 {lab=ENP}
N 3420 240 3460 240 {lab=VDD}
N 3420 450 3420 420 {lab=VBN}
N 3420 510 3420 540 {lab=VSS}
N 3380 480 3340 480 {lab=ENB}
N 3420 480 3460 480 {lab=VSS}
N 3420 690 3420 660 {lab=VBM}
N 3420 750 3420 780 {lab=VSS}
N 3380 720 3340 720 {lab=ENB}
N 3420 720 3460 720 {lab=VSS}
N 3980 -30 3980 -60 {lab=VDD}
N 3980 30 3980 60 {lab=VBM}
N 3940 0 3900 0 {lab=VBP}
N 3980 0 4020 0 {lab=VDD}
N 3980 210 3980 180 {lab=VBM}
N 3980 270 3980 300 {lab=VSS}
N 3940 240 3900 240 {lab=VBM}
N 3980 240 4020 240 {lab=VSS}
N 3980 450 3980 420 {lab=VDD}
N 3980 510 3980 540 {lab=VBT}
N 3940 480 3900 480 {lab=VBT}
N 3980 480 4020 480 {lab=VDD}
N 4540 -30 4540 -60 {lab=LB}
N 4540 30 4540 60 {lab=VSS}
N 4500 0 4460 0 {lab=VBM}
N 4540 0 4580 0 {lab=VSS}
N 4540 210 4540 180 {lab=VBT}
N 4540 270 4540 300 {lab=LB}
N 4500 240 4460 240 {lab=ENP}
N 4540 240 4580 240 {lab=VSS}
N 4540 450 4540 420 {lab=L0}
N 4540 510 4540 540 {lab=VSS}
N 4500 480 4460 480 {lab=VBM}
N 4540 480 4580 480 {lab=VSS}
N 4540 690 4540 660 {lab=VBT}
N 4540 750 4540 780 {lab=L0}
N 4500 720 4460 720 {lab=TRIM0}
N 4540 720 4580 720 {lab=VSS}
N 4540 930 4540 900 {lab=L1}
N 4540 990 4540 1020 {lab=VSS}
N 4500 960 4460 960 {lab=VBM}
N 4540 960 4580 960 {lab=VSS}
N 4540 1170 4540 1140 {lab=VBT}
N 4540 1230 4540 1260 {lab=L1}
N 4500 1200 4460 1200 {lab=TRIM1}
N 4540 1200 4580 1200 {lab=VSS}
N 5100 -30 5100 -60 {lab=VDD}
N 5100 30 5100 60 {lab=IB_CS}
N 5060 0 5020 0 {lab=VBT}
N 5100 0 5140 0 {lab=VDD}
N 5660 -30 5660 -60 {lab=VDD}
N 5660 30 5660 60 {lab=IB_CG}
N 5620 0 5580 0 {lab=VBT}
N 5660 0 5700 0 {lab=VDD}
N 5660 240 5700 240 {lab=VSS}
N 5640 510 5640 540 {lab=VSS}
N 5620 480 5580 480 {lab=VSS}
N 5660 690 5660 660 {lab=IB_CG}
N 5660 750 5660 780 {lab=VSS}
N 5620 720 5580 720 {lab=ENB}
N 5660 720 5700 720 {lab=VSS}
N 5640 930 5640 900 {lab=IB_CG}
N 5640 990 5640 1020 {lab=VSS}
N 6220 -30 6220 -60 {lab=VDD}
N 6220 30 6220 60 {lab=IB_AMP}
N 6180 0 6140 0 {lab=VBT}
N 6220 0 6260 0 {lab=VDD}
N 6220 270 6220 300 {lab=VSS}
N 6220 240 6260 240 {lab=VSS}
N 6220 450 6220 420 {lab=IB_AMP}
N 6220 510 6220 540 {lab=VSS}
N 6180 480 6140 480 {lab=ENB}
N 6220 480 6260 480 {lab=VSS}
N 6200 690 6200 660 {lab=IB_AMP}
N 6200 750 6200 780 {lab=VSS}
N 6780 -30 6780 -60 {lab=VDD}
N 6780 30 6780 60 {lab=VCAS_P}
N 6740 0 6700 0 {lab=VBT}
N 6780 0 6820 0 {lab=VDD}
N 6780 210 6780 180 {lab=VCAS_P}
N 6780 270 6780 300 {lab=SCP}
N 6740 240 6700 240 {lab=VCAS_P}
N 6780 240 6820 240 {lab=VSS}
N 6760 450 6760 420 {lab=SCP}
N 6760 510 6760 540 {lab=SCP1}
N 6740 480 6700 480 {lab=VSS}
N 6780 690 6780 660 {lab=VCAS_P}
N 6780 750 6780 780 {lab=VSS}
N 6740 720 6700 720 {lab=ENB}
N 6780 720 6820 720 {lab=VSS}
N 6760 930 6760 900 {lab=VCAS_P}
N 6760 990 6760 1020 {lab=VSS}
N 7340 -30 7340 -60 {lab=VDD}
N 7340 30 7340 60 {lab=VCAS_N}
N 7300 0 7260 0 {lab=VBT}
N 7340 0 7380 0 {lab=VDD}
N 7340 210 7340 180 {lab=VCAS_N}
N 7340 270 7340 300 {lab=SCN}
N 7300 240 7260 240 {lab=VCAS_N}
N 7340 240 7380 240 {lab=VSS}
N 7320 450 7320 420 {lab=SCN}
N 7320 510 7320 540 {lab=VSS}
N 7300 480 7260 480 {lab=VSS}
N 7340 690 7340 660 {lab=VCAS_N}
N 7340 750 7340 780 {lab=VSS}
N 7300 720 7260 720 {lab=ENB}
N 7340 720 7380 720 {lab=VSS}
N 7320 930 7320 900 {lab=VCAS_N}
N 7320 990 7320 1020 {lab=VSS}
N 9000 450 9000 420 {lab=SCP1}
N 9000 510 9000 540 {lab=SCP2}
N 8980 480 8940 480 {lab=VSS}
N 9160 450 9160 420 {lab=SCP2}
N 9160 510 9160 540 {lab=SCP3}
N 9140 480 9100 480 {lab=VSS}
N 9320 450 9320 420 {lab=SCP3}
N 9320 510 9320 540 {lab=SCP4}
N 9300 480 9260 480 {lab=VSS}
N 9480 450 9480 420 {lab=SCP4}
N 9480 510 9480 540 {lab=SCP5}
N 9460 480 9420 480 {lab=VSS}
N 9640 450 9640 420 {lab=SCP5}
N 9640 510 9640 540 {lab=SCP6}
N 9620 480 9580 480 {lab=VSS}
N 9800 450 9800 420 {lab=SCP6}
N 9800 510 9800 540 {lab=SCP7}
N 9780 480 9740 480 {lab=VSS}
N 9960 450 9960 420 {lab=SCP7}
N 9960 510 9960 540 {lab=VSS}
N 9940 480 9900 480 {lab=VSS}
C {ipin.sym} 200 0 0 0 {name=p1 lab=EN}
C {ipin.sym} 200 40 0 0 {name=p2 lab=TRIM0}
C {ipin.sym} 200 80 0 0 {name=p3 lab=TRIM1}
C {opin.sym} 200 120 0 0 {name=p4 lab=IB_CS}
C {opin.sym} 200 160 0 0 {name=p5 lab=VCAS_P}
C {opin.sym} 200 200 0 0 {name=p6 lab=VCAS_N}
C {opin.sym} 200 240 0 0 {name=p7 lab=IB_CG}
C {opin.sym} 200 280 0 0 {name=p8 lab=IB_AMP}
C {iopin.sym} 200 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} 200 360 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=MI1P
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1180 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 60 0 0 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1100 0 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 240 0 0 {name=MI1N
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1180 180 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1180 300 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 240 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 240 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 480 0 0 {name=MI2P
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1180 420 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 540 0 0 {name=l10 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 1100 480 0 0 {name=l11 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 480 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 720 0 0 {name=MI2N
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1180 660 0 0 {name=l13 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 1180 780 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 720 0 0 {name=l15 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 720 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1720 0 0 0 {name=MP1
L=4
W=80
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1740 -60 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 60 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1780 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 240 0 0 {name=MN1
L=1
W=32
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1740 180 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1740 300 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 240 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1780 240 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2280 0 0 0 {name=MP2
L=4
W=80
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2300 -60 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2300 60 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2220 0 0 0 {name=l27 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2340 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 240 0 0 {name=MN2
L=1
W=128
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2300 180 0 0 {name=l29 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2300 300 0 0 {name=l30 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2220 240 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2340 240 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2280 480 0 0 {name=RREF
W=5.73
L=4.93
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2280 420 0 0 {name=l33 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2280 540 0 0 {name=l34 sig_type=std_logic lab=NR1}
C {lab_pin.sym} 2220 480 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2280 720 0 0 {name=RREF2
W=5.73
L=4.93
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2280 660 0 0 {name=l323 sig_type=std_logic lab=NR1}
C {lab_pin.sym} 2280 780 0 0 {name=l324 sig_type=std_logic lab=NR2}
C {lab_pin.sym} 2220 720 0 0 {name=l325 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2280 960 0 0 {name=RREF3
W=5.73
L=4.93
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2280 900 0 0 {name=l333 sig_type=std_logic lab=NR2}
C {lab_pin.sym} 2280 1020 0 0 {name=l334 sig_type=std_logic lab=NR3}
C {lab_pin.sym} 2220 960 0 0 {name=l335 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2280 1200 0 0 {name=RREF4
W=5.73
L=4.93
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2280 1140 0 0 {name=l343 sig_type=std_logic lab=NR3}
C {lab_pin.sym} 2280 1260 0 0 {name=l344 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1200 0 0 {name=l345 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2840 0 0 0 {name=MSE
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2860 -60 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2860 60 0 0 {name=l37 sig_type=std_logic lab=SI}
C {lab_pin.sym} 2780 0 0 0 {name=l38 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2900 0 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2840 240 0 0 {name=MSI
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2860 180 0 0 {name=l40 sig_type=std_logic lab=SI}
C {lab_pin.sym} 2860 300 0 0 {name=l41 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2780 240 0 0 {name=l42 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2900 240 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2840 480 0 0 {name=MSC
L=4
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2860 420 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2860 540 0 0 {name=l45 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2780 480 0 0 {name=l46 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2900 480 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2840 720 0 0 {name=MSR
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2860 660 0 0 {name=l48 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2860 780 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 720 0 0 {name=l50 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2900 720 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 960 0 0 {name=CSU model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2840 900 0 0 {name=l52 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2840 1020 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2840 1200 0 0 {name=MSL1
L=16
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2860 1140 0 0 {name=l400 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2860 1260 0 0 {name=l401 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 2780 1200 0 0 {name=l402 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 2900 1200 0 1 {name=l403 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2840 1440 0 0 {name=MSL2
L=16
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2860 1380 0 0 {name=l404 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 2860 1500 0 0 {name=l405 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 2780 1440 0 0 {name=l406 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 2900 1440 0 1 {name=l407 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2840 1680 0 0 {name=MSL3
L=16
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2860 1620 0 0 {name=l408 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 2860 1740 0 0 {name=l409 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 1680 0 0 {name=l410 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 2900 1680 0 1 {name=l411 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=MUP1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3420 -60 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 60 0 0 {name=l55 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3340 0 0 0 {name=l56 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 3460 0 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3400 240 0 0 {name=MUP2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3420 180 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 300 0 0 {name=l59 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 3340 240 0 0 {name=l60 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 3460 240 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 480 0 0 {name=MDN1
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3420 420 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3420 540 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3340 480 0 0 {name=l64 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3460 480 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 720 0 0 {name=MDN2
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3420 660 0 0 {name=l66 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 3420 780 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3340 720 0 0 {name=l68 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3460 720 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3960 0 0 0 {name=MP3
L=4
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3980 -60 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3980 60 0 0 {name=l71 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 3900 0 0 0 {name=l72 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4020 0 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3960 240 0 0 {name=MNM
L=4
W=1
nf=1
mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3980 180 0 0 {name=l74 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 3980 300 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3900 240 0 0 {name=l76 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 4020 240 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3960 480 0 0 {name=MPD
L=1
W=40
nf=2
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3980 420 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3980 540 0 0 {name=l79 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 3900 480 0 0 {name=l80 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 4020 480 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4520 0 0 0 {name=MLB
L=4
W=1
nf=1
mult=52
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4540 -60 0 0 {name=l82 sig_type=std_logic lab=LB}
C {lab_pin.sym} 4540 60 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4460 0 0 0 {name=l84 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 4580 0 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4520 240 0 0 {name=MSB
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4540 180 0 0 {name=l86 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 4540 300 0 0 {name=l87 sig_type=std_logic lab=LB}
C {lab_pin.sym} 4460 240 0 0 {name=l88 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 4580 240 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4520 480 0 0 {name=ML0
L=4
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4540 420 0 0 {name=l90 sig_type=std_logic lab=L0}
C {lab_pin.sym} 4540 540 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4460 480 0 0 {name=l92 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 4580 480 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4520 720 0 0 {name=MS0
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4540 660 0 0 {name=l94 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 4540 780 0 0 {name=l95 sig_type=std_logic lab=L0}
C {lab_pin.sym} 4460 720 0 0 {name=l96 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 4580 720 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4520 960 0 0 {name=ML1
L=4
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4540 900 0 0 {name=l98 sig_type=std_logic lab=L1}
C {lab_pin.sym} 4540 1020 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4460 960 0 0 {name=l100 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 4580 960 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4520 1200 0 0 {name=MS1
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4540 1140 0 0 {name=l102 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 4540 1260 0 0 {name=l103 sig_type=std_logic lab=L1}
C {lab_pin.sym} 4460 1200 0 0 {name=l104 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 4580 1200 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5080 0 0 0 {name=MOCS
L=1
W=40
nf=2
mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 5100 -60 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5100 60 0 0 {name=l107 sig_type=std_logic lab=IB_CS}
C {lab_pin.sym} 5020 0 0 0 {name=l108 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 5140 0 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5640 0 0 0 {name=MOCG
L=1
W=40
nf=2
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 5660 -60 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5660 60 0 0 {name=l111 sig_type=std_logic lab=IB_CG}
C {lab_pin.sym} 5580 0 0 0 {name=l112 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 5700 0 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5700 240 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5640 540 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5580 480 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5640 720 0 0 {name=MDCG
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 5660 660 0 0 {name=l121 sig_type=std_logic lab=IB_CG}
C {lab_pin.sym} 5660 780 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5580 720 0 0 {name=l123 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 5700 720 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5640 960 0 0 {name=CCG model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 5640 900 0 0 {name=l125 sig_type=std_logic lab=IB_CG}
C {lab_pin.sym} 5640 1020 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6200 0 0 0 {name=MOAMP
L=1
W=40
nf=2
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 6220 -60 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6220 60 0 0 {name=l128 sig_type=std_logic lab=IB_AMP}
C {lab_pin.sym} 6140 0 0 0 {name=l129 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 6260 0 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6220 300 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6260 240 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6200 480 0 0 {name=MDAMP
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 6220 420 0 0 {name=l135 sig_type=std_logic lab=IB_AMP}
C {lab_pin.sym} 6220 540 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6140 480 0 0 {name=l137 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 6260 480 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6200 720 0 0 {name=CAMP model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 6200 660 0 0 {name=l139 sig_type=std_logic lab=IB_AMP}
C {lab_pin.sym} 6200 780 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6760 0 0 0 {name=MOCP
L=1
W=40
nf=2
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 6780 -60 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6780 60 0 0 {name=l142 sig_type=std_logic lab=VCAS_P}
C {lab_pin.sym} 6700 0 0 0 {name=l143 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 6820 0 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6760 240 0 0 {name=MRCP
L=0.15
W=5.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 6780 180 0 0 {name=l145 sig_type=std_logic lab=VCAS_P}
C {lab_pin.sym} 6780 300 0 0 {name=l146 sig_type=std_logic lab=SCP}
C {lab_pin.sym} 6700 240 0 0 {name=l147 sig_type=std_logic lab=VCAS_P}
C {lab_pin.sym} 6820 240 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6760 480 0 0 {name=RRCP
W=1.41
L=11.89
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 6760 420 0 0 {name=l149 sig_type=std_logic lab=SCP}
C {lab_pin.sym} 6760 540 0 0 {name=l150 sig_type=std_logic lab=SCP1}
C {lab_pin.sym} 6700 480 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6760 720 0 0 {name=MDCP
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 6780 660 0 0 {name=l152 sig_type=std_logic lab=VCAS_P}
C {lab_pin.sym} 6780 780 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6700 720 0 0 {name=l154 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 6820 720 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6760 960 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 6760 900 0 0 {name=l156 sig_type=std_logic lab=VCAS_P}
C {lab_pin.sym} 6760 1020 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7320 0 0 0 {name=MOCN
L=1
W=40
nf=2
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 7340 -60 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7340 60 0 0 {name=l159 sig_type=std_logic lab=VCAS_N}
C {lab_pin.sym} 7260 0 0 0 {name=l160 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 7380 0 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7320 240 0 0 {name=MRCN
L=0.25
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 7340 180 0 0 {name=l162 sig_type=std_logic lab=VCAS_N}
C {lab_pin.sym} 7340 300 0 0 {name=l163 sig_type=std_logic lab=SCN}
C {lab_pin.sym} 7260 240 0 0 {name=l164 sig_type=std_logic lab=VCAS_N}
C {lab_pin.sym} 7380 240 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 7320 480 0 0 {name=RRCN
W=0.69
L=5.0
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 7320 420 0 0 {name=l166 sig_type=std_logic lab=SCN}
C {lab_pin.sym} 7320 540 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7260 480 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7320 720 0 0 {name=MDCN
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 7340 660 0 0 {name=l169 sig_type=std_logic lab=VCAS_N}
C {lab_pin.sym} 7340 780 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7260 720 0 0 {name=l171 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 7380 720 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7320 960 0 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 7320 900 0 0 {name=l173 sig_type=std_logic lab=VCAS_N}
C {lab_pin.sym} 7320 1020 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 9000 480 0 0 {name=RRCP2
W=1.41
L=11.89
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 9000 420 0 0 {name=lrc2t sig_type=std_logic lab=SCP1}
C {lab_pin.sym} 9000 540 0 0 {name=lrc2b sig_type=std_logic lab=SCP2}
C {lab_pin.sym} 8940 480 0 0 {name=lrc2s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 9160 480 0 0 {name=RRCP3
W=1.41
L=11.89
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 9160 420 0 0 {name=lrc3t sig_type=std_logic lab=SCP2}
C {lab_pin.sym} 9160 540 0 0 {name=lrc3b sig_type=std_logic lab=SCP3}
C {lab_pin.sym} 9100 480 0 0 {name=lrc3s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 9320 480 0 0 {name=RRCP4
W=1.41
L=11.89
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 9320 420 0 0 {name=lrc4t sig_type=std_logic lab=SCP3}
C {lab_pin.sym} 9320 540 0 0 {name=lrc4b sig_type=std_logic lab=SCP4}
C {lab_pin.sym} 9260 480 0 0 {name=lrc4s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 9480 480 0 0 {name=RRCP5
W=1.41
L=11.89
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 9480 420 0 0 {name=lrc5t sig_type=std_logic lab=SCP4}
C {lab_pin.sym} 9480 540 0 0 {name=lrc5b sig_type=std_logic lab=SCP5}
C {lab_pin.sym} 9420 480 0 0 {name=lrc5s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 9640 480 0 0 {name=RRCP6
W=1.41
L=11.89
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 9640 420 0 0 {name=lrc6t sig_type=std_logic lab=SCP5}
C {lab_pin.sym} 9640 540 0 0 {name=lrc6b sig_type=std_logic lab=SCP6}
C {lab_pin.sym} 9580 480 0 0 {name=lrc6s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 9800 480 0 0 {name=RRCP7
W=1.41
L=11.89
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 9800 420 0 0 {name=lrc7t sig_type=std_logic lab=SCP6}
C {lab_pin.sym} 9800 540 0 0 {name=lrc7b sig_type=std_logic lab=SCP7}
C {lab_pin.sym} 9740 480 0 0 {name=lrc7s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 9960 480 0 0 {name=RRCP8
W=1.41
L=11.89
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 9960 420 0 0 {name=lrc8t sig_type=std_logic lab=SCP7}
C {lab_pin.sym} 9960 540 0 0 {name=lrc8b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9900 480 0 0 {name=lrc8s sig_type=std_logic lab=VSS}
