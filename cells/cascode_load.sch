v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CASCODES AND MATCHED LOADS} -560 -420 0 0 0.5 0.5 {}
T {wide: low 1/gm at D_CG for the CG path phase} 70 60 0 0 0.25 0.25 {}
T {7.78 um, 1.27 x RLN: balances the lower G_M and lowers the OUT_P load noise; OUT_P has the headroom} 90 -140 0 0 0.25 0.25 {}
T {L=0.25, 36 um: X high enough for the M_CS margin at ff_hot} 470 60 0 0 0.25 0.25 {}
T {6.14 um: the largest drop that keeps MB 0.1 V in saturation at ss_hot_lowres} 490 -140 0 0 0.25 0.25 {}
T {8.95 x 8.95 um, about 0.17 pF: delays OUT_N to the CG path at the band top, with RLP above RLN} 850 -140 0 0 0.25 0.25 {}
N 20 70 20 40 {lab=OUT_P}
N -20 100 -60 100 {lab=VCAS_P}
N 20 130 20 160 {lab=D_CG}
N 20 100 60 100 {lab=VSS}
N 20 -130 20 -160 {lab=VDD}
N 20 -70 20 -40 {lab=OUT_P}
N 40 -100 80 -100 {lab=VSS}
N 420 70 420 40 {lab=OUT_N}
N 380 100 340 100 {lab=VCAS_N}
N 420 130 420 160 {lab=X}
N 420 100 460 100 {lab=VSS}
N 420 -130 420 -160 {lab=VDD}
N 420 -70 420 -40 {lab=OUT_N}
N 440 -100 480 -100 {lab=VSS}
N 800 -130 800 -160 {lab=OUT_N}
N 800 -70 800 -40 {lab=VSS}
C {ipin.sym} -560 -320 0 0 {name=p1 lab=D_CG}
C {ipin.sym} -560 -290 0 0 {name=p2 lab=X}
C {ipin.sym} -560 -260 0 0 {name=p3 lab=VCAS_P}
C {ipin.sym} -560 -230 0 0 {name=p4 lab=VCAS_N}
C {opin.sym} -440 -200 0 0 {name=p5 lab=OUT_P}
C {opin.sym} -440 -170 0 0 {name=p6 lab=OUT_N}
C {iopin.sym} -440 -140 0 0 {name=p7 lab=VDD}
C {iopin.sym} -440 -110 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MA
L=0.15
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
C {lab_pin.sym} 20 40 0 0 {name=l9 lab=OUT_P}
C {lab_pin.sym} -60 100 0 0 {name=l10 lab=VCAS_P}
C {lab_pin.sym} 20 160 0 0 {name=l11 lab=D_CG}
C {lab_pin.sym} 60 100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 -100 2 0 {name=RLP
W=5.73
L=7.78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 20 -160 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 20 -40 0 0 {name=l14 lab=OUT_P}
C {lab_pin.sym} 80 -100 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MB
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
C {lab_pin.sym} 420 40 0 0 {name=l16 lab=OUT_N}
C {lab_pin.sym} 340 100 0 0 {name=l17 lab=VCAS_N}
C {lab_pin.sym} 420 160 0 0 {name=l18 lab=X}
C {lab_pin.sym} 460 100 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -100 2 0 {name=RLN
W=5.73
L=6.14
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 -160 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 420 -40 0 0 {name=l21 lab=OUT_N}
C {lab_pin.sym} 480 -100 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=CEQ model=cap_mim_m3_1 W=8.95 L=8.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -160 0 0 {name=l23 lab=OUT_N}
C {lab_pin.sym} 800 -40 0 0 {name=l24 lab=VSS}
