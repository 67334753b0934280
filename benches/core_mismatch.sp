core with one mismatch draw: comparator offset, master against slave bank, ramp current
.param vref1_level = 0.4
.param vc_shunt = 100

* SUPPLY, BIAS AND REFERENCES THROUGH 100 OHM
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias nbias pbias pd vdd 0 bias
Vcmsrc vcm_src 0 0.6
Rcm vcm_src vcm 100
Vr1src vref1_src 0 {vref1_level}
Rr1 vref1_src vref1 100
Vr2src vref2_src 0 0.2112
Rr2 vref2_src vref2 100

* LOGIC PINS THROUGH 50 OHM
* The netlist holds the comparator's test, master at code 9 and RAMP_INT low so that VC holds, because
* each reset of the search restores it. The capacitance runs first, by alter, with RAMP_INT high so that
* M1's drain and the steering switch load VC as in a ramp. RAMP_RST stays low throughout.
Vtune tune_src 0 {vdd}
Rtune tune_src tune_en 50
Vint int_src 0 0
Rint int_src ramp_int 50
Vrst rst_src 0 0
Rrst rst_src ramp_rst 50
Vclk clk_src 0 pulse(0 {vdd} 39n 1n 1n 30n 200n)
Rclk clk_src cmp_clk 50
Ccmpout cmp_out 0 30f
Vm0 mcode0 0 {vdd}
Vm1 mcode1 0 0
Vm2 mcode2 0 0
Vm3 mcode3 0 {vdd}
Vm4 mcode4 0 0
Vs0 scode0 0 0
Vs1 scode1 0 0
Vs2 scode2 0 0
Vs3 scode3 0 0
Vs4 scode4 0 0

* SLAVE: COMMON PLATE DRIVEN, VIRTUAL GROUND HELD AT VCM
* Each bank is driven with the other's plates held, as in use. Driving VC and O1 at once dropped the
* couplings between the master's switched plates and O1 out of the master's figure.
Vo1 o1 0 dc 0.6 ac 1
Vvg vg1 0 0.6

* VC TEST PORT
* The bench's own switch opens 37 ns before the deciding clock edge, so VC floats on the master bank
* as the held ramp does. On the extracted core the switch read open in AC once the operating point had gone
* through gmin stepping (its floating plates), so a resistor beside it carries the AC measurement and
* is lifted before the comparator search.
Vvc vc_src 0 dc 0.4 ac 1
Rvc vc_src vc_sw 100
Svc vc_sw vc hold 0 sw
Rvcac vc_sw vc {vc_shunt}
Vhold hold 0 pwl(0 1 1n 1 2n 0)
.model sw sw vt=0.5 vh=0.1 ron=100 roff=1e13

Xcore vcm vref1 vref2 tune_en ramp_int ramp_rst cmp_clk cmp_out mcode0 mcode1 mcode2 mcode3 mcode4
+ scode0 scode1 scode2 scode3 scode4 o1 vg1 nbias pbias vc vdd 0 core

* Every operating point of this deck needs gmin stepping, so noopiter skips the plain Newton attempt that fails
* first. The figures agree with those of the plain start to nine digits.
.option method=gear reltol=1e-4 noopiter
.save v(cmp_out) v(vdd) v(vref2) v(xcore.xtune.src) i(vvc) i(vvg)
.control
op
let supply = v(vdd)
set supply = $&supply

* RAMP CURRENT AGAINST VREF2/RN
* Rn carries the ramp current, so V(SRC)/VREF2 is the current against VREF2 over the sample's own Rn.
alter vint dc = $supply
alter vvc dc = 0.5
op
let ramp_error_pct = (v(xcore.xtune.src) / v(vref2) - 1) * 100
let ramp_ua = i(vvc) * 1e6
print ramp_error_pct ramp_ua
destroy all

