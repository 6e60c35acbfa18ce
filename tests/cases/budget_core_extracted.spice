* core as a layout extraction names it: flat, R_C merged, R_B in two 600 ohm fingers, one dummy
.subckt core IN OUT VSS
X0 IN xd_mid VSS unit_res r=60
X1 OUT xd_mid VSS unit_res r=40
X2 OUT VSS VSS unit_res r=600
X3 VSS OUT VSS unit_res r=600
X4 VSS VSS VSS unit_res r=300
C0 OUT VSS 1f
.ends
