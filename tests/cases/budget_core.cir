budget: the same core as schematic or as extracted fingers, behind a 50 ohm source
.include budget_devices.spice
.include core.spice
vs src 0 dc 0 ac 1
rs src in 50
xcore in out 0 core
.control
set num_threads=1
noise v(out) vs lin 1 100e6 100e6 1
print all > budget_core.txt
.endc
.end
