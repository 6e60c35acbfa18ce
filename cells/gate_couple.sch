v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CMF units of 30x30 um, 1.8 pF each} 120 -100 0 0 0.25 0.25 {}
T {about 56 kohm, corner below 1 MHz} 40 30 0 0 0.25 0.25 {}
N -160 -120 0 -120 {lab=IN}
N 0 -60 0 -30 {lab=G}
N 0 -30 160 -30 {lab=G}
N 0 30 0 60 {lab=BIAS}
N -160 60 0 60 {lab=BIAS}
N 20 0 80 0 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -90 0 0 {name=C model=cap_mim_m3_1 W=30 L=30 MF=CMF spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 0 2 0 {name=R
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {ipin.sym} -160 -120 0 0 {name=p1 lab=IN}
C {opin.sym} 160 -30 0 0 {name=p2 lab=G}
C {ipin.sym} -160 60 0 0 {name=p3 lab=BIAS}
C {iopin.sym} 80 0 0 0 {name=p4 lab=VSS}
