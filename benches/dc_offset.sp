daybreak untrimmed DC offset, code held, tuner off, half-bridge at balance
.include $ROOT/cells/leapfrog.spice
.include $ROOT/cells/daybreak_analog.spice

Vdd vdd 0 {vdd}

* REFERENCES, EACH THROUGH 100 OHM
Vcmsrc vcm_src 0 0.6
Rcm vcm_src vcm 100
Vr1src vref1_src 0 0.4
Rr1 vref1_src vref1 100
Vr2src vref2_src 0 0.2112
Rr2 vref2_src vref2 100

* HALF-BRIDGE FROM TWICE VCM, TWO 1 K ARMS, AT BALANCE
Vexc exc 0 1.2
Rtop exc vin 1k
Rbottom vin vsig 1k
Vsig vsig 0 0

* ADC LOAD
Cadc vout 0 2p
Radc vout adc 1k
Csample adc 0 5p

* CODE 12 HELD ON MASTER AND SLAVES
* Code 12 is the lock at tt. Another corner locks elsewhere, so this deck is meant for tt only.
Vsc0 scode0 0 0
Vsc1 scode1 0 0
Vsc2 scode2 0 {vdd}
Vsc3 scode3 0 {vdd}
Vsc4 scode4 0 0
Vmc0 mcode0 0 0
Vmc1 mcode1 0 0
Vmc2 mcode2 0 {vdd}
Vmc3 mcode3 0 {vdd}
Vmc4 mcode4 0 0

* LOGIC PINS HELD, TUNER OFF
Vtune tune_en 0 0
Vint ramp_int 0 0
Vrst ramp_rst 0 {vdd}
Vcmpclk cmp_clk 0 0
Vclk clk 0 0
Vpd pd 0 0
Rcmpout cmp_out 0 1meg

* MACRO
Xdut vin vout vcm vref1 vref2 clk pd clkg tune_en ramp_int ramp_rst cmp_clk cmp_out
+ mcode0 mcode1 mcode2 mcode3 mcode4 scode0 scode1 scode2 scode3 scode4 vdd 0 daybreak_analog

.control
op
* The input-referred figure divides by the DC gain of 10 (20 dB).
let vout_offset_mv = (v(vout) - v(vcm)) * 1000
let input_offset_mv = vout_offset_mv / 10
print vout_offset_mv input_offset_mv
.endc
.end
