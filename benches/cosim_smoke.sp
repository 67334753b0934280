daybreak logic co-simulation smoke test
.option method=gear reltol=1e-4

Xlogic clkg pd cmp tune_en ramp_int ramp_rst cmp_clk m0 m1 m2 m3 m4 s0 s1 s2 s3 s4 locked
+ vdd 0 daybreak_logic

* CONTROLLER LIBRARY
.model daybreak_ctrl d_cosim simulation="$ROOT/build/cosim/daybreak_cosim.so" delay=0.3n

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 5n 1n 1n 18.23n 38.46n)
Rclk clk clkg 50
Cclk clkg 0 0.1p

* POWER-DOWN
Rpd pdsrc pd 100
Vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* COMPARATOR STAND-IN
* Holds cmp high while the master code is above 12, so the tuner locks at 12.
Bcode code 0 v = (v(m4) > {vdd/2})*16 + (v(m3) > {vdd/2})*8 + (v(m2) > {vdd/2})*4
+ + (v(m1) > {vdd/2})*2 + (v(m0) > {vdd/2})
Bcmp cmpsrc 0 v = v(code) > 12.5 ? {vdd} : 0
Rcmp cmpsrc cmp 1k
Ccmp cmp 0 5f

* LOADS
Cl1 tune_en 0 5f
Cl2 ramp_int 0 5f
Cl3 ramp_rst 0 5f
Cl4 cmp_clk 0 5f
Cl5 locked 0 5f

* CODE READOUT
Bscode scode 0 v = (v(s4) > {vdd/2})*16 + (v(s3) > {vdd/2})*8 + (v(s2) > {vdd/2})*4
+ + (v(s1) > {vdd/2})*2 + (v(s0) > {vdd/2})

.tran 1n 14u
.save v(locked) v(scode) v(pd)

.control
run
meas tran code find v(scode) at=13.9u
meas tran t_release when v(pd)=0.5 fall=1
meas tran t_lock when v(locked)=0.5 rise=1
let locked_us = (t_lock - t_release) * 1e6
print code locked_us
.endc
.end
