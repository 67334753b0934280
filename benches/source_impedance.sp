tuner trip point with each reference through 0 ohm and 1 kohm
.include $ROOT/cells/tuner.spice
.include $ROOT/cells/core.spice
.param clk = 38.4615n
.param t0 = 80n
.param vref1_level = 0.4
.param rcm = 100
.param rr1 = 100
.param rr2 = 100

* SUPPLY, BIAS AND REFERENCES
* 0 ohm is taken as 1 mohm.
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias nbias pbias pd vdd 0 bias
Vcmsrc vcm_src 0 0.6
Rcm vcm_src vcm {rcm}
Vr1src vref1_src 0 {vref1_level}
Rr1 vref1_src vref1 {rr1}
Vr2src vref2_src 0 0.2112
Rr2 vref2_src vref2 {rr2}

* LOGIC PINS THROUGH 50 OHM, 1 NS EDGES
* reset released one clock before the window, window 0 to 4 clocks, compare at 5, reset at 6
Vint int_src 0 pwl(0 0 {t0} 0 {t0+1n} {vdd} {t0+4*clk} {vdd} {t0+4*clk+1n} 0)
Rint int_src ramp_int 50
Vrst rst_src 0 pwl(0 {vdd} {t0-clk} {vdd} {t0-clk+1n} 0
+ {t0+6*clk} 0 {t0+6*clk+1n} {vdd})
Rrst rst_src ramp_rst 50
Vclk clk_src 0 pwl(0 0 {t0+5*clk} 0 {t0+5*clk+1n} {vdd}
+ {t0+6*clk} {vdd} {t0+6*clk+1n} 0)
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
tran 0.25n $&tend
meas tran vc_held find v(vc) at=$&tc
set held = $curplot
setplot const
let centre = {$held}.vc_held
let rcms = vector(7) + 100
let rr1s = vector(7) + 100
let rr2s = vector(7) + 100
let rr1s[1] = 1m
let rr1s[2] = 1k
let rr2s[3] = 1m
let rr2s[4] = 1k
let rcms[5] = 1m
let rcms[6] = 1k
let trips = vector(7)

* TRIP SEARCH ON VREF1'S SOURCE FOR EACH CASE
let c = 0
while c < 7
  setplot const
  let r = rcms[c]
  alterparam rcm = $&r
  let r = rr1s[c]
  alterparam rr1 = $&r
  let r = rr2s[c]
  alterparam rr2 = $&r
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
    tran 0.25n $&tend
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
* shifts in mV of VREF1, and in percent of the ramp's 0.2 V swing, which is the lock's share of RC
let vref1_0ohm_mv = (trips[1] - trips[0]) * 1000
let vref1_0ohm_pct = vref1_0ohm_mv / 2
let vref1_1k_mv = (trips[2] - trips[0]) * 1000
let vref1_1k_pct = vref1_1k_mv / 2
let vref2_0ohm_mv = (trips[3] - trips[0]) * 1000
let vref2_0ohm_pct = vref2_0ohm_mv / 2
let vref2_1k_mv = (trips[4] - trips[0]) * 1000
let vref2_1k_pct = vref2_1k_mv / 2
let vcm_0ohm_mv = (trips[5] - trips[0]) * 1000
let vcm_0ohm_pct = vcm_0ohm_mv / 2
let vcm_1k_mv = (trips[6] - trips[0]) * 1000
let vcm_1k_pct = vcm_1k_mv / 2
print trip_mv vref1_0ohm_mv vref1_1k_mv vref2_0ohm_mv vref2_1k_mv vcm_0ohm_mv vcm_1k_mv
print vref1_0ohm_pct vref1_1k_pct vref2_0ohm_pct vref2_1k_pct vcm_0ohm_pct vcm_1k_pct
.endc
.end
