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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RF_IN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=X dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=IB_CS dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VCAS_N dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {RF_IN} -75 -46 0 0 0.2 0.2 {}
T {IB_CS} -75 -6 0 0 0.2 0.2 {}
T {VCAS_N} -75 34 0 0 0.2 0.2 {}
T {X} 75 -6 0 1 0.2 0.2 {}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -100 0 1 0.2 0.2 {}
