# Tuning loop design notes

These notes record the failures met while bringing up the lock of the whole macro. Every figure is from the
schematic, with the bench and corner named.

## VC parasitic and the code edge

The master bank takes the capacitance that VC sees outside the bank (the reset and steering switches, the
comparator's input pair and the wiring) out of its fixed part, and a trim MIM makes up the fraction of a
sub-unit. The first cut allowed 6.2 sub-units for it. The first `tuned` run at typical then locked at code 15
with the held ramp 4.9 mV below VREF1 and only 0.17 mV above it at the code above, so the typical target sat on
a code edge and model and transistors could land a code apart.

We cut the allowance to 5.77 sub-units (`gen_banks.py --parasitic-units`), which moved the held ramp by about
1.1 mV and left 1.2 mV at the code above, then to 5.25 sub-units to put the typical target near the middle of
its code, about 2.5 mV from VREF1 on each side. The allowance must be taken again from the extracted core,
because the drawn VC wiring will differ from the estimate.

## Corner of the filter against the tuner

With the filter's and the tuner's rppd segments equal, the first tuned runs gave 259.4 kHz at typical and
262.2 kHz at ff_hot, which is +3.8% and +4.9% from 250 kHz with the lock itself close to its target. The
excess comes from the op-amps' finite bandwidth and from the banks' switches and wiring, none of which the
tuner's ramp sees. We lengthened every filter segment by 2.1% (16.48 um against the tuner's 16.14 um) and
scaled the input resistor with R1 to keep 20 dB. The CI run at 8e4c572 then gave 254.1 kHz at typical,
250.6 kHz at ss_cold and 256.8 kHz at ff_hot. The pre-distortion moves every corner by the same ratio, so the
spread between corners stays.

## Length of the lock transient

The lock takes up to about 19 us of circuit time, on a few thousand transistors with the logic in d_cosim. The
first lock runs, with a finer step and the whole record kept, were too slow for CI. The benches now take a 5 ns
maximum step, save only the nets they measure, and stop the transient when LOCKED rises, then resume for the
settling they need. A lock at typical now takes about 5 minutes.

## Phase margin read past 180 degrees

The first stability runs read the phase of the return ratio as the principal angle, so a loop whose lag passed
180 degrees before unity gain was reported with a large positive margin. The phase is now unwrapped from the
lowest frequency and the margin taken as 180 degrees less its magnitude, with the least margin kept where the
gain crosses one more than once. `tests/test_measure.py` holds a two-pole, a three-pole, an unstable and a
sign-flipped loop with known answers.

## Reset switch at ss_cold

The first CI run left 1.09 mV between VC and VCM at the end of the one-clock reset at code 31 at ss_cold,
against our own limit of 0.5 mV (`reference`). At 1.08 V and -40 C both halves of the transmission gate have
barely 0.5 V of gate drive at VCM, so the last millivolts settle slowly. A rerun with `reltol=1e-5` gave
1.005 mV, so the miss was real and not the solver's tolerance, which at its default is about 0.6 mV at
0.6 V. The other corners read 0.008 mV and 0 mV.

We made both halves 1.5 times wider (NMOS 24 um/1 um, PMOS 36 um/0.3 um) and scaled the dummies with them.
The residual at ss_cold fell to 0.18 mV. Doubling them gave 0.04 mV, but the step at release grew to 2 mV at
ff_hot, so we kept 1.5 times. The wider switch adds about 70 fF on VC (1.05% less ramp at code 31 at
typical), and the master's parasitic allowance went up by the same 1.16 sub-units to 6.41. The `reference`
deck now runs at `reltol=1e-5`.

## Lock with the extracted core

The first typical lock of the macro with the extracted core landed at code 9 and 300 kHz. The master's VC
allowance still came from the schematic (6.41 sub-units), while the drawn VC carried 1.54 pF of wiring, so the
ramp never reached VREF1. The layout took VC's wiring down to 0.87 pF, and the allowance was taken again.

The allowance was first set so that `core_track` (the master against the slave by AC, with the tuner and
comparator off) read the designed 1.5 sub-units of offset at tt. That gave 17.19 sub-units, and the lock then held
the ramp 14.8 mV above VREF1 at its code. The preamplifier's input pair, M1's drain and the steering switch load
VC only while tuning, and the schematic's 6.41 sub-units held them, so an AC of the idle core misses them. We took
the allowance from typical locks instead: 24.8 sub-units hold -1.31 mV at code 15 and +3.62 mV at code 16
(`tuned`, tt, extracted core, commit ed607da).

The same first locks decided with the ramp 15 to 19 mV above VREF1. The drawn comparator's latch had up to 54 fF
of coupling on one side that the other lacked, which the layout notes describe. Mirrored halves brought the
extracted offset to +0.12 to +0.21 mV.

The window and reset drivers in `tuner` were sized for the schematic, with no wire on INTP, INTB, RSTP and RSTB.
The drawing puts 210 to 340 fF on each. They are now four times wider, which moved the ss_cold lock from code 12
(229.5 kHz) to code 11 (236.1 kHz) and ff_hot's held ramp by 1.9 mV at an unchanged code.

## Corner spread with the extracted core

