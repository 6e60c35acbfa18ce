* known loop: T = 3 x 1k / (1k + 500) = 2 at every frequency, probed as the loop bench probes
e1 yint 0 boost 0 -3
ro yint amp 500
rl boost 0 1k
vinj amp boost dc 0 ac 0
iinj 0 boost dc 0 ac 0

.control
set num_threads=1
alter vinj acmag=1
ac dec 5 1e6 10e9
let tv_x = v(boost)
let tv_y = v(amp)
alter vinj acmag=0
alter iinj acmag=1
ac dec 5 1e6 10e9
let ti_x = 1 + i(vinj)
let ti_y = i(vinj)
let tv_x = ac1.tv_x
let tv_y = ac1.tv_y
set wr_singlescale
set wr_vecnames
wrdata loop.txt tv_x tv_y ti_x ti_y
.endc
.end
