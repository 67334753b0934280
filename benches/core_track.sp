Master bank against int1's slave bank in the core, over codes
* Master: VC driven about the ramp's middle, slave held. Slave: O1 driven, VG1 held at VCM, master held.
* Tuner and comparator off, so VC sees only the bank and the junctions that the ramp sees.
Vdd vdd 0 {vdd}
Vcm cmsource 0 0.6
Rcm cmsource vcm 100
Vr1 r1source 0 0.4
Rr1 r1source vref1 100
Vr2 r2source 0 0.2112
Rr2 r2source vref2 100
Vpb pbias 0 {vdd}
Vnb nbias 0 0
Ven en 0 0
Vint rint 0 0
Vrst rrst 0 0
Vclk clk 0 0
Cout cmp_out 0 10f
Vo1 o1 0 dc 0.6 ac 1
Vvg vg1 0 0.6
Vvc vc 0 dc 0.5 ac 1
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Xcore vcm vref1 vref2 en rint rrst clk cmp_out b0 b1 b2 b3 b4 b0 b1 b2 b3 b4 o1 vg1 nbias pbias vc vdd 0 core
.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply
destroy all
let codes = vector(6)
let codes[0] = 0
let codes[1] = 9
let codes[2] = 15
let codes[3] = 16
let codes[4] = 24
let codes[5] = 31
let diff = vector(6)
let cs = vector(6)
let cmaster_all = vector(6)
let k = 0
while k < 6
  let code = codes[k]
  let b = 0
  while b < 5
    let level = floor(code / 2^b) - 2 * floor(code / 2^(b + 1))
    let volts = level * $supply
    alter vb$&b dc = $&volts
    let b = b + 1
  end
  alter @vo1[acmag] = 0
  alter @vvc[acmag] = 1
  ac lin 1 100k 100k
  let cmaster_all[k] = -imag(i(vvc)) / (2 * pi * 100k)
  alter @vo1[acmag] = 1
  alter @vvc[acmag] = 0
  ac lin 1 100k 100k
  let cslave = imag(i(vvg)) / (2 * pi * 100k)
  let cs[k] = abs(cslave)
  let cmaster = cmaster_all[k]
  let diff[k] = abs(cslave) - cmaster
  echo code $&code slave_ff = $&cslave master_ff = $&cmaster
  let k = k + 1
end
let offset = mean(diff)
let spread = 0
let k = 0
while k < 6
  let e = abs(diff[k] - offset) / cs[k] * 100
  if e > spread
    let spread = e
  end
  let k = k + 1
end
let offset_ff = offset * 1e15
print offset_ff
let spread_pct = spread
print spread_pct
.endc
.end
