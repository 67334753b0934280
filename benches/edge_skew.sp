tuner trip point with CMP_CLK and RAMP_RST moved against RAMP_INT
.include $ROOT/cells/tuner.spice
.include $ROOT/cells/core.spice
.param clk = 38.4615n
.param t0 = 80n
.param vref1_level = 0.4
.param cmp_skew = 0
.param rst_skew = 0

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

* LOGIC PINS THROUGH 50 OHM, 1 NS EDGES
* reset released one clock before the window, window 0 to 4 clocks, compare at 5, reset at 6
Vint int_src 0 pwl(0 0 {t0} 0 {t0+1n} {vdd} {t0+4*clk} {vdd} {t0+4*clk+1n} 0)
Rint int_src ramp_int 50
Vrst rst_src 0 pwl(0 {vdd} {t0-clk+rst_skew} {vdd} {t0-clk+rst_skew+1n} 0
+ {t0+6*clk+rst_skew} 0 {t0+6*clk+rst_skew+1n} {vdd})
Rrst rst_src ramp_rst 50
Vclk clk_src 0 pwl(0 0 {t0+5*clk+cmp_skew} 0 {t0+5*clk+cmp_skew+1n} {vdd}
+ {t0+6*clk+cmp_skew} {vdd} {t0+6*clk+cmp_skew+1n} 0)
Rclk clk_src cmp_clk 50
Vtune tune_src 0 {vdd}
Rtune tune_src tune_en 50
Ccmpout cmp_out 0 30f

* MASTER AT THE CORNER'S LOCK CODE, SLAVE AT REST
* mcode comes from the run (--at mcode=N), the corner's locked code, as LOCKS in the Makefile gives it.
* Off master plates float, so the hold depends on which bits are off.
Vm0 mcode0 0 {vdd * (floor(mcode) - 2 * floor(mcode / 2))}
Vm1 mcode1 0 {vdd * (floor(mcode / 2) - 2 * floor(mcode / 4))}
Vm2 mcode2 0 {vdd * (floor(mcode / 4) - 2 * floor(mcode / 8))}
Vm3 mcode3 0 {vdd * (floor(mcode / 8) - 2 * floor(mcode / 16))}
Vm4 mcode4 0 {vdd * (floor(mcode / 16) - 2 * floor(mcode / 32))}
Vs0 scode0 0 0
Vs1 scode1 0 0
Vs2 scode2 0 0
Vs3 scode3 0 0
Vs4 scode4 0 0
Vo1 o1 0 0.6
Vvg vg1 0 0.6

Xcore vcm vref1 vref2 tune_en ramp_int ramp_rst cmp_clk cmp_out mcode0 mcode1 mcode2 mcode3 mcode4
+ scode0 scode1 scode2 scode3 scode4 o1 vg1 nbias pbias vc vdd 0 core

.option method=gear reltol=1e-4
.save v(cmp_out) v(vdd) v(vc)
.control
let clk = 38.4615n
let t0 = 80n
let tc = t0 + 5 * clk - 1n
let tend = t0 + 6 * clk - 3n

* HELD RAMP, TO CENTRE THE SEARCHES
tran 0.2n $&tend
meas tran vc_held find v(vc) at=$&tc
set held = $curplot
setplot const
let centre = {$held}.vc_held
let shifts = vector(5)
let cmp_skews = vector(5)
let rst_skews = vector(5)
let cmp_skews[1] = -2n
let rst_skews[1] = -2n
let cmp_skews[2] = 2n
let rst_skews[2] = 2n
let cmp_skews[3] = -2n
let rst_skews[3] = 2n
let cmp_skews[4] = 2n
let rst_skews[4] = -2n
let trips = vector(5)

* TRIP SEARCH ON VREF1 FOR EACH SKEW
* The compare edge is moved by at most 2 ns, so the output is read 3 ns before the clock after it.
let c = 0
while c < 5
  setplot const
  let skew = cmp_skews[c]
  alterparam cmp_skew = $&skew
  let skew = rst_skews[c]
  alterparam rst_skew = $&skew
  let lo = centre - 4m
  let hi = centre + 4m
  set lo = $&lo
  set hi = $&hi
  let n = 0
  while n < 10
    setplot const
    let mid = ($lo + $hi) / 2
    alterparam vref1_level = $&mid
    reset
    tran 0.2n $&tend
    let last = length(v(cmp_out)) - 1
    if v(cmp_out)[last] > v(vdd)[last] / 2
      set lo = $&mid
    else
      set hi = $&mid
    end
    setplot const
    let n = n + 1
  end
  let trips[c] = ($lo + $hi) / 2
  if abs(trips[c] - centre) > 3.99m
    echo trip point outside the search range
    let trips = trip_outside_search_range
  end
  let c = c + 1
end
let trip_mv = trips[0] * 1000
let early_mv = (trips[1] - trips[0]) * 1000
let late_mv = (trips[2] - trips[0]) * 1000
let cmp_early_rst_late_mv = (trips[3] - trips[0]) * 1000
let cmp_late_rst_early_mv = (trips[4] - trips[0]) * 1000
let skew_shift_mv = max(max(abs(early_mv), abs(late_mv)), max(abs(cmp_early_rst_late_mv), abs(cmp_late_rst_early_mv)))
print trip_mv early_mv late_mv cmp_early_rst_late_mv cmp_late_rst_early_mv skew_shift_mv
.endc
.end
