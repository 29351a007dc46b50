synthetic lines of known answer for the walk deck's measures
* Three hits, E2 160 cycles apart. Each crossing lies x_k clock periods after its E2, and each
* code is read as valid falls.
.param vdd=1.2 vddd=1.2 tclk=6.25n t0=2n
.param n1=160 n2=320 n3=480
.param e2_1={t0+n1*tclk} e2_2={t0+n2*tclk} e2_3={t0+n3*tclk}
.param tint1=8.652n tint2=8.652n tint3=8.652n
.param x1=102.0 x2=102.1 x3=101.95
.param code1=104 code2=105 code3=103
.param w1=0.3n w2=1n w3=3n
.param run_delay=0.2n

vclk clk 0 pulse(0 {vddd} {t0-50p} 100p 100p {tclk/2-100p} {tclk})
vhit hit 0 pwl(0 0
+ {e2_1-tint1-50p} 0 {e2_1-tint1+50p} {vddd} {e2_1-tint1+w1-50p} {vddd} {e2_1-tint1+w1+50p} 0
+ {e2_2-tint2-50p} 0 {e2_2-tint2+50p} {vddd} {e2_2-tint2+w2-50p} {vddd} {e2_2-tint2+w2+50p} 0
+ {e2_3-tint3-50p} 0 {e2_3-tint3+50p} {vddd} {e2_3-tint3+w3-50p} {vddd} {e2_3-tint3+w3+50p} 0)
vrun run 0 pwl(0 0
+ {e2_1+run_delay} 0 {e2_1+run_delay+0.1n} {vddd} {e2_1+850n} {vddd} {e2_1+850.1n} 0
+ {e2_2+run_delay} 0 {e2_2+run_delay+0.1n} {vddd} {e2_2+850n} {vddd} {e2_2+850.1n} 0
+ {e2_3+run_delay} 0 {e2_3+run_delay+0.1n} {vddd} {e2_3+850n} {vddd} {e2_3+850.1n} 0)
vcmp cmp 0 pwl(0 {vdd}
+ {e2_1+x1*tclk-50p} {vdd} {e2_1+x1*tclk+50p} 0 {e2_1+880n} 0 {e2_1+880.1n} {vdd}
+ {e2_2+x2*tclk-50p} {vdd} {e2_2+x2*tclk+50p} 0 {e2_2+880n} 0 {e2_2+880.1n} {vdd}
+ {e2_3+x3*tclk-50p} {vdd} {e2_3+x3*tclk+50p} 0 {e2_3+880n} 0 {e2_3+880.1n} {vdd})
vvalid valid 0 pwl(0 0
+ {e2_1+860n} 0 {e2_1+860.1n} {vddd} {e2_1+866n} {vddd} {e2_1+866.1n} 0
+ {e2_2+860n} 0 {e2_2+860.1n} {vddd} {e2_2+866n} {vddd} {e2_2+866.1n} 0
+ {e2_3+860n} 0 {e2_3+860.1n} {vddd} {e2_3+866n} {vddd} {e2_3+866.1n} 0)
vcode code 0 pwl(0 0
+ {e2_1+855n} 0 {e2_1+855.1n} {code1} {e2_1+870n} {code1} {e2_1+870.1n} 0
+ {e2_2+855n} 0 {e2_2+855.1n} {code2} {e2_2+870n} {code2} {e2_2+870.1n} 0
+ {e2_3+855n} 0 {e2_3+855.1n} {code3} {e2_3+870n} {code3} {e2_3+870.1n} 0)
rload clk 0 1meg

.tran 0.1n {e2_3+1u}
.include WALK_MEASURES
.end
