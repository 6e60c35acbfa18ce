* res_noise: thermal noise of res_high_po in .noise against an ideal resistor
xpoly a 0 0 sky130_fd_pr__res_high_po w=1 l=30
rideal b 0 10k
ia 0 a dc 1u ac 1
ib 0 b dc 0 ac 1

.control
set num_threads=1
op
let rpoly = v(a)/1u
noise v(a) ia lin 1 10e6 10e6
let npoly = onoise_spectrum
noise v(b) ib lin 1 10e6 10e6
let nideal = onoise_spectrum
let res_noise_ratio = (noise1.npoly/nideal)^2 * 10e3 / op1.rpoly
print op1.rpoly res_noise_ratio
.endc
.end
