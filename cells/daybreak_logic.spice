.subckt daybreak_logic CLKG PD CMP_OUT TUNE_EN RAMP_INT RAMP_RST CMP_CLK MCODE0
+ MCODE1 MCODE2 MCODE3 MCODE4 SCODE0 SCODE1 SCODE2 SCODE3 SCODE4 LOCKED VDD VSS

* INPUT BRIDGES
* Digital nets carry a d_ prefix, since ngspice names are case-blind and would merge them with the pins.
Ain [%vd(CLKG VSS) %vd(PD VSS) %vd(CMP_OUT VSS)] [d_clk d_pd d_cmp] logic_in
.model logic_in adc_bridge in_low=0.4 in_high=0.7 rise_delay=0.1n fall_delay=0.1n

* CONTROLLER
* The deck defines the model daybreak_ctrl, because signoff expands $ROOT in decks and not in cells:
* .model daybreak_ctrl d_cosim simulation="$ROOT/build/cosim/daybreak_cosim.so" delay=0.3n
Actrl [d_clk d_pd d_cmp]
+ [d_tune_en d_ramp_int d_ramp_rst d_cmp_clk d_m4 d_m3 d_m2 d_m1 d_m0 d_s4 d_s3 d_s2 d_s1 d_s0 d_locked]
+ daybreak_ctrl

* OUTPUT BRIDGES
Aout [d_tune_en d_ramp_int d_ramp_rst d_cmp_clk d_m4 d_m3 d_m2 d_m1 d_m0 d_s4 d_s3 d_s2 d_s1 d_s0 d_locked]
+ [%vd(TUNE_EN VSS) %vd(RAMP_INT VSS) %vd(RAMP_RST VSS) %vd(CMP_CLK VSS)
+ %vd(MCODE4 VSS) %vd(MCODE3 VSS) %vd(MCODE2 VSS) %vd(MCODE1 VSS) %vd(MCODE0 VSS)
+ %vd(SCODE4 VSS) %vd(SCODE3 VSS) %vd(SCODE2 VSS) %vd(SCODE1 VSS) %vd(SCODE0 VSS)
+ %vd(LOCKED VSS)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.2n t_fall=0.2n
.ends
