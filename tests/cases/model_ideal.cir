balun_lna model with round numbers, behind a noiseless 50 ohm source
.param gcs=20m scg=1e-21 en=1.8
.model card balun_lna V_IN=0.3 G_M=20m C_IN=0 S_IN=0 G_CG=20m G3_CG=0 TAU_CG=0 S_CG={scg}
+ G_CS={gcs} G3_CS=0 TAU_CS=0 S_CS=0 R_P=500 R_N=500 C_P=0 C_N=0 S_P=0 S_N=0
+ I_P=1m I_N=1m I_DD=3m I_OFF=2u TRIM_G0=0.1 TRIM_G1=0.2 TRIM_REF=2
vdd vdd 0 1.8
ven en 0 {en}
vt1 trim1 0 1.8
vt0 trim0 0 0
nlna in out_p out_n en trim0 trim1 vdd 0 card
* A VCCS conductance stands in for the source resistor, so that it adds no noise.
vs src 0 dc 0.3 ac 1
gs src in src in 20m
.control
set num_threads=1
op
let idd = -i(vdd)
let out_p_dc = v(out_p)
print idd out_p_dc
ac lin 1 10e6 10e6
let gain = abs((v(out_p) - v(out_n)) / v(src))
print gain
noise v(out_p, out_n) vs lin 1 10e6 10e6
let density = onoise_spectrum
print density
.endc
.end
