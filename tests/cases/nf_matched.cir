source and series resistor both held at 290 K, circuit at 125 C
.temp 125
vin in 0 dc 0 ac 1
* dtemp offsets from the circuit temperature: 290 K - 398.15 K
rs in a 50 dtemp=-108.15
r2 a out 50 dtemp=-108.15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 10 10meg 2g
setplot noise1
wrdata nf_matched.txt onoise_spectrum inoise_spectrum
.endc
.end
