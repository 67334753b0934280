# daybreak datasheet

daybreak is a resistive-sensor front end for a microcontroller's SAR ADC on IHP SG13G2. It amplifies a
half-bridge's output by 10 (20 dB) and filters it with a fourth-order Butterworth active-RC leapfrog low-pass at
250 kHz. On every release of PD it tunes its own RC product to the 26 MHz system clock by master-slave
discrete-capacitor tuning, holds the 5-bit code in the filter's four slave banks and powers the tuner down. The
core (tuner, comparator, master bank and the first integrator's slave bank) is drawn and extracted; the rest of
the macro is simulated as schematics with estimated wire loads.

![Tuned response at the three corners](plots/tuned_corners.png)

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Clock CLK | 26 MHz |
| VCM, VREF1, VREF2 | 0.600 V, 0.400 V, 0.2112 V, referred to the macro's VSS. The tuned corner scales with (VCM - VREF1) / VREF2. Every figure here is for exact references, and an error in that ratio adds to the corner's error in full. |
| Half-bridge | A half-bridge of 500 ohm Thevenin resistance (two 1 kohm arms) excited from 1.2 V (twice VCM), never from VDD. The on-chip input resistor is 5 kohm, so a source of R ohm gives a gain of 10 x 5.5 kohm / (5 kohm + R). |
| ADC load on VOUT | the bench's: 2 pF, then 1 kohm into 5 pF |

## Pins

| Pin | Dir | Use | What it needs |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | the references' ground tied to VSS |
| VIN | in | half-bridge output, about VCM | a half-bridge of 500 ohm Thevenin resistance (two 1 kohm arms) excited from 1.2 V. The on-chip input resistor is 5 kohm, so a source of R ohm gives a gain of 10 x 5.5 kohm / (5 kohm + R). |
| VOUT | out | at DC, VCM plus 10 times the bridge's open-circuit output about VCM. The gain from the VIN pin is 11. | an ADC input; see the DC offset below |
| VCM | in | 0.600 V, mid-rail bias and reset level | a buffer: at most 200 ohm at DC, and at most 20 pF or at least 10 nF at the pin |
| VREF1, VREF2 | in | comparator threshold and ramp reference | at most 100 ohm |
| CLK | in | 26 MHz system clock | valid by the end of the bias wait, 3.7 us after PD falls |
| PD | in | power-down, active high, the logic's only reset | held high while VDD rises |
| LOCKED | out | high once the code is locked | |
| CODE[4:0] | out | the locked code | |

VCM is a load as well as a reference: each tuning step returns the master bank to VCM, about 1 pC in one clock,
and the slave banks' off units carry signal current into it. A source between 20 pF and 10 nF at the pin
recharges too slowly within a step. Through 200 ohm with 20 pF, and 200 ohm with 10 nF, the corner at ss_cold is
236.29 kHz and 237.73 kHz against 236.79 kHz through 100 ohm (extracted core, `.ci/run` of commit 1676185).

## Corners

| Name | Devices | res, cap | VDD | Temperature |
|---|---|---|---|---|
| tt | typical | typical | 1.2 V | 27 C |
| ss_cold | slow | wcs | 1.08 V | -40 C |
| ff_hot | fast | bcs | 1.32 V | 85 C |

## Characteristics

Source says what made each figure: "extracted" is a transistor run of the whole macro with the extracted core
inside and every other block as schematic, "schematic" a block deck that holds no drawn block, "model" the
real-number model fed by block decks of the extracted core at the same corner, "RTL" and "flow" the logic in
Icarus and through OpenROAD. A blank cell is a corner at which the specification does not judge the row.

The runs are:
- A: the clean-clone `.ci/run` of commit d9c77cc. The circuits and the decks of the lock and AC benches have not
  changed since. The clean-clone `.ci/run` of commit 714b9b7, whose drawn core has three TopVia1 moved 0.15 um
  further into their Metal5 pads, ended in SIGNOFF PASS and printed run A's figure at every corner of its rows.
- B: `signoff sim signoff/daybreak.toml agreement spread mismatch yield flow logicbench -j 7` at commit c5b64a2.
- C: `signoff sim signoff/daybreak.toml mismatch -j 6` at commit ce0c759, whose mismatch bench takes the
  filter-error factor against the plain corner's R1 (design notes, "Real-number model").
- D: `signoff sim signoff/daybreak.toml dc_offset --corner tt` at commit c5b64a2, with `--samples 20` as `make
  dc-offset` runs it, and with `--samples 0` for the offset without mismatch.

| Figure | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| Tuned -3 dB corner. The code is set at each wake and then held. The tuned corner is therefore met at the temperature of that wake, and the macro must be woken again after a change of temperature. | 235 to 265 kHz | 252.10 kHz (code 12) | 236.79 kHz (code 8) | 263.30 kHz (code 18) | extracted | A |
| Tuned corner within 4% (stretch) | 240 to 260 kHz | 252.10 kHz | 236.79 kHz, unmet | 263.30 kHz, unmet | extracted | A |
| Passband gain at 10 kHz | 19.5 to 20.5 dB | 20.02 dB | | | extracted | A |
| Wake-up to locked and settled within 1% | 25 us | 12.06 us | 11.15 us | 8.085 us | extracted | A |
| Tuned corner of every mismatch sample, 20 samples | 235 to 265 kHz | | 236.00 to 243.61 kHz (codes 7 and 8) | | model | C |
| Yield of 1,000 model samples within 6% (stretch) | 99% | 100% (251.17 kHz) | 100% (237.04 to 243.91 kHz) | 100% (257.28 to 263.40 kHz) | model | B |
| Power-down current at VDD, analog on transistors, logic leakage from the worst of the kit's Liberty views (none is at fast, 85 C). The VCM pin's current in power-down is not counted. | 2 uA | | | 1.08 uA | extracted | A |
| Locked power | 1.2 mW | 0.790 mW | | | extracted | A |
| Input-referred noise, 1 kHz to 250 kHz, at 85 C (estimate from .noise) | 40 uVrms | 27.5 uVrms | | | extracted | A |
| THD at 300 mVpp output, 20 kHz | -50 dB | | -80.3 dB | | extracted | A |
| Filter phase margin, worst loop, codes 0 and 31 | 55 deg | 73.5 deg | 77.0 deg | 71.6 deg | extracted | A |
| Reference loop phase margin | 55 deg | 63.5 deg | 66.9 deg | 59.2 deg | extracted | A |
| Bias start-up | 3 us | 0.25 us | 0.41 us | 0.17 us | schematic | A |
| Locked code, model against transistors | 1 code | 0 (12 and 12) | | | model, extracted | B |
| Tuned corner, model against transistors | 1.5% | 0.37% (251.17 and 252.10 kHz) | | | model, extracted | B |
| Worst corner error of the model over R·C from -25% to +25% | 6% | 3.45% (codes 4 to 25) | | | model | B |
| Self-checking logic bench around the model | 0 failures | 0 | | | RTL, model | B |
| Outputs unknown after reset | 0 | 0 | | | RTL | A |
| Worst setup slack, slow and fast Liberty, 5% derate | 0 ns | 26.70 ns | | | flow | B |
| Worst hold slack, slow and fast Liberty, 5% derate | 0 ns | 0.114 ns | | | flow | B |
| Detailed-route violations of the logic | 0 | 0 | | | flow | B |

The logic's rows are judged once, at the kit's slow and fast Liberty corners (slow_1p08V_125C and
fast_1p32V_m40C), and are listed under tt.

## DC offset, untrimmed

With the code held at 12 and the tuner off at tt, the bridge at balance and the references through 100 ohm, VOUT
sits above VCM by +4.08 mV without mismatch. Over 20 mismatch samples (run D, extracted core in the whole macro)
the output offset has a mean of +1.03 mV and a sigma of 13.05 mV. Divided by the DC gain of 10, this is a mean
of +0.10 mV and a sigma of 1.31 mV at the bridge's open-circuit output. The offset comes from the six op-amps
through the ladder's DC gains and is not trimmed, so a system that needs DC accuracy must calibrate it.

## Model

The real-number model (design notes, "Real-number model") locks the controller's RTL on the equations of the
ramp and the comparator and computes the ladder's corner with finite op-amp gain and bandwidth and a
filter-error factor from a held-code AC of the transistor ladder at code 16. Its parameters come from block decks
of the extracted core at the same corner. Over R·C from -25% to +25% around the tt figures it locks at codes 4
to 25 and keeps the corner within 3.45% of 250 kHz.

![Model corner against R·C spread](plots/model_rc_spread.png)

![Model corner of the 20 mismatch samples at ss_cold](plots/model_mismatch.png)

## Lock

![A lock at tt](plots/lock_tt.png)

The schematic core locks at code 20 and 206.42 kHz at tt, against code 12 and 252.10 kHz for the extracted core
(`signoff sim tuned --schematic` at commit d9c77cc, and run A). The master's VC allowance is sized for the
extracted wiring, so the schematic is no longer a stand-in for the tuner's lock.

![Schematic against extracted core at tt](plots/schematic_extracted_tt.png)

## Drawn core

The core is 368 um by 836 um, with zero DRC errors in the kit's deck and an LVS match (run A).

![Drawn core](layout_core.png)

## Not met

- The 4% stretch: ss_cold and ff_hot sit 5.3% off 250 kHz, mostly from the supply and device corner of the
  tuner's ramp (design review, "Review of the tuner's accuracy").
- The CPU figures of the plan (sign-off within 150 core-minutes, a lock within 5 min, a mismatch sample's core
  deck within 30 s), listed in `signoff/pending`.
