v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1/15 of MCS: 0.22 mA sets 3.3 mA} -560 180 0 0 0.25 0.25 {}
T {CMF=11, biased from replica gate} -240 -10 0 0 0.25 0.25 {}
T {52 mS at 3.3 mA, L=0.25 for flicker} 160 150 0 0 0.25 0.25 {}
T {units of MB, N - 1 = 2} 340 40 0 0 0.25 0.25 {}
T {two load units: 135 ohm} 340 -240 0 0 0.25 0.25 {}
T {nrd, nrs at the kit default 0.14/W, as sized} -560 -120 0 0 0.25 0.25 {}
N -440 40 -440 70 {lab=IB_CS}
N -500 40 -440 40 {lab=IB_CS}
N -500 40 -500 100 {lab=IB_CS}
N -500 100 -480 100 {lab=IB_CS}
N -440 20 -440 40 {lab=IB_CS}
N -440 130 -440 150 {lab=VSS}
N -440 100 -420 100 {lab=VSS}
N -260 80 -240 80 {lab=RF_IN}
N -260 120 -240 120 {lab=IB_CS}
N -140 180 -140 200 {lab=VSS}
N -40 100 20 100 {lab=G_CS}
N 20 100 80 100 {lab=G_CS}
N 120 130 120 150 {lab=VSS}
N 120 100 140 100 {lab=VSS}
N 120 20 120 70 {lab=X}
N 60 20 120 20 {lab=X}
N 320 10 320 20 {lab=X}
N 120 20 320 20 {lab=X}
N 260 -20 280 -20 {lab=VCAS_N}
N 320 -20 340 -20 {lab=VSS}
N 320 -110 320 -80 {lab=BLD}
N 320 -80 320 -50 {lab=BLD}
N 320 -190 320 -170 {lab=VDD}
N 340 -140 360 -140 {lab=VSS}
N 320 -80 360 -80 {lab=BLD}
N 620 10 620 20 {lab=X}
N 320 20 620 20 {lab=X}
N 560 -20 580 -20 {lab=VCAS_N}
N 620 -20 640 -20 {lab=VSS}
N 620 -110 620 -80 {lab=BLD}
N 620 -80 620 -50 {lab=BLD}
N 620 -190 620 -170 {lab=VDD}
N 640 -140 660 -140 {lab=VSS}
N 620 -80 660 -80 {lab=BLD}
C {ipin.sym} -560 -320 0 0 {name=p1 lab=RF_IN}
C {ipin.sym} -560 -290 0 0 {name=p2 lab=IB_CS}
C {ipin.sym} -560 -260 0 0 {name=p3 lab=VCAS_N}
C {opin.sym} -440 -230 0 0 {name=p4 lab=X}
C {iopin.sym} -440 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -440 -170 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -460 100 0 0 {name=MREP
L=0.25
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} -440 20 0 0 {name=p7 lab=IB_CS}
C {lab_pin.sym} -440 150 0 0 {name=p8 lab=VSS}
C {lab_pin.sym} -420 100 0 1 {name=p9 lab=VSS}
C {gate_couple.sym} -140 100 0 0 {name=XCC CMF=11}
C {lab_pin.sym} -260 80 0 0 {name=p10 lab=RF_IN}
C {lab_pin.sym} -260 120 0 0 {name=p11 lab=IB_CS}
C {lab_pin.sym} -140 200 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=MCS
L=0.25
W=600
nf=60
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 100 0 0 {name=p13 lab=G_CS}
C {lab_pin.sym} 120 150 0 0 {name=p14 lab=VSS}
C {lab_pin.sym} 140 100 0 1 {name=p15 lab=VSS}
C {lab_pin.sym} 60 20 0 0 {name=p16 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -20 0 0 {name=MBLD1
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
C {lab_pin.sym} 260 -20 0 0 {name=p17 lab=VCAS_N}
C {lab_pin.sym} 340 -20 0 1 {name=p18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 -140 2 0 {name=RBLD1
W=5.73
L=3.48
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 -190 0 0 {name=p19 lab=VDD}
C {lab_pin.sym} 360 -140 0 1 {name=p20 lab=VSS}
C {lab_pin.sym} 360 -80 0 1 {name=p21 lab=BLD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -20 0 0 {name=MBLD2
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
C {lab_pin.sym} 560 -20 0 0 {name=p22 lab=VCAS_N}
C {lab_pin.sym} 640 -20 0 1 {name=p23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 -140 2 0 {name=RBLD2
W=5.73
L=3.48
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 -190 0 0 {name=p24 lab=VDD}
C {lab_pin.sym} 660 -140 0 1 {name=p25 lab=VSS}
C {lab_pin.sym} 660 -80 0 1 {name=p26 lab=BLD}
