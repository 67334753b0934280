daybreak lock from power-up, whole macro with its logic
.include $ROOT/cells/leapfrog.spice
.include $ROOT/cells/daybreak_analog.spice
.include $ROOT/cells/daybreak_logic.spice
.include $ROOT/cells/daybreak.spice
.model daybreak_ctrl d_cosim simulation="$ROOT/build/cosim/daybreak_cosim.so" delay=0.3n
* KLU runs the lock of the extracted core about a fifth faster, with the same codes and times. Decks that start
* from an operating point keep the default solver, because under KLU it settles the floating bank plates elsewhere.
.option reltol=1e-3 klu
.csparam half = {vdd/2}

* SUPPLY, RAMPED WITH PD HIGH
Vdd vdd_src 0 pwl(0 0 0.5u {vdd})
Rvdd vdd_src vdd 0.1

* REFERENCES, EACH THROUGH 100 OHM
Vcmsrc vcm_src 0 0.6
Rcm vcm_src vcm 100
Vr1src vref1_src 0 0.4
Rr1 vref1_src vref1 100
Vr2src vref2_src 0 0.2112
Rr2 vref2_src vref2 100

* HALF-BRIDGE FROM TWICE VCM, TWO 1 K ARMS
Vexc exc 0 1.2
Rtop exc vin 1k
Rbottom vin vsig 1k
Vsig vsig 0 0

* ADC LOAD
Cadc vout 0 2p
Radc vout adc 1k
Csample adc 0 5p

* CLOCK THROUGH 50 OHM, 1 NS EDGES
Vclksrc clk_src 0 pulse(0 {vdd} 0 1n 1n 18.2308n 38.4615n)
Rclk clk_src clk 50

* POWER-DOWN, RELEASED AT 1 US
* Vpdstep lets a control script move PD while a run is paused. Its step has no edge of its own, so 10 pF of
* pin and trace behind the 50 ohm give every PD edge a 0.5 ns time constant.
Vpdsrc pd_base 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vpdstep pd_src pd_base dc 0
Rpd pd_src pd 50
Cpd pd 0 10p

* MACRO
Xmacro vin vout vcm vref1 vref2 clk pd locked code0 code1 code2 code3 code4 vdd 0 daybreak

.control
save v(locked) v(code0) v(code1) v(code2) v(code3) v(code4)
stop when v(locked) > $&half
tran 5n 15.5u uic
meas tran locked_s when v(locked) = $&half rise=1
let lock_us = (locked_s - 1u) * 1e6
let last = length(time) - 1
let code = 0
let weight = 1
foreach bit 0 1 2 3 4
  if v(code$bit)[last] > half
    let code = code + weight
  end
  let weight = weight * 2
end
print lock_us
print code
.endc
.end
