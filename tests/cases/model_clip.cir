balun_lna model driven straight at RF_IN, with its branch limits in reach
.param g2cg=0 g3cs=0 amp=10m
.model card balun_lna V_IN=0.3 G_M=20m C_IN=0 G_CG=20m G2_CG={g2cg} G3_CG=0 TAU_CG=0 G_CS=20m G2_CS=0
+ G3_CS={g3cs} TAU_CS=0 R_P=500 R_N=500 C_P=0 C_N=0 I_P=1m I_N=1m V_KNEE_P=0.8 V_KNEE_N=0.8 I_DD=3m
+ TRIM_G0=0 TRIM_G1=0 TRIM_REF=2
vdd vdd 0 1.8
ven en 0 1.8
vt1 trim1 0 1.8
vt0 trim0 0 0
vin in 0 dc 0.3 sin(0.3 {amp} 10e6)
nlna in out_p out_n en trim0 trim1 vdd 0 card
.control
set num_threads=1
dc vin 0.1 0.5 0.2
let p_low = v(out_p)[0]
let p_high = v(out_p)[2]
let n_low = v(out_n)[0]
let n_high = v(out_n)[2]
print p_low p_high n_low n_high
tran 0.1n 200n 99n 0.1n
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(out_p) v(out_n)
.endc
.end
