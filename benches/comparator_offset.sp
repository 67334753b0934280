Comparator input offset in the core, by bisection over strobes of VC against VREF1
.param vc_level = 0.4

* SUPPLY, REFERENCES THROUGH 100 OHM
Vdd vdd 0 {vdd}
Vcmsrc vcm_src 0 0.6
Rcm vcm_src vcm 100
Vr1src vref1_src 0 0.4
Rr1 vref1_src vref1 100
Vr2src vref2_src 0 0.2112
Rr2 vref2_src vref2 100

* PBIAS FROM A PMOS UNIT AT 5 UA, AS THE BIAS CELL SETS IT
Ibias pbias 0 5u
XMPB pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vnb nbias 0 0

* LOGIC PINS THROUGH 50 OHM
* The master sits at code 9 with RAMP_INT and RAMP_RST low, so VC is held by its source on the bank
* as the stopped ramp holds it. One strobe per run, 48 ns after a reset, read 58 ns later.
Vtune tune_src 0 {vdd}
Rtune tune_src tune_en 50
Vint ramp_int 0 0
Vrst ramp_rst 0 0
Vclk clk_src 0 pulse(0 {vdd} 48n 1n 1n 60n 200n)
Rclk clk_src cmp_clk 50
Ccmpout cmp_out 0 30f
Vm0 mcode0 0 {vdd}
Vm1 mcode1 0 0
Vm2 mcode2 0 0
Vm3 mcode3 0 {vdd}
Vm4 mcode4 0 0
Vs0 scode0 0 0
Vo1 o1 0 0.6
Vvg vg1 0 0.6

* VC THROUGH 1 KOHM
* The master bank, not the source, takes the kickback within a strobe, as on the held ramp.
Vvcsrc vc_src 0 {vc_level}
Rvc vc_src vc 1k

Xcore vcm vref1 vref2 tune_en ramp_int ramp_rst cmp_clk cmp_out mcode0 mcode1 mcode2 mcode3 mcode4
+ scode0 scode0 scode0 scode0 scode0 o1 vg1 nbias pbias vc vdd 0 core

.option method=gear reltol=1e-4
.save v(cmp_out) v(vdd)
.control
set num_threads=1

* TRIP POINT
* VC steps from VREF1 - 5 mV to VREF1 + 5 mV in eleven halvings, the 4.9 uV grid of fourteen halvings of
* 80 mV. A high output says VC was taken above VREF1.
setplot const
set lo = 0.395
set hi = 0.405
let n = 0
while n < 11
  setplot const
  let mid = ($lo + $hi) / 2
  alterparam vc_level = $&mid
  reset
  tran 0.2n 106n
  let last = length(v(cmp_out)) - 1
  if v(cmp_out)[last] > v(vdd)[last] / 2
    set hi = $&mid
  else
    set lo = $&mid
  end
  setplot const
  let n = n + 1
end
let offset_mv = (($lo + $hi) / 2 - 0.4) * 1000

* A trip at the end of the range is no measurement
if abs(offset_mv) > 4.95
  echo comparator offset outside the search range
  let offset_mv = offset_outside_search_range
end
print offset_mv
.endc
.end
