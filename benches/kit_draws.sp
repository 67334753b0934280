kit mismatch: a draw for each MIM and rppd instance, and what m= does
* eight separate units of each, one m=8 instance, and one unit held at nominal by mm_ok=0
Vdd vdd 0 {vdd}
Va a 0 dc 0 ac 1
Vb b 0 0.2

* MIM UNITS, 6.32 UM SQUARE
Xc1 a c1 cap_cmim w=6.32u l=6.32u
Vc1 c1 0 0
Xc2 a c2 cap_cmim w=6.32u l=6.32u
Vc2 c2 0 0
Xc3 a c3 cap_cmim w=6.32u l=6.32u
Vc3 c3 0 0
Xc4 a c4 cap_cmim w=6.32u l=6.32u
Vc4 c4 0 0
Xc5 a c5 cap_cmim w=6.32u l=6.32u
Vc5 c5 0 0
Xc6 a c6 cap_cmim w=6.32u l=6.32u
Vc6 c6 0 0
Xc7 a c7 cap_cmim w=6.32u l=6.32u
Vc7 c7 0 0
Xc8 a c8 cap_cmim w=6.32u l=6.32u
Vc8 c8 0 0
Xcm a cm cap_cmim w=6.32u l=6.32u m=8
Vcm cm 0 0
Xcn a cn cap_cmim w=6.32u l=6.32u mm_ok=0
Vcn cn 0 0

* RPPD SEGMENTS, 0.5 UM BY 16.48 UM
Xr1 b r1 0 rppd w=0.5u l=16.48u b=0 m=1
Vr1 r1 0 0
Xr2 b r2 0 rppd w=0.5u l=16.48u b=0 m=1
Vr2 r2 0 0
Xr3 b r3 0 rppd w=0.5u l=16.48u b=0 m=1
Vr3 r3 0 0
Xr4 b r4 0 rppd w=0.5u l=16.48u b=0 m=1
Vr4 r4 0 0
Xr5 b r5 0 rppd w=0.5u l=16.48u b=0 m=1
Vr5 r5 0 0
Xr6 b r6 0 rppd w=0.5u l=16.48u b=0 m=1
Vr6 r6 0 0
Xr7 b r7 0 rppd w=0.5u l=16.48u b=0 m=1
Vr7 r7 0 0
Xr8 b r8 0 rppd w=0.5u l=16.48u b=0 m=1
Vr8 r8 0 0
Xrm b rm 0 rppd w=0.5u l=16.48u b=0 m=8
Vrm rm 0 0
Xrn b rn 0 rppd w=0.5u l=16.48u b=0 m=1 mm_ok=0
Vrn rn 0 0

.control
op
let r1 = 0.2 / i(vr1)
let r2 = 0.2 / i(vr2)
let r3 = 0.2 / i(vr3)
let r4 = 0.2 / i(vr4)
let r5 = 0.2 / i(vr5)
let r6 = 0.2 / i(vr6)
let r7 = 0.2 / i(vr7)
let r8 = 0.2 / i(vr8)
let rm = 0.2 / i(vrm)
let rn = 0.2 / i(vrn)
let rppd_pair_pct = (r1 / r2 - 1) * 100
let rppd_mean8_pct = ((r1 + r2 + r3 + r4 + r5 + r6 + r7 + r8) / 64 / (rn / 8) - 1) * 100
let rppd_m8_pct = (rm / (rn / 8) - 1) * 100
print rppd_pair_pct rppd_mean8_pct rppd_m8_pct
ac lin 1 100k 100k
let c1 = imag(i(vc1))
let c2 = imag(i(vc2))
let c3 = imag(i(vc3))
let c4 = imag(i(vc4))
let c5 = imag(i(vc5))
let c6 = imag(i(vc6))
let c7 = imag(i(vc7))
let c8 = imag(i(vc8))
let cm = imag(i(vcm))
let cn = imag(i(vcn))
let mim_pair_pct = (c1 / c2 - 1) * 100
let mim_sum8_pct = ((c1 + c2 + c3 + c4 + c5 + c6 + c7 + c8) / (8 * cn) - 1) * 100
let mim_m8_pct = (cm / (8 * cn) - 1) * 100
print mim_pair_pct mim_sum8_pct mim_m8_pct
.endc
.end
