slave bank switches, on-resistance times bit capacitance
* Each bit alone against code 0: the admittance it adds is its capacitance behind the on switch, so the
* real part of the inverse is the switch and the imaginary part the bit.
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Vout out 0 dc 0.6 ac 1
Vvg vg 0 0.6
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 0
Xslave out vg vcm s0 s1 s2 s3 s4 vdd 0 cap_bank
.save i(vvg) v(vdd)
.control
op
let supply = v(vdd)
set supply = $&supply
destroy all
let f = 10meg
ac lin 1 $&f $&f
set base = $curplot
setplot const
let y0 = {$base}.i(vvg)
let tau = vector(5)
let ron = vector(5)
let b = 0
while b < 5
  alter vs$&b dc = $supply
  ac lin 1 $&f $&f
  set bit = $curplot
  setplot const
  let z = 1 / ({$bit}.i(vvg) - y0)
  let ron[b] = real(z)
  let cbit = -1 / (2 * pi * f * imag(z))
  let tau[b] = ron[b] * cbit * 1e9
  alter vs$&b dc = 0
  let b = b + 1
end
let tau0_ns = tau[0]
let tau1_ns = tau[1]
let tau2_ns = tau[2]
let tau3_ns = tau[3]
let tau4_ns = tau[4]
let ron0_kohm = ron[0] / 1000
let ron4_kohm = ron[4] / 1000
let switch_tau_ns = vecmax(tau)
print tau0_ns tau1_ns tau2_ns tau3_ns tau4_ns ron0_kohm ron4_kohm switch_tau_ns
.endc
.end
