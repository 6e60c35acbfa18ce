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
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM0 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM1 dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=IB_CS dir=out}
B 5 97.5 37.5 102.5 42.5 {name=IB_CG dir=out}
B 5 97.5 77.5 102.5 82.5 {name=IB_AMP dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=VCAS_P dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=VCAS_N dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {EN} -75 -46 0 0 0.2 0.2 {}
T {TRIM0} -75 -6 0 0 0.2 0.2 {}
T {TRIM1} -75 34 0 0 0.2 0.2 {}
T {IB_CS} 75 -86 0 1 0.2 0.2 {}
T {VCAS_P} 75 -46 0 1 0.2 0.2 {}
T {VCAS_N} 75 -6 0 1 0.2 0.2 {}
T {IB_CG} 75 34 0 1 0.2 0.2 {}
T {IB_AMP} 75 74 0 1 0.2 0.2 {}
T {VDD} 0 -116 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 104 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -60 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -140 0 1 0.2 0.2 {}
