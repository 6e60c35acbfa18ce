v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 90 -80 90 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=RF_IN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=D_CG dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=IB_CG dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=IB_AMP dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=VCAS_N dir=in}
B 5 97.5 17.5 102.5 22.5 {name=AMP dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BOOST dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {RF_IN} -75 -66 0 0 0.2 0.2 {}
T {BOOST} -75 -26 0 0 0.2 0.2 {}
T {IB_CG} -75 14 0 0 0.2 0.2 {}
T {IB_AMP} -75 54 0 0 0.2 0.2 {}
T {VCAS_N} -75 84 0 0 0.2 0.2 {}
T {D_CG} 75 -26 0 1 0.2 0.2 {}
T {AMP} 75 14 0 1 0.2 0.2 {}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -120 0 1 0.2 0.2 {}
