v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt: VCAS_P fits at ss_cold} 60 110 0 0 0.25 0.25 {}
T {270 ohm: 0.3 V at 1.1 mA} 60 -110 0 0 0.25 0.25 {}
T {5.5 mS, X pole above 3 GHz} 360 110 0 0 0.25 0.25 {}
T {270 ohm: 0.3 V at 1.1 mA} 360 -110 0 0 0.25 0.25 {}
T {nrd, nrs at the kit default 0.14/W, as sized} -560 -60 0 0 0.25 0.25 {}
N -40 60 -20 60 {lab=VCAS_P}
N 20 90 20 110 {lab=D_CG}
N 20 60 40 60 {lab=VSS}
N 20 -30 20 0 {lab=OUT_P}
N 20 0 20 30 {lab=OUT_P}
N 20 -110 20 -90 {lab=VDD}
N 40 -60 60 -60 {lab=VSS}
N 20 0 80 0 {lab=OUT_P}
N 260 60 280 60 {lab=VCAS_N}
N 320 90 320 110 {lab=X}
N 320 60 340 60 {lab=VSS}
N 320 -30 320 0 {lab=OUT_N}
N 320 0 320 30 {lab=OUT_N}
N 320 -110 320 -90 {lab=VDD}
N 340 -60 360 -60 {lab=VSS}
N 320 0 380 0 {lab=OUT_N}
C {ipin.sym} -560 -320 0 0 {name=p1 lab=D_CG}
C {ipin.sym} -560 -290 0 0 {name=p2 lab=X}
C {ipin.sym} -560 -260 0 0 {name=p3 lab=VCAS_P}
C {ipin.sym} -560 -230 0 0 {name=p4 lab=VCAS_N}
C {opin.sym} -440 -200 0 0 {name=p5 lab=OUT_P}
C {opin.sym} -440 -170 0 0 {name=p6 lab=OUT_N}
C {iopin.sym} -440 -140 0 0 {name=p7 lab=VDD}
C {iopin.sym} -440 -110 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MA
L=0.15
W=30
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
C {lab_pin.sym} -40 60 0 0 {name=p9 lab=VCAS_P}
C {lab_pin.sym} 20 110 0 0 {name=p10 lab=D_CG}
C {lab_pin.sym} 40 60 0 1 {name=p11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 -60 2 0 {name=RLP
W=5.73
L=3.48
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 20 -110 0 0 {name=p12 lab=VDD}
C {lab_pin.sym} 60 -60 0 1 {name=p13 lab=VSS}
C {lab_pin.sym} 80 0 0 1 {name=p14 lab=OUT_P}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=MB
L=0.15
W=12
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
C {lab_pin.sym} 260 60 0 0 {name=p15 lab=VCAS_N}
C {lab_pin.sym} 320 110 0 0 {name=p16 lab=X}
C {lab_pin.sym} 340 60 0 1 {name=p17 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 -60 2 0 {name=RLN
W=5.73
L=3.48
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 -110 0 0 {name=p18 lab=VDD}
C {lab_pin.sym} 360 -60 0 1 {name=p19 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=p20 lab=OUT_N}
