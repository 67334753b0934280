# Real-number model

The model is the tuner's lock and the ladder's corner written as their equations in SystemVerilog, around the
controller's own RTL. It runs in Icarus (`make model`, or a bench through `benches/model.py`). Every run reads one
parameter file that its bench wrote for that run, and nothing is kept between runs.

| File | Content |
|---|---|
| model/daybreak_params.sv | reads `name = value` lines; a missing, repeated, unknown or garbled line stops the run |
| model/tuner_model.sv | ramp and comparator: VC at VCM while RAMP_RST is high, a ramp of VREF2·(1 + ε_I)/Rn into the master while RAMP_INT and TUNE_EN are high, a decision against VREF1 plus the offset 1 ns after CMP_CLK rises |
| model/ladder_model.sv | the leapfrog's −3 dB corner at a slave code, times the filter-error factor |
| model/daybreak_model.sv | one wake of `daybreak_ctrl` around the tuner model, the corner at the locked code; a yield mode runs one wake for each drawn tuner |

## Equations

A window of four clocks ends the ramp at VCM − VREF2·(1 + ε_I)·T/(Rn·C_m(code)), with T taken from RAMP_INT's
own edges. C_m is the master's capacitance at code 0 plus each set bit's step, both from the core deck, so an
off bit's plate term is in the figure (D2). The counter is the RTL's. The ladder is solved at each frequency as
six complex nodal equations: each integrator has its virtual ground at −OUT/A with A = a0/(1 + s·a0/ω_t), and
each inverter gives OUT = −IN/(1 + 2/A). R2 is 29/12 of R1, as the lines are drawn, and every slave is
C_s(code), taken bit by bit from int1's bank in the core deck. The corner is the first frequency 3 dB below the
gain at 10 kHz, found by 1% steps and 40 halvings, times the filter-error factor k (D5).

## Parameters and where they come from

Every model bench runs these decks at its own corner and hands the figures to the model. The core deck and the
held-code AC see the extracted core; the resistor and op-amp decks are schematics.

| Parameter | Deck | How |
|---|---|---|
| `cm0_f`, `cm_bit0_f` to `cm_bit4_f` | `core_mismatch` | master at codes 0, 1, 2, 4, 8 and 16 by AC at 100 kHz on VC |
| `cs0_f`, `cs_bit0_f` to `cs_bit4_f` | `core_mismatch` | int1's slave at the same codes, by its virtual ground's current |
| `eps_i` | `core_mismatch` | V(SRC) against VREF2, the ramp current against VREF2 over the deck's Rn |
| `offset_v` | `core_mismatch` | trip of the comparator with VC floating on the master at code 9 |
| `rn_ohm`, `r1_ohm` | `resistor_mismatch` | the `mm_ok=0` segments (nominal), or the drawn lines in a mismatch sample |
| `a0`, `gbw_hz` | `opamp_gbw` | `opamp` on its own `bias`, open loop, int1's load |
| `k_filter` | held-code AC of the macro | the transistor ladder's corner at code 16 over the model ladder's at code 16 |

The factor is taken at code 16, the middle of the range, so that the model's corner at a locked code is a
prediction and not the same AC read twice. It is 1.0314 at tt, 1.0246 at ss_cold and 1.0369 at ff_hot (runs
below). The core deck gives ten codes, so codes 9, 15, 24 and 31 check the bitwise sum. In the agreement
bench's decks at tt the master's sum is off by 0.8, 12, 7 and 22 fF at those codes (0.3% at code 31), and the
slave's by under 0.02 fF. The ramp current that the core deck measures and VREF2·(1 + ε_I)/Rn from the two decks
agree within 0.01% there.

## Benches

- `agreement` (tt): the block figures, one model wake, then a lock and AC of the macro as `tuned` runs them.
- `spread` (tt): the model at Rn and R1 scaled together by 0.75 to 1.25 in 0.5% steps, which crosses every code
  boundary (the least step of C is 1.9%, at code 31). It writes `spread.csv` and prints the worst corner error
  against 250 kHz and the code range.
- `mismatch` (ss_cold, 20 samples): the nominal figures of the corner (k, the op-amp, R1 and the slave at code
  16, for which the core deck stops early) come from decks whose header has each `_mismatch` section replaced by
  its plain twin, so they carry no draw. The
  sample's own core and resistor decks give the offset, ε_I, both banks and Rn and R1. The model's filter is
  then int1's drawn R1 and slave with the nominal k and op-amp. The bench prints the figures of the project's
  mismatch rows from the same two decks, so those decks run once a sample in CI.
