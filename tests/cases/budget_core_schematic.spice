* core: 60 and 40 ohm (two 80 ohm halves) in series, 300 ohm to ground, inside one divider cell
.subckt divider IN OUT VSS
XRA IN MID VSS unit_res r=60
XRC1 MID OUT VSS unit_res r=80
XRC2 MID OUT VSS unit_res r=80
XRB OUT VSS VSS unit_res r=300
.ends
.subckt core IN OUT VSS
xd IN OUT VSS divider
.ends
