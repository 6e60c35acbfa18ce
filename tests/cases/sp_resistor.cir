plain 50 ohm resistor in place of the lna, outputs on their own loads
r1 rf_in 0 50
r2 out_p 0 100
r3 out_n 0 100
i1 0 rf_in dc 0 ac 1
i2 0 out_p dc 0 ac 0
i3 0 out_n dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 10g
wrdata sp1.txt v(rf_in) v(out_p) v(out_n)
alter i1 acmag=0
alter i2 acmag=1
ac dec 20 1meg 10g
wrdata sp2.txt v(rf_in) v(out_p) v(out_n)
alter i2 acmag=0
alter i3 acmag=1
ac dec 20 1meg 10g
wrdata sp3.txt v(rf_in) v(out_p) v(out_n)
.endc
.end
