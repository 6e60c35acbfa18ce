v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CG INPUT WITH GM BOOST} -560 -420 0 0 0.5 0.5 {}
T {M_CG and its replica at the reference density and L, so gm_CG tracks the reference; M_AMP and its replica at twice that density} -560 -50 0 0 0.25 0.25 {}
T {CMF=2: 3.6 pF, corner 0.8 MHz} -200 10 0 0 0.25 0.25 {}
T {113.6 um, 0.6 mA: G_M below 1/Rs, so the source is loaded less; RLP above RLN restores the balance} 270 60 0 0 0.25 0.25 {}
T {6.43 um, about 445 ohm sink: RF_IN near 0.27 V at the lower I_CG, less G_K; wide because its match to RKR sets I_CG} 290 260 0 0 0.25 0.25 {}
T {M_CG / 5.7, sets VG_CG} 670 60 0 0 0.25 0.25 {}
T {5.7 x R_K: source at the RF_IN level, wide for matching} 690 260 0 0 0.25 0.25 {}
T {CMF=2: 3.6 pF into the amplifier gate} -200 410 0 0 0.25 0.25 {}
T {100 um at twice the reference density, same current: half the gate capacitance on RF_IN} 270 660 0 0 0.25 0.25 {}
T {4 units in parallel, 25 ohm: gm RS near 0.35 narrows the gain spread} 290 860 0 0 0.25 0.25 {}
T {cascode: holds MAMP VDS near its replica, keeps MAMP drain off AMP} 270 460 0 0 0.25 0.25 {}
T {two 0.94 um units in parallel, about 66 ohm: A held near 0.6 with the smaller MAMP gm} 1070 260 0 0 0.25 0.25 {}
T {MAMP / 5, at MAMP density} 1070 660 0 0 0.25 0.25 {}
T {5 x RS} 1070 860 0 0 0.25 0.25 {}
N -200 80 -240 80 {lab=BOOST}
N -200 120 -240 120 {lab=IB_CG}
N -100 180 -100 210 {lab=VSS}
N 0 100 40 100 {lab=G_CG}
N 220 70 220 40 {lab=D_CG}
N 180 100 140 100 {lab=G_CG}
N 220 130 220 160 {lab=RF_IN}
N 220 100 260 100 {lab=VSS}
N 220 270 220 240 {lab=RF_IN}
N 220 330 220 360 {lab=VSS}
N 240 300 280 300 {lab=VSS}
N 620 70 620 40 {lab=IB_CG}
N 580 100 540 100 {lab=IB_CG}
N 620 130 620 160 {lab=SR}
N 620 100 660 100 {lab=VSS}
N 620 270 620 240 {lab=SR}
N 620 330 620 360 {lab=VSS}
N 640 300 680 300 {lab=VSS}
N -200 480 -240 480 {lab=RF_IN}
N -200 520 -240 520 {lab=IB_AMP}
N -100 580 -100 610 {lab=VSS}
N 0 500 40 500 {lab=G_AMP}
N 220 670 220 640 {lab=DA}
N 180 700 140 700 {lab=G_AMP}
N 220 730 220 760 {lab=SA}
N 220 700 260 700 {lab=VSS}
N 220 870 220 840 {lab=SA}
N 220 930 220 960 {lab=VSS}
N 240 900 280 900 {lab=VSS}
N 380 870 380 840 {lab=SA}
N 380 930 380 960 {lab=VSS}
N 400 900 440 900 {lab=VSS}
N 540 870 540 840 {lab=SA}
N 540 930 540 960 {lab=VSS}
N 560 900 600 900 {lab=VSS}
N 700 870 700 840 {lab=SA}
N 700 930 700 960 {lab=VSS}
N 720 900 760 900 {lab=VSS}
N 220 470 220 440 {lab=AMP}
N 180 500 140 500 {lab=VCAS_N}
N 220 530 220 560 {lab=DA}
N 220 500 260 500 {lab=VSS}
N 1000 270 1000 240 {lab=VDD}
N 1000 330 1000 360 {lab=AMP}
N 1020 300 1060 300 {lab=VSS}
N 1160 270 1160 240 {lab=VDD}
N 1160 330 1160 360 {lab=AMP}
N 1180 300 1220 300 {lab=VSS}
N 1020 670 1020 640 {lab=IB_AMP}
N 980 700 940 700 {lab=IB_AMP}
N 1020 730 1020 760 {lab=SAR}
N 1020 700 1060 700 {lab=VSS}
N 1000 870 1000 840 {lab=SAR}
N 1000 930 1000 960 {lab=VSS}
N 1020 900 1060 900 {lab=VSS}
C {ipin.sym} -560 -320 0 0 {name=p1 lab=RF_IN}
C {ipin.sym} -560 -290 0 0 {name=p2 lab=BOOST}
C {ipin.sym} -560 -260 0 0 {name=p3 lab=IB_CG}
C {ipin.sym} -560 -230 0 0 {name=p4 lab=IB_AMP}
C {ipin.sym} -560 -200 0 0 {name=p5 lab=VCAS_N}
C {opin.sym} -440 -170 0 0 {name=p6 lab=D_CG}
C {opin.sym} -440 -140 0 0 {name=p7 lab=AMP}
C {iopin.sym} -440 -110 0 0 {name=p8 lab=VDD}
C {iopin.sym} -440 -80 0 0 {name=p9 lab=VSS}
C {gate_couple.sym} -100 100 0 0 {name=XGCG CMF=2}
C {lab_pin.sym} -240 80 0 0 {name=l10 lab=BOOST}
C {lab_pin.sym} -240 120 0 0 {name=l11 lab=IB_CG}
C {lab_pin.sym} -100 210 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 40 100 0 1 {name=l13 lab=G_CG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MCG
L=0.25
W=113.6
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 40 0 0 {name=l14 lab=D_CG}
C {lab_pin.sym} 140 100 0 0 {name=l15 lab=G_CG}
C {lab_pin.sym} 220 160 0 0 {name=l16 lab=RF_IN}
C {lab_pin.sym} 260 100 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 300 2 0 {name=RK
W=5.73
L=6.43
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 220 240 0 0 {name=l18 lab=RF_IN}
C {lab_pin.sym} 220 360 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 280 300 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MCGR
L=0.25
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 620 40 0 0 {name=l21 lab=IB_CG}
C {lab_pin.sym} 540 100 0 0 {name=l22 lab=IB_CG}
C {lab_pin.sym} 620 160 0 0 {name=l23 lab=SR}
C {lab_pin.sym} 660 100 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 300 2 0 {name=RKR
W=1.41
L=10.02
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 240 0 0 {name=l25 lab=SR}
C {lab_pin.sym} 620 360 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 680 300 0 1 {name=l27 lab=VSS}
C {gate_couple.sym} -100 500 0 0 {name=XIN CMF=2}
C {lab_pin.sym} -240 480 0 0 {name=l28 lab=RF_IN}
C {lab_pin.sym} -240 520 0 0 {name=l29 lab=IB_AMP}
C {lab_pin.sym} -100 610 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 40 500 0 1 {name=l31 lab=G_AMP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 700 0 0 {name=MAMP
L=0.25
W=100
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 640 0 0 {name=l32 lab=DA}
C {lab_pin.sym} 140 700 0 0 {name=l33 lab=G_AMP}
C {lab_pin.sym} 220 760 0 0 {name=l34 lab=SA}
C {lab_pin.sym} 260 700 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 900 2 0 {name=RS1
W=5.73
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 220 840 0 0 {name=l36 lab=SA}
C {lab_pin.sym} 220 960 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 280 900 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 380 900 2 0 {name=RS2
W=5.73
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 380 840 0 0 {name=l39 lab=SA}
C {lab_pin.sym} 380 960 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 440 900 0 1 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 900 2 0 {name=RS3
W=5.73
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 540 840 0 0 {name=l42 lab=SA}
C {lab_pin.sym} 540 960 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 600 900 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 900 2 0 {name=RS4
W=5.73
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 840 0 0 {name=l45 lab=SA}
C {lab_pin.sym} 700 960 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 760 900 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MAC
L=0.15
W=40
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 440 0 0 {name=l48 lab=AMP}
C {lab_pin.sym} 140 500 0 0 {name=l49 lab=VCAS_N}
C {lab_pin.sym} 220 560 0 0 {name=l50 lab=DA}
C {lab_pin.sym} 260 500 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 300 2 0 {name=RAMP1
W=5.73
L=0.94
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 240 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 1000 360 0 0 {name=l53 lab=AMP}
C {lab_pin.sym} 1060 300 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1160 300 2 0 {name=RAMP2
W=5.73
L=0.94
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 240 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1160 360 0 0 {name=l56 lab=AMP}
C {lab_pin.sym} 1220 300 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 700 0 0 {name=MAMPR
L=0.25
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1020 640 0 0 {name=l58 lab=IB_AMP}
C {lab_pin.sym} 940 700 0 0 {name=l59 lab=IB_AMP}
C {lab_pin.sym} 1020 760 0 0 {name=l60 lab=SAR}
C {lab_pin.sym} 1060 700 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 900 2 0 {name=RSR
W=5.73
L=0.96
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 840 0 0 {name=l62 lab=SAR}
C {lab_pin.sym} 1000 960 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1060 900 0 1 {name=l64 lab=VSS}