- `yield` (every corner, stretch): the block figures of the corner, then four core decks and twenty resistor
  decks with their own draws (seeds 1001 to 1004 and 1001 to 1020). Their sigmas set 1,000 tuner samples (numpy
  seed 7): the offset and ε_I absolute, the master's fixed part and each bit by the sigma of its ratio to the
  slave's, and Rn by the sigma of Rn:R1. The filter stays at the block figures. So the offset, ε_I and bank
  sigmas rest on four transistor samples each, and Rn:R1 on twenty. A sigma from four samples is uncertain by
  about 40% either way, so the yield is a coarse estimate.

## Results

From `signoff sim signoff/daybreak.toml agreement spread mismatch yield flow logicbench -j 7` at commit c5b64a2,
with the mismatch row from `signoff sim` of `mismatch` at commits ce0c759 and 1f30301 (the same figures) and the
four-deck yield from `signoff sim` of `yield` at commit 1f30301. Model figures come from the extracted core's
block decks; the transistor lock and AC are of the macro with the extracted core.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Locked code, model and transistors | 12 and 12 | | |
| Tuned corner, model and transistors | 251.17 and 252.10 kHz (0.37%) | | |
| Held ramp against VREF1 at the locked code, model and transistors | -2.79 and -2.69 mV | | |
| Filter-error factor at code 16 | 1.0314 | 1.0246 | 1.0369 |
| Spread over R·C from -25% to +25%: worst error, code range | 3.45% at +24%, codes 4 to 25 | | |
| Mismatch row, 20 samples: codes, corners (commits ce0c759 and 1f30301) | | 7 and 8, 236.00 to 243.61 kHz | |
| Yield of 1,000 samples within 6% | 100% (251.17 kHz) | 100% (237.04 to 243.91 kHz) | 100% (257.28 to 263.40 kHz) |
| Sigmas behind the yield, five core decks: offset, ramp current, Rn:R1, worst bank bit | 0.47 mV, 0.089%, 0.19%, 0.19% | 0.47 mV, 0.090%, 0.19%, 0.18% | 0.54 mV, 0.089%, 0.19%, 0.19% |
| The same from four core decks (commit 1f30301), with the same yields and corners | 0.53 mV, 0.095%, 0.19%, 0.21% | 0.53 mV, 0.094%, 0.19%, 0.20% | 0.62 mV, 0.097%, 0.19%, 0.22% |

All 1,000 yield samples at tt lock at code 12, so the tuner's mismatch, about 0.5 mV against 2.3 to 2.8 mV from
the held ramp to either code edge, never moves the typical code. At ss_cold the mismatch row's samples lock at
code 8 or 7 (a sample's offset or ramp current moves the lock), and the lowest corner, 236.00 kHz, is 0.4% inside
the band. It is the same code 8 as the transistor lock at ss_cold (236.79 kHz), with int1's drawn R1 and slave
on top.

## Problems met

- **The resistor deck's nominal segments are not the plain corner's.** Under a mismatch sample's header the
  `mm_ok=0` segments read R1 0.11% and Rn 0.13% above the same segments under the plain header (121.29 against
  121.15 kohm at ss_cold), so a filter-error factor taken against them came out 0.12% high (1.0258 against
  1.0246). The `mismatch` bench now also runs the resistor deck on the plain header for the factor, as `yield`
  and the other model benches do. The ratio Rn:R1 is unaffected, since both nominal segments move together.
- **The core's source node is flat in the extraction.** The core deck probes `xcore.xtune.src`, which signoff
  renames in a plain deck but a command bench must rename itself: on the extracted core the node is
  `xcore.xtune_src`. `benches/model.py` does so when the netlist holds that node.

## Tests

`tests/test_model.py` checks a known ramp and offset against a code computed by hand (12, and 14 and 10 with
the offset at +10 and −10 mV), a crossing at 31 and none by 0, a doubled R·C that moves the code from 29 to 1,
the ladder against an independent numpy solution, the factor, the yield count and every kind of bad parameter or
draws file. `tests/test_model_benches.py` checks the spread's worst pick in both orders, the yield's sigmas and
draws against known answers, and the header that draws the devices.
