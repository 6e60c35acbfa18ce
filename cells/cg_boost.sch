v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CMF=2: 3.6 pF, corner 0.8 MHz} -240 -310 0 0 0.25 0.25 {}
T {G_M = gm (1 + A) + gmb balances G_CS} 160 -270 0 0 0.25 0.25 {}
T {330 ohm: 0.36 V at RF_IN} 160 -60 0 0 0.25 0.25 {}
T {CMF=2: 3.6 pF, corner 0.8 MHz} 160 30 0 0 0.25 0.25 {}
T {10.5 mS at 0.65 mA, low noise} 560 200 0 0 0.25 0.25 {}
T {300 ohm: gain 2.4} 560 -50 0 0 0.25 0.25 {}
T {nrd, nrs at the kit default 0.14/W, as sized} -560 -60 0 0 0.25 0.25 {}
N -260 -220 -240 -220 {lab=BOOST}
N -260 -180 -240 -180 {lab=VG_CG}
N -140 -120 -140 -100 {lab=VSS}
N -40 -200 20 -200 {lab=G_CG}
N 20 -200 80 -200 {lab=G_CG}
N 120 -260 120 -230 {lab=D_CG}
N 120 -200 140 -200 {lab=VSS}
N 120 -170 120 -120 {lab=RF_IN}
N 60 -120 120 -120 {lab=RF_IN}
N 120 -60 120 -40 {lab=VSS}
N 140 -90 160 -90 {lab=VSS}
N 140 120 160 120 {lab=RF_IN}
N 140 160 160 160 {lab=VG_AMP}
N 260 220 260 240 {lab=VSS}
N 360 140 420 140 {lab=G_AMP}
N 420 140 480 140 {lab=G_AMP}
N 520 170 520 190 {lab=VSS}
N 520 140 540 140 {lab=VSS}
N 520 50 520 80 {lab=AMP}
N 520 80 520 110 {lab=AMP}
N 520 -30 520 -10 {lab=VDD}
N 540 20 560 20 {lab=VSS}
N 520 80 600 80 {lab=AMP}
C {ipin.sym} -560 -320 0 0 {name=p1 lab=RF_IN}
C {ipin.sym} -560 -290 0 0 {name=p2 lab=BOOST}
C {ipin.sym} -560 -260 0 0 {name=p3 lab=VG_CG}
C {ipin.sym} -560 -230 0 0 {name=p4 lab=VG_AMP}
C {opin.sym} -440 -200 0 0 {name=p5 lab=D_CG}
C {opin.sym} -440 -170 0 0 {name=p6 lab=AMP}
C {iopin.sym} -440 -140 0 0 {name=p7 lab=VDD}
C {iopin.sym} -440 -110 0 0 {name=p8 lab=VSS}
C {gate_couple.sym} -140 -200 0 0 {name=XGCG CMF=2}
C {lab_pin.sym} -260 -220 0 0 {name=p9 lab=BOOST}
C {lab_pin.sym} -260 -180 0 0 {name=p10 lab=VG_CG}
C {lab_pin.sym} -140 -100 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=MCG
L=0.15
W=11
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
C {lab_pin.sym} 20 -200 0 0 {name=p12 lab=G_CG}
C {lab_pin.sym} 120 -260 0 0 {name=p13 lab=D_CG}
C {lab_pin.sym} 140 -200 0 1 {name=p14 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 -90 2 0 {name=RK
W=2.85
L=1.65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 60 -120 0 0 {name=p15 lab=RF_IN}
C {lab_pin.sym} 120 -40 0 0 {name=p16 lab=VSS}
C {lab_pin.sym} 160 -90 0 1 {name=p17 lab=VSS}
C {gate_couple.sym} 260 140 0 0 {name=XIN CMF=2}
C {lab_pin.sym} 140 120 0 0 {name=p18 lab=RF_IN}
C {lab_pin.sym} 140 160 0 0 {name=p19 lab=VG_AMP}
C {lab_pin.sym} 260 240 0 0 {name=p20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 140 0 0 {name=MAMP
L=0.15
W=60
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 140 0 0 {name=p21 lab=G_AMP}
C {lab_pin.sym} 520 190 0 0 {name=p22 lab=VSS}
C {lab_pin.sym} 540 140 0 1 {name=p23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 20 2 0 {name=RAMP
W=2.85
L=1.38
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=p24 lab=VDD}
C {lab_pin.sym} 560 20 0 1 {name=p25 lab=VSS}
C {lab_pin.sym} 600 80 0 1 {name=p26 lab=AMP}
