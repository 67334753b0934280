# VCM as a load

VCM is the ramp's start level and every op-amp's reference, and the macro also draws current from it:

- At the end of every tuning step the reset switch returns the master bank from about VREF1 to VCM. That is
  about 1 pC every 8 clocks (308 ns), 3 uA on average while the tuner runs, drawn in a pulse during the one
  reset clock.
- Each slave bank ties the switched plates of its off units to VCM, so the integrators' signal current through
  those units flows into it. SCODE is 16 while tuning (15 units off in each of the four banks) and the locked
  code afterwards.
- The six op-amps' non-inverting inputs, the dump device and the comparator take no DC current from it.

The lock depends on VCM - VREF1 at the instant the reset releases VC, so whatever the reset pulse leaves on VCM at
that instant moves the lock. The signal current gives VCM a ripple that every integrator sees at its non-inverting
input, which moves the corner at a held code.

## Measurements

Every figure is from the schematic, made by `signoff sim signoff/daybreak.toml tuned_vcm --corner X --at vcm_ohm=R
[--at vcm_farad=C]` or by `tuned`, whose VCM source is the bench's 100 ohm. A stiff source is netlisted as 1
milliohm. The held ramps are VC at the strobe against VREF1, at the locked code and at the code above. "fc, bench
VCM" is the AC of the same code with VCM back on 100 ohm, so the difference between the two corners is the AC's
share of the shift.

| Corner | VCM source | Code | Held ramp, locked code (mV) | Held ramp, code above (mV) | fc (kHz) | fc, bench VCM (kHz) | Run |
|---|---|---|---|---|---|---|---|
| ss_cold | stiff | 9 | -4.88 | +1.11 | 251.16 | 250.62 | `tuned_vcm`, b2de064 |
| ss_cold | 100 ohm | 9 | -4.63 | +1.36 | 250.62 | 250.62 | `tuned`, b2de064 |
| ss_cold | 200 ohm | 9 | -4.42 | +1.56 | 250.06 | 250.62 | `tuned_vcm`, b2de064 |
| ss_cold | 500 ohm | 9 | -4.88 | +1.01 | 248.28 | 250.62 | `tuned_vcm`, b2de064 |
| ss_cold | 1 kohm | 11 | -0.38 | +4.60 | 231.63 | 236.37 | `tuned_vcm`, b2de064 with VCM, O1 and O2 saved |
| ss_cold | 200 ohm, 20 pF | 9 | -5.07 | +0.90 | 250.07 | 250.62 | `tuned_vcm`, d76725c |
| ss_cold | 200 ohm, 200 pF | 10 | -0.85 | +4.77 | 242.88 | 243.28 | `tuned_vcm`, b2de064 |
| ss_cold | 200 ohm, 10 nF | 9 | -5.45 | +0.54 | 251.63 | 250.62 | `tuned_vcm`, b2de064 and d76725c |
| tt | stiff | 15 | -2.75 | +2.22 | 254.53 | 254.08 | `tuned_vcm`, b2de064 |
| tt | 100 ohm | 15 | -2.39 | +2.54 | 254.08 | 254.08 | `tuned`, b2de064 |
| tt | 1 kohm | 16 | -0.46 | +4.01 | 243.65 | 247.72 | `tuned_vcm`, b2de064 |

Up to 500 ohm without a capacitor, the locked code at ss_cold stays at 9 and the held ramps move by less than 0.5
mV with no trend. The shift is then the AC's: at ss_cold the corner falls by 0.58 kHz (0.23%) per 100 ohm of VCM
source, from 251.16 kHz on a stiff source to 248.28 kHz through 500 ohm. At tt the AC's share is about 0.18% per
100 ohm (247.72 against 243.65 kHz at code 16 through 1 kohm). Between 500 ohm and 1 kohm the reset stops settling
within its clock. Through 1 kohm at ss_cold, VCM dips by about 24 mV in the middle of each reset and VC is still 8
mV below VCM when the reset releases it (record of the 1 kohm run, with VCM saved as well), so every ramp ends 8 mV
low, the lock lands two codes high at 11, and the corner falls to 231.6 kHz, outside the band. This agrees with the
design review's finding (D7).

A decoupling capacitor at the pin takes the reset pulse off the source, but the source must then recharge it. With
10 nF behind 200 ohm the time constant is 2 us, so VCM sags by R times the 3 uA average over the tune, and the held
ramp at ss_cold ended 1.03 mV lower than through 200 ohm alone. The corner rose, because the capacitor also shunts
the signal current.

## Choice

We state the source in the Ports table and do not change the circuit. The two circuit fixes each need a new
low-impedance node at VCM: a buffer that supplies the reset charge adds its own offset straight to VCM - VREF1 (0.5
mV is 0.25% of the corner) and an amplifier to start up in the bias wait, and off plates that carry no signal
current into VCM need a second buffer with bandwidth well beyond the filter's. The system already needs a reference
for VCM, VREF1, VREF2 and the half-bridge's 2 VCM excitation, so a buffered VCM costs it little.

The Ports table allows at most 200 ohm of DC resistance, with either at most 20 pF at the pin (undecoupled) or at
least 10 nF (decoupled). A capacitor in between holds the reset's charge deficit into the release. With 200 pF
behind 200 ohm the time constant (40 ns) matches the one-clock reset, the ramp at code 10 ended 2.2 mV lower than
through the bench's 100 ohm, and ss_cold locked one code high at 242.88 kHz, still in the band but 3.1% down. We
take as the worst source of each class the largest resistance with the capacitance at the edge next to that window:
20 pF, because what the reset leaves grows with the capacitance up to about one clock over R, and 10 nF, because a
larger capacitor sags less over a tune of about 7 us. Both edges follow from that argument and were not swept
further.

`tuned_vcm` locks at ss_cold through each worst source and holds each corner to 235 to 265 kHz (rows
`vcm_source_corner` and `vcm_decoupled_corner`). Each row names its source by the conditions `vcm_ohm` and
`vcm_farad`, so the two locks run side by side as two runs of the bench. A sweep by hand that gives only
`--at vcm_ohm=R` keeps each row's capacitor, and a plain resistance needs `--at vcm_farad=0` as well.
At commit d76725c it read 250.07 kHz through 200 ohm and 20 pF and
251.63 kHz through 200 ohm and 10 nF, both at code 9, against 250.62 kHz through the bench's 100 ohm. The 20 pF
already takes 0.65 mV off the ramp, so the undecoupled class leaves 0.9 mV to the code above and the decoupled one
0.54 mV. A flip to code 10 would cost about 3% (242.88 kHz in the 200 pF run), still in the band. The 200 ohm limit
leaves a factor of 2.5 to 500 ohm, where the reset still settles and the corner is 0.9% below the bench's, and a
factor of 5 to the 1 kohm failure. ss_cold carries the rows because its reset switch is the slowest and its margin
to the code above the smallest (1.36 mV through 100 ohm). It is the corner that left the band through 1 kohm, while
tt moved one code and stayed in.