* SLAVE AT CODE 16 ALONE
* The model's nominal deck for its filter-error factor sets slave_16_only and needs nothing more.
if $?slave_16_only
  alter vm0 dc = 0
  alter vm3 dc = 0
  alter vm4 dc = $supply
  alter vs4 dc = $supply
  alter @vo1[acmag] = 1
  alter @vvc[acmag] = 0
  ac lin 1 100k 100k
  let cs_ff = imag(i(vvg)) / (2 * pi * 100k) * 1e15
  echo "cs_ff_16 = $&cs_ff"
  quit
end

* MASTER AGAINST SLAVE
* The first six codes set the bank figures. Codes 1, 2, 4 and 8 complete the bits, so that the model
* can take both banks bit by bit.
let codes = vector(10)
let codes[0] = 0
let codes[1] = 9
let codes[2] = 15
let codes[3] = 16
let codes[4] = 24
let codes[5] = 31
let codes[6] = 1
let codes[7] = 2
let codes[8] = 4
let codes[9] = 8
let cm = vector(10)
let cs = vector(10)
let k = 0
while k < 10
  let code = codes[k]
  let b = 0
  while b < 5
    let level = floor(code / 2^b) - 2 * floor(code / 2^(b + 1))
    let volts = level * $supply
    alter vm$&b dc = $&volts
    alter vs$&b dc = $&volts
    let b = b + 1
  end
  alter @vo1[acmag] = 0
  alter @vvc[acmag] = 1
  ac lin 1 100k 100k
  let zvc = -1 / i(vvc)
  let cm[k] = -1 / (2 * pi * 100k * imag(zvc))
  alter @vo1[acmag] = 1
  alter @vvc[acmag] = 0
  ac lin 1 100k 100k
  let cs[k] = imag(i(vvg)) / (2 * pi * 100k)
  let cm_ff = cm[k] * 1e15
  let cs_ff = cs[k] * 1e15
  echo "cm_ff_$&code = $&cm_ff"
  echo "cs_ff_$&code = $&cs_ff"
  let k = k + 1
end
let diff = cs[0,5] - cm[0,5]
let offset = mean(diff)
let ratio = cm[0,5] / cs[0,5]
let bank = (diff - offset) / cs[0,5] * 100
let ratio0 = ratio[0]
let ratio9 = ratio[1]
let ratio15 = ratio[2]
let ratio16 = ratio[3]
let ratio24 = ratio[4]
let ratio31 = ratio[5]
let bank0_pct = bank[0]
let bank9_pct = bank[1]
let bank15_pct = bank[2]
let bank16_pct = bank[3]
let bank24_pct = bank[4]
let bank31_pct = bank[5]
print ratio0 ratio9 ratio15 ratio16 ratio24 ratio31
print bank0_pct bank9_pct bank15_pct bank16_pct bank24_pct bank31_pct

* COMPARATOR OFFSET, VC HELD AT 0.4 V ON THE MASTER AT CODE 9
* Bisection on VREF1's source over 10 mV in ten halvings, the same 9.8 uV steps as twelve halvings of
* 40 mV. Each run keeps this sample's draw. Every vector the loop carries lives in the const plot, since
* each tran makes a plot of its own. The decision is read with the strobe still high, from the SR latch.
* The float takes a 1 ns step ceiling, under which every sample trips where a 0.2 ns ceiling put it.
setplot const
alterparam vc_shunt = 1e15
set lo = 0.395
set hi = 0.405
let n = 0
while n < 10
  setplot const
  let mid = ($lo + $hi) / 2
  alterparam vref1_level = $&mid
  reset
  tran 0.2n 52n 0 1n
  let last = length(v(cmp_out)) - 1
  if v(cmp_out)[last] > v(vdd)[last] / 2
    set lo = $&mid
  else
    set hi = $&mid
  end
  setplot const
  let n = n + 1
end
let trip = ($lo + $hi) / 2
let offset_mv = (0.4 - trip) * 1000

* A trip at the end of the range is no measurement, so it stops the run with an error.
if abs(offset_mv) > 4.95
  echo comparator offset outside the search range
  let offset_mv = offset_outside_search_range
end
print offset_mv
.endc
.end
