tuner reference current, ramp and reset at code 31
.include $ROOT/cells/tuner.spice
.param clk = 38.4615n
.param t0 = 2u

* The residual is read to 0.01 mV, far below what the default tolerance resolves at 0.6 V.
.option reltol=1e-5

* SUPPLY, BIAS AND REFERENCES THROUGH 100 OHM
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias nbias pbias pd vdd 0 bias
Vcmsrc vcm_src 0 0.6
Rcm vcm_src vcm 100
Vr1src vref1_src 0 0.4
Rr1 vref1_src vref1 100
Vr2src vref2_src 0 0.2112
Rr2 vref2_src vref2 100

* LOGIC PINS, 1 NS EDGES
* window 0 to 4 clocks, strobe 5, reset 6, then a second window from 8
Vint ramp_int 0 pwl(0 0 {t0} 0 {t0+1n} {vdd} {t0+4*clk} {vdd} {t0+4*clk+1n} 0
+ {t0+8*clk} 0 {t0+8*clk+1n} {vdd} {t0+12*clk} {vdd} {t0+12*clk+1n} 0)
Vrst ramp_rst 0 pwl(0 {vdd} {t0-clk} {vdd} {t0-clk+1n} 0 {t0+6*clk} 0 {t0+6*clk+1n} {vdd}
+ {t0+7*clk} {vdd} {t0+7*clk+1n} 0)
Vcc cmp_clk 0 pwl(0 0 {t0+5*clk} 0 {t0+5*clk+1n} {vdd} {t0+6*clk} {vdd} {t0+6*clk+1n} 0)
Ven tune_en 0 {vdd}
Vc0 c0 0 {vdd}
Vc1 c1 0 {vdd}
Vc2 c2 0 {vdd}
Vc3 c3 0 {vdd}
Vc4 c4 0 {vdd}

* TUNER, MASTER BANK AND COMPARATOR ON VC
Xtune vc vref2 vcm ramp_int ramp_rst tune_en pbias vdd 0 tuner
Xmaster vc c0 c1 c2 c3 c4 vdd 0 master_bank
Xcmp vc vref1 cmp_clk tune_en ramp_int cmp_out nbias pbias vdd 0 comparator
Ccmpout cmp_out 0 30f

.control
save v(vc) v(vcm) v(vref2) v(xtune.src)
tran 1n 3.2u uic
let clk = 38.4615n
let t0 = 2u
meas tran vsrc avg v(xtune.src) from=1.5u to=1.9u
meas tran vref avg v(vref2) from=1.5u to=1.9u
let ref_error_pct = (vsrc / vref - 1) * 100
print ref_error_pct
let tw = t0 + 4 * clk + 20n
meas tran vcw find v(vc) at=$&tw
meas tran vcmw find v(vcm) at=$&tw
let ramp_drop_mv = (vcmw - vcw) * 1000
print ramp_drop_mv
let tr = t0 + 7 * clk - 1n
meas tran vcr find v(vc) at=$&tr
meas tran vcmr find v(vcm) at=$&tr
let reset_residual_mv = abs(vcr - vcmr) * 1000
print reset_residual_mv
let ti = t0 + 8 * clk - 2n
meas tran vci find v(vc) at=$&ti
meas tran vcmi find v(vcm) at=$&ti
let release_step_mv = (vci - vcmi) * 1000
print release_step_mv
.endc
.end
