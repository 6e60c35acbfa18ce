v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CS STAGE WITH CURRENT BLEEDING} -560 -420 0 0 0.5 0.5 {}
T {N = 3: M_CS carries three load currents, two go to the bleed branch} -560 -50 0 0 0.25 0.25 {}
T {M_CS / 11.7 at the M_CS L, 47 um: sets M_CS at 1.5 times the reference density} -330 60 0 0 0.25 0.25 {}
T {CMF=11: 20 pF, a near 0.93} -200 10 0 0 0.25 0.25 {}
T {550 um at 1.5 times the reference density: 4.4 mA at tt, a quarter less gate and drain capacitance at RF_IN and X} 270 60 0 0 0.25 0.25 {}
T {unit of MB, 36 um: holds X for the M_CS margin at ff_hot} 670 -140 0 0 0.25 0.25 {}
T {unit of RLN, 6.14 um} 690 -340 0 0 0.25 0.25 {}
T {unit of MB, 36 um} 970 -140 0 0 0.25 0.25 {}
T {unit of RLN, 6.14 um} 990 -340 0 0 0.25 0.25 {}
N -380 70 -380 40 {lab=IB_CS}
N -420 100 -460 100 {lab=IB_CS}
N -380 130 -380 160 {lab=VSS}
N -380 100 -340 100 {lab=VSS}
N -200 80 -240 80 {lab=RF_IN}
N -200 120 -240 120 {lab=IB_CS}
N -100 180 -100 210 {lab=VSS}
N 0 100 40 100 {lab=G_CS}
N 220 70 220 40 {lab=X}
N 180 100 140 100 {lab=G_CS}
N 220 130 220 160 {lab=VSS}
N 220 100 260 100 {lab=VSS}
N 620 -130 620 -160 {lab=BLD}
N 580 -100 540 -100 {lab=VCAS_N}
N 620 -70 620 -40 {lab=X}
N 620 -100 660 -100 {lab=VSS}
N 620 -330 620 -360 {lab=VDD}
N 620 -270 620 -240 {lab=BLD}
N 640 -300 680 -300 {lab=VSS}
N 920 -130 920 -160 {lab=BLD}
N 880 -100 840 -100 {lab=VCAS_N}
N 920 -70 920 -40 {lab=X}
N 920 -100 960 -100 {lab=VSS}
N 920 -330 920 -360 {lab=VDD}
N 920 -270 920 -240 {lab=BLD}
N 940 -300 980 -300 {lab=VSS}
C {ipin.sym} -560 -320 0 0 {name=p1 lab=RF_IN}
C {ipin.sym} -560 -290 0 0 {name=p2 lab=IB_CS}
C {ipin.sym} -560 -260 0 0 {name=p3 lab=VCAS_N}
C {opin.sym} -440 -230 0 0 {name=p4 lab=X}
C {iopin.sym} -440 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -440 -170 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 100 0 0 {name=MREP
L=0.22
W=47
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
C {lab_pin.sym} -380 40 0 0 {name=l7 lab=IB_CS}
C {lab_pin.sym} -460 100 0 0 {name=l8 lab=IB_CS}
C {lab_pin.sym} -380 160 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} -340 100 0 1 {name=l10 lab=VSS}
C {gate_couple.sym} -100 100 0 0 {name=XCC CMF=11}
C {lab_pin.sym} -240 80 0 0 {name=l11 lab=RF_IN}
C {lab_pin.sym} -240 120 0 0 {name=l12 lab=IB_CS}
C {lab_pin.sym} -100 210 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 40 100 0 1 {name=l14 lab=G_CS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MCS
L=0.22
W=550
nf=80
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 40 0 0 {name=l15 lab=X}
C {lab_pin.sym} 140 100 0 0 {name=l16 lab=G_CS}
C {lab_pin.sym} 220 160 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 260 100 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=MBLD1
L=0.25
W=36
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
C {lab_pin.sym} 620 -160 0 0 {name=l19 lab=BLD}
C {lab_pin.sym} 540 -100 0 0 {name=l20 lab=VCAS_N}
C {lab_pin.sym} 620 -40 0 0 {name=l21 lab=X}
C {lab_pin.sym} 660 -100 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 -300 2 0 {name=RBLD1
W=5.73
L=6.14
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 -360 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 620 -240 0 0 {name=l24 lab=BLD}
C {lab_pin.sym} 680 -300 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=MBLD2
L=0.25
W=36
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
C {lab_pin.sym} 920 -160 0 0 {name=l26 lab=BLD}
C {lab_pin.sym} 840 -100 0 0 {name=l27 lab=VCAS_N}
C {lab_pin.sym} 920 -40 0 0 {name=l28 lab=X}
C {lab_pin.sym} 960 -100 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 920 -300 2 0 {name=RBLD2
W=5.73
L=6.14
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 -360 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 920 -240 0 0 {name=l31 lab=BLD}
C {lab_pin.sym} 980 -300 0 1 {name=l32 lab=VSS}
