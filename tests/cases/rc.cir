rc low-pass for the wrdata reader
vin in 0 dc 0 ac 1 sin(0 1 1meg)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1k 100meg
wrdata rc_ac.txt v(in) v(out)
tran 10n 3u
wrdata rc_tran.txt v(in) v(out) i(vin)
noise v(out) vin dec 10 1k 100meg
setplot noise1
wrdata rc_noise.txt onoise_spectrum inoise_spectrum
dc vin -1 1 0.5
wrdata rc_dc.txt v(out)
.endc
.end
