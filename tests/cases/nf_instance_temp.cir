source and series resistor given temp=16.85 as instance parameter
vin in 0 dc 0 ac 1
rs in a 50 temp=16.85
r2 a out 50 temp=16.85
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 10 10meg 2g
setplot noise1
wrdata nf_instance_temp.txt onoise_spectrum inoise_spectrum
.endc
.end
