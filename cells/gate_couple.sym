v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname CMF=@CMF"
template="name=x1 CMF=11"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=G dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=BIAS dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {IN} -75 -26 0 0 0.2 0.2 {}
T {BIAS} -75 14 0 0 0.2 0.2 {}
T {G} 75 -6 0 1 0.2 0.2 {}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -80 0 1 0.2 0.2 {}
T {CMF=@CMF} -80 64 0 0 0.2 0.2 {}
