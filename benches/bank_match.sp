master and slave bank capacitance against code
* slave: common plate driven, virtual ground held at VCM; master: VC driven about the ramp's middle
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Vout out 0 dc 0.6 ac 1
Vvg vg 0 0.6
Vvc vc 0 dc 0.5 ac 1
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 0
Xslave out vg vcm s0 s1 s2 s3 s4 vdd 0 cap_bank
Xmaster vc s0 s1 s2 s3 s4 vdd 0 master_bank
.control
op
let supply = v(vdd)
set supply = $&supply
destroy all
let codes = vector(5)
let codes[0] = 0
let codes[1] = 9
let codes[2] = 16
let codes[3] = 24
let codes[4] = 31
let diff = vector(5)
let cs = vector(5)
let k = 0
while k < 5
  let code = codes[k]
  let b = 0
  while b < 5
    let level = floor(code / 2^b) - 2 * floor(code / 2^(b + 1))
    let volts = level * $supply
    alter vs$&b dc = $&volts
    let b = b + 1
  end
  ac lin 1 100k 100k
  let cslave = imag(i(vvg)) / (2 * pi * 100k)
  let cmaster = -imag(i(vvc)) / (2 * pi * 100k)
  let cs[k] = abs(cslave)
  let diff[k] = abs(cslave) - cmaster
  echo code $&code slave_ff = $&cslave master_ff = $&cmaster
  let k = k + 1
end
let offset = mean(diff)
let flat = 0
let k = 0
while k < 5
  let e = abs(diff[k] - offset) / cs[k] * 100
  if e > flat
    let flat = e
  end
  let k = k + 1
end
let offset_ff = offset * 1e15
print offset_ff
let bank_flatness_pct = flat
print bank_flatness_pct
.endc
.end
