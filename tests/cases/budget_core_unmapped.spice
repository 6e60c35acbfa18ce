* extracted core with a resistor X5 that no schematic device matches
.subckt core IN OUT VSS
X0 IN xd_mid VSS unit_res r=60
X1 OUT xd_mid VSS unit_res r=40
X2 OUT VSS VSS unit_res r=600
X3 VSS OUT VSS unit_res r=600
X5 IN VSS VSS unit_res r=1k
.ends
