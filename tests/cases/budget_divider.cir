budget: resistor divider behind a 50 ohm source, F = 1 + ra/rs + (rs + ra)^2/(rs rb)
vs src 0 dc 0 ac 1
rs src mid 50
ra mid out 100
rb out 0 300
.control
set num_threads=1
noise v(out) vs lin 1 100e6 100e6 1
print all > budget_divider.txt
.endc
.end