With the extracted core as first drawn, the tuned corner read 236.1 kHz at ss_cold (code 11), 253.7 kHz at tt
(code 15) and 273.9 kHz at ff_hot (code 20), against codes 9, 15 and 23 and 250.6 to 256.8 kHz on the schematic
(`tuned`, commit ed607da, extracted core). ff_hot was outside 235 to 265 kHz. The tuner moved only -4 and +5
codes between the corners, where the filter wanted about -6.5 and +8.5.

We took it apart with a short deck of our own (one reset, one ramp at a fixed code, the hold and one strobe, on
the extracted core alone), which gives the held ramp against VREF1 in 30 s. Four faults of the drawn core
showed, none of them on the schematic:

- M1's drain ran to the steering switches on a long spine beside the window line INTP, with 149 fF of wire and
  32 fF of coupling to INTP. At the window's start the drain node, parked on the dump node at 0.37 V (ss_cold)
  to 0.70 V (ff_hot), shared its charge with VC, and INTP's edge added about 7 mV. The ramp lost 7.2 mV at
  ss_cold, 8.1 mV at tt and 13.5 mV at ff_hot, and those 24.8 sub-units of allowance were mostly this, not
  capacitance. M1, the steering switches and the dump diode now sit in the row next to the array with the
  devices on VC, so the drain node carries 11 fF, and the window start moves VC by -0.8 to +0.6 mV.
- The master's off plates floated and followed the ramp below ground, where their grounding switches leaked at
  ff_hot: between the window's end and the strobe the held ramp rose 0.76 mV at code 20 and 7.2 mV at code 9.
  An off plate is now tied to VC, and the same hold moves 0.001 mV at code 19 and 0.085 mV at code 9.
- An NMOS tie alone left a plate that had just been switched off 120 mV short of VC at the next ramp's start
  at ss_cold, since at 0.6 V it barely conducts there. The next held ramp came out 1.5 to 1.9 mV low whenever a
  bit turned off. A transmission gate, its PMOS twice the NMOS's width, brought the lag to 1.5 mV and the error
  to 0.1 to 0.5 mV.
- MCODE0's wire coupled 19 fF into the first-stage output of `opamp_ref` and 38 fF into PBIAS. Every code step
  toggles bit 0, so the ramp current was knocked alternately up and down, and the ramp's step per code
  alternated between 2.5 and 6.5 mV at tt. The drawing now keeps the ramp current's nodes, the references and
  the bias lines ("quiet" nets) on the lowest tracks of each channel under a VSS shield, and their spines
  together at the right, three tracks clear of the rest. The steps came out even, 2.4 to 4.9 mV.

Tying the off plates to VC changed each bit's weight by the square of its plate's parasitic over the bit's
capacitance, so the VC strips under the switched tracks were sized again (core_tracking 0.20 to 0.38%). The tie's
and the switch's junctions on each plate also left the schematic master's bits light (bank flatness 0.87 to
1.42%); a small MIM on each plate now makes them up, and the strips were narrowed to suit (drawn core notes,
"Bank flatness on the schematic"; core_tracking 0.135 to 0.211%, allowance 17.35 sub-units).

The extracted core still tracks the corners by fewer codes than the filter needs: its crossings lie 4.4 codes
below typical at ss_cold and 6.25 above at ff_hot. The extracted wiring on VC, about 0.9 pF, does not follow
the MIM's corner. Scaling it by the cap corner's factor in a copy of the netlist moved the crossings by -0.6 and
+0.9 codes (the plain capacitors of the extraction are the design review's D3, which signoff does not let us
write as the kit's `cparasitic`). The rest comes with the transistors, and the schematic core (crossings -5.7
and +7.7) shares it. We therefore set the allowance and the filter's pre-distortion together. The crossings at
ss_cold and ff_hot sit 0.43 and 0.31 of a code away from the typical one's fraction, so the allowance (17.52
sub-units, 17.35 since the junction make-up MIMs) puts the code edge between them while the typical held ramp stays about 2 mV clear of VREF1 on both
sides. The filter's segments, 11.4% longer than the tuner's, then centre the corners: a lock one code either
way at ss_cold or ff_hot stays inside the band too.

| Corner | Code | Held ramp at the code, and at the code above | Tuned corner |
|---|---|---|---|
| tt | 12 | -2.30 mV, +2.64 mV | 252.12 kHz |
| ss_cold | 8 | -0.84 mV, +4.66 mV | 236.80 kHz |
| ff_hot | 19 | +1.01 mV, +5.58 mV | 257.14 kHz |

These are `tuned` runs of commit 8e54a73 (extracted core). At ff_hot the comparator
tripped with the held ramp 1.0 mV above VREF1, where it had not tripped at +1.57 mV with the allowance at 17.26
(code 18, 263.61 kHz), so in the lock its threshold sits about 1 mV above its static offset there. The third mismatch attempt's
comparator, whose outputs are equalized while the ramp runs, removed that lag. With it and the larger
`opamp_ref`, the `.ci/run` of commit abfef05 read codes 12, 8 and 18 and 252.11, 236.79 and 263.30 kHz, with the typical held ramp at
-2.67 mV and +2.31 mV. With the master's junction make-up MIMs and the allowance at 17.35 sub-units, the `.ci/run` of
commit 1676185 read the same codes at 252.10, 236.79 and 263.30 kHz, with the typical held ramp at -2.69 mV and
+2.31 mV.

