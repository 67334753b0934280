# Mismatch decks

The mismatch row of the specification runs the real-number model with figures that short transistor decks
measure on each sample's draw. Two decks supply them, and each figure comes from one deck, so no device is drawn
twice for one figure.

| Deck | Figure | Unit | Meaning |
|---|---|---|---|
| `core_mismatch` | `offset_mv` | mV | comparator with its preamplifier, VC held at 0.4 V on the master at code 9, trip searched on VREF1's source; VC minus VREF1 at the trip |
| `core_mismatch` | `ratio0` ... `ratio31` | ratio | master against slave capacitance at codes 0, 9, 15, 16, 24 and 31, as a plain ratio |
| `core_mismatch` | `bank0_pct` ... `bank31_pct` | % | slave minus master at each code, less its mean over the six codes, over the slave |
| `core_mismatch` | `ramp_error_pct` | % | V(SRC) against VREF2 at the pin, which is the ramp current against VREF2 over the sample's own Rn |
| `resistor_mismatch` | `rn_r1_pct` | % | Rn against the mean of int1's two R1 lines (R1D and R1A), against the nominal ratio |
| `resistor_mismatch` | `rn_r1d_pct`, `rn_r1a_pct`, `rn_pct`, `r1d_pct`, `r1a_pct` | % | the same for each line alone, and each resistor against its nominal |

`core_mismatch` instantiates `core` with its real pins, so the extracted core will be what it sees once the
core is drawn. The bias comes from `bias`, the references from 0.600 V, 0.400 V and 0.2112 V through 100 ohm,
the logic pins through 50 ohm and CMP_CLK with 1 ns edges. VC is the core's test port. A bench switch and
100 ohm drive it, and the switch opens 37 ns before the deciding edge so that VC floats on the master bank as
the held ramp does. The capacitances are taken by AC at 100 kHz with RAMP_INT high, so that M1's drain and the
steering switch load VC as in a ramp, and the master's series source resistance is taken out of the impedance.
The comparator search is 10 halvings of a 10 mV range, which resolves 9.8 uV. A trip at either end of the range
stops the run with an error.

A sample costs 59 s of one core at ss_cold on the extracted core (commit 94f8b8c), against 125 s for the deck
of commit 100baeb. Both figures are the user time of 20 samples run with `-j 3` beside three to five other
ngspice runs on the 8 cores, so a sample alone runs faster and one in CI's full sign-off slower (131 to 160 s
in the run of commit 100baeb). The 20 s given here before was the schematic core's, and the 93 to 97 s of the
benches notes a single extracted run on a loaded machine. The benches notes ("CI's cost") give the changes.

`resistor_mismatch` types Rn as netlisted in `tuner` and R1D and R1A as netlisted in `leapfrog` (same width,
length and segment count). Two extra segments carry `mm_ok=0`, the kit's own switch for a nominal device, so
each ratio is held against its nominal at the same corner. The deck prints both resistances and their nominal
values for the model. `tests/test_generated.py` holds the deck's R1 segments to the ladder's.

Since the model landed, the `mismatch` bench runs both decks on every sample, with the model, and the project's
mismatch rows read their figures from it. The core deck also prints both banks at codes 1, 2, 4 and 8
(`cm_ff_CODE`, `cs_ff_CODE`, with the six codes above) and the ramp current (`ramp_ua`), and skips the
comparator search when its control block sets `core_caps_only`. The bank figures still come from the first six
codes.

## R1 segments of the resistor deck were stale

The resistor deck's R1 lines were 16.48 um segments, while the ladder's have been 17.98 um since the
pre-distortion was set again for the drawn core. The deck was typed to match the ladder of that time and nothing
held it there. We found it while taking the model's R1 from this deck, which would have put the model's R1 8%
under the ladder's. The segments are now 17.98 um, and a test compares them with `cells/leapfrog.spice`. Rn:R1's 3 sigma
range at ss_cold moved from -0.51 to +0.49% to -0.50 to +0.48% (`signoff sim` of `mismatch`, 20 samples, commit
c5b64a2), as the longer segments draw a little less.

## The kit's draws

`kit_draws` checks what the kit does with separate instances and with `m=`. It holds eight 6.32 um MIM units
and eight rppd segments (0.5 um by 16.48 um), one of each with `m=8`, and one of each at nominal.

| Figure, sigma of 20 samples at ss_cold | CI's draw | `--seed 1` | `--seed 2` | Expected |
|---|---|---|---|---|
| MIM unit against unit | 0.214% | 0.211% | 0.173% | 0.224% (0.158% a unit) |
| Sum of eight MIM units | 0.044% | 0.045% | 0.065% | 0.056% |
| One MIM with m=8 | 0.122% | 0.192% | 0.199% | 0.158% if one draw |
| rppd segment against segment | 0.878% | 0.878% | 0.651% | |
| Mean of eight rppd segments | 0.227% | 0.242% | 0.308% | |
| One rppd with m=8 | 0.261% | 0.229% | 0.227% | |

Every MIM and rppd instance draws its own value. A MIM with `m=N` draws once and keeps one unit's relative
sigma, so it is both fully correlated and about the square root of N too wide. An rppd with `m=N` also draws
once, but its sigma is scaled by the square root of N. The two rows `kit_mim_draws` and `kit_rppd_draws` hold
the unit-to-unit sigma above 0.1% and 0.5%, so a kit that gave every instance one draw fails there and never
reads as zero mismatch.

An earlier scratch run with other geometries put the rppd sigma near 2%um over the square root of the area
(0.72% for 0.5 um by 16.48 um, 0.35% for 0.5 um by 65.9 um, 0.27% for 2 um by 16.5 um).

## Results

Rows of the project's own hold the budget of the plan's mismatch sources at 3 sigma of 20 samples at ss_cold.
signoff judges mean plus and minus 3 sigma against the bounds, so each figure is one whose nominal lies near
zero.

| Row | Bound (3 sigma) | CI's draw | `--seed 1` | `--seed 2` |
|---|---|---|---|---|
| `comparator_offset_mismatch` | 1.5 mV | **-4.28 to +4.58 mV** | not measured | **-3.33 to +3.89 mV** |
| `ramp_current_mismatch` | 0.71% | -0.46 to +0.61% | not measured | -0.39 to +0.60% |
| `bank_ratio_mismatch_0` to `_31`, worst | 0.45% | see below | not measured | -0.131% (code 0) |
| `rn_r1_mismatch` | 0.6% | -0.51 to +0.49% | -0.55 to +0.53% | **-0.61 to +0.66%** |

The resistor and kit runs are from commit b12ae03 (CI's draw) and 29a9020 (`make mismatch SEED=N`). The core
runs with `--seed 2` are from 29a9020, whose cells equal b12ae03's. With `--seed 1`, one sample of the core
deck (10011) found no operating point, neither directly nor by the transient fallback, so signoff reported the
core rows as not measured. Giving the bias nodes a nodeset or more iterations did not help, and a node shunt
(rshunt) spoiled the AC measurement of the master, so it was taken out again. All figures are from the
schematic.

### Ramp current

The first run (CI's draw, the V-I amplifier as landed) gave 0.49% sigma, about 1.03 mV over 0.2112 V against
the 0.5 mV budget. Taking the draws off device groups in a scratch copy showed the NMOS mirror of `opamp_ref`
(4 um by 4 um) to set 0.69 mV and the input pair (32 um by 2 um) 0.31 mV. We grew the mirror to 12 um by 12 um
and the pair to 64 um by 2 um. A longer M6 to keep it matched to the mirror cost 20 to 30 degrees of phase
margin, so M6 keeps L = 4 um and its width was set to 19 um, which leaves a systematic error of -0.04% to
+0.10% over the corners (`reference`). Cc went from 1.95 pF to 4.1 pF for the slower mirror pole. The
reference loop's phase margin is now 68.3 degrees at tt and 64.1 degrees at ff_hot (`stability`), and the
ramp current's sigma 0.17% to 0.18%.

With the core drawn again (the transmission-gate tie, M1 moved and the quiet nets), the extracted netlist lists its
devices in another order, so the fixed seeds drew other values. `ramp_current_mismatch` then read 3 sigma -0.61
to +0.75% (sigma 0.226%, mean +0.07%) against 0.71% (20 samples at ss_cold, commit bde9033). Keeping the draws on
one group at a time in copies of the same 20 decks (the kit's `mm_ok=0` on every other device) gave 0.099% for
the pair, 0.111% for the mirror and 0.006% for everything else. We doubled both areas, the pair to 128 um by
2 um and the mirror to 17 um by 17 um (same W/L, so M6 stays matched), and raised Cc from 4.1 to 7.4 pF for
the slower mirror pole. The reference loop's phase margin at ff_hot went from 58.6 to 59.2 degrees (`stability`)
and the systematic error to +0.10%, +0.15% and +0.04% at tt, ss_cold and ff_hot (`reference`, schematic). The
row now reads -0.20 to +0.52% (sigma 0.119%), and the comparator's offset row -1.45 to +1.48 mV, with the same
draws (commit b34d447, extracted core).

### Rn against R1

Rn was one string of four segments, 0.37% sigma on its own, about twice the 0.2% budget for the ratio. It is
now four strings of sixteen segments in parallel, the same segment, so its value and its tracking of R1 over
corners and temperature do not change, and its sigma is 0.07% to 0.11%. The reference bench and the reference
loop's phase margin did not move beyond the figures above.

The rest is R1. Each of int1's lines (twelve segments, 99 um2) draws 0.14% to 0.25%, and the mean of the two
0.15% to 0.21%, which is the whole budget. The row therefore passes with CI's draw and with `--seed 1` and
misses with `--seed 2`. Only wider or longer filter lines can close it, and they move the ladder's
distributed lag and its pre-distortion, so this is not done here. Note that the row is taken against the mean
of R1D and R1A, since both set int1's time constant. Against one line alone (`rn_r1d_pct`) the sigma is 0.20%
to 0.31%.

### Bank ratio

With the extracted core, `bank_ratio_mismatch_0` read -0.60% (3 sigma -0.66 to -0.54%) against 0.45%, rising
steadily to +0.29% at code 31, while `core_track` held the same spread to 0.16%. The deck drove VC and O1 at
once, so the couplings between the master's switched plates and O1 fell out of the master's figure, and the
master's bits read 44 fF light in all. It now drives one bank at a time with the other's plates held, as
`core_track` does and as each bank is used. Over 20 samples at ss_cold every code then reads within -0.23 to +0.22% at 3 sigma
(the `.ci/run` of commit abfef05, extracted core).

The master tracks the slave to 0.02% sigma or better at every code, far inside 0.15%. The plain ratio runs
from 0.964 at code 0 to 0.984 at code 31 at ss_cold, because the master's fixed part is 1.5 sub-units short of
the slave's and takes the VC parasitic out. The mean over codes is removed only in the `bank` figures, and the
model should take the plain ratios against their nominal.

### Comparator offset

The comparator misses by a factor of about 3 (1.2 to 1.5 mV sigma). The same scratch method on the comparator
alone with stiff inputs (CI's draw, 1.12 mV in all) gave:

| Draws kept on | Offset sigma |
|---|---|
| preamplifier pair alone (40 um by 1.25 um) | 0.71 mV |
| preamplifier pair at 80 um by 2.5 um alone | 0.36 mV |
| latch alone | 1.52 mV |
| latch input pair alone (2 um by 1 um) | 0.89 mV |
| latch cross-coupled pairs alone (0.13 um long) | 1.21 mV |
| all, latch devices 4 to 8 times the area | 0.66 mV |
| all, that latch and the larger pair | 0.66 mV |

The latch's own offset, divided by a preamplifier gain of only 5, dominates, and the pair adds 0.7 mV on its
own. Closing it takes both a larger preamplifier pair and a latch with more area behind more gain. The pair
loads VC, so the master's VC allowance in `gen_banks.py` must be taken again with a tuned run, and a larger
latch input kicks harder at the crossing where the kickback already misses (see the crossings notes). The
first attempt left the comparator as it was.

### Comparator offset, attempt 2

The second attempt left the preamplifier's pair and everything else on VC as it was and worked on the latch's
share alone (branch `layout`, commits 5756e57 and 1f75e13). The latch devices have eight times their area, and
longer load strings of the same rppd segment raise the preamplifier's gain. VREF1 got 15.2 pF of MIM inside
the core against the larger latch's kickback (crossings notes, VREF1 decoupling).

| Device | Attempt 1 | Attempt 2 |
|---|---|---|
| Latch input pair XMPL1, XMPL2 | 2 um by 1 um | 16 um by 1 um, 8 fingers |
| Cross-coupled PMOS XMPL3, XMPL4 | 2 um by 0.13 um | 8 um by 0.26 um, 4 fingers |
| Cross-coupled NMOS XMNL3, XMNL4 | 1 um by 0.13 um | 4 um by 0.26 um, 4 fingers |
| Latch tail XMPL0 | 4 um by 0.13 um | 16 um by 0.13 um, 8 fingers |
| Load strings RP, RM | 8 segments of 1 um by 30 um | 14 segments |

The gain from VC to OP minus OM is 7.2 at ss_cold (5.8 at tt, 4.7 at ff_hot) with eight segments and 12.2
(9.8, 8.0) with fourteen. The strings lift OP and OM from 0.27 V to 0.47 V at ss_cold, and the latch's PMOS
input pair then has only about 0.6 V of gate drive. Sixteen segments (gain 13.6) made the latch too slow to
decide, and the cross-coupled devices are 0.26 um long rather than longer for the same reason.

Each step below is `core_mismatch` at ss_cold with CI's draw (20 samples), on the schematic unless the row
says otherwise. The middle rows ran on the working tree between commits d8f6f63 and 5756e57, the extracted
one on a scratch configuration that gave the core its layout.

| Latch area | Load segments | Offset sigma | Mean minus and plus 3 sigma |
|---|---|---|---|
| as landed (attempt 1, commit b12ae03) | 8 | 1.2 to 1.5 mV | **-4.28 to +4.58 mV** |
| 4 times (8 um by 1 um pair) | 12 | 0.553 mV | **-1.63 to +1.69 mV** |
| 8 times | 12 | 0.490 mV | **-1.43 to +1.51 mV** |
| 8 times | 14 | 0.452 mV | -1.35 to +1.36 mV |
| 8 times, commit 5756e57, schematic | 14 | 0.450 mV | -1.33 to +1.37 mV |
| 8 times, commit 1f75e13, extracted core | 14 | 0.43 mV | -1.16 to +1.42 mV |

`comparator_threshold` on commit 5756e57 (schematic) read a shift of 0.069 mV at tt, 0.054 mV at ss_cold and
0.279 mV at ff_hot against 0.5 mV. But the first typical lock of the macro with that core (`tuned`, tt,
extracted) stopped at code 14 with the held ramp at -6.70 mV, and -1.22 mV at the code above, so the
comparator had not tripped with VC 1.2 mV below VREF1. The lock margins failed, and the attempt was not kept.

### Comparator offset, attempt 3

The third attempt takes attempt 2's comparator and VREF1 decoupling onto the present tuner and master bank
(commits ad7e469 and 83b6c6b, which draw the latch row, the loads and the VREF1 row on the new track order),
and adds an output equalizer to the preamplifier (commit d1eed3f, comparator notes). The master's allowance
was then taken again (commit 00b80f3).

#### Cause of the in-situ offset

A scratch deck runs one reset, one 153.8 ns ramp at a fixed code, the hold and one strobe on the extracted core,
with VREF1 through 100 ohm and VC floating on the master as in a lock. It bisects VREF1's source in six steps and
reads VC minus VREF1 at the strobe where CMP_OUT changes (the in-situ trip) and OP minus OM just before the
strobe. The offset column is `comparator_offset` (VC held, one strobe after a reset), extracted. For commit
83b6c6b it is a `signoff sim` run on a copy of that commit's tree, which read -0.0365 mV at ss_cold.

| Comparator, commit | Corner, code | In-situ trip | OP minus OM at the strobe | `comparator_offset` |
|---|---|---|---|---|
| attempt 2 ported, 83b6c6b | tt, 14 | **-2.65 to -2.69 mV** | +19.6 mV with VC 1.21 mV below VREF1 | -0.022 mV |
| with equalizer, d1eed3f | tt, 14 | +0.04 to +0.08 mV | -9.4 mV with VC 1.19 mV below VREF1 | -0.008 mV |
| with equalizer, d1eed3f | ss_cold, 10 | -0.02 to -0.07 mV | +26.4 mV with VC 2.93 mV above VREF1 | -0.022 mV |
| with equalizer, d1eed3f | ff_hot, 20 | +0.06 to +0.15 mV | -17.2 mV with VC 2.60 mV below VREF1 | +0.017 mV |

Without the equalizer, OP minus OM still had the sign of VC above VREF1 one clock after the ramp stopped. It
fell from 216 mV at the end of the ramp through 79 mV 18 ns later to 19.6 mV at the strobe, a time constant of
about 19 ns, where a static gain of 9.8 would give -11.9 mV. At ss_cold the same deck read +81.8 mV with VC
2.87 mV above VREF1 against about +35 mV static. The fourteen-segment loads and the eight-times latch pair
slowed the preamplifier by about three times (comparator notes, Output equalizer), and the static benches
hold VC still, so they never see it. The latch's kickback and VREF1's source were not the cause, because the
same latch with the same VREF1 trips within 0.1 mV of its static offset once the outputs are equalized.

#### Lock, kickback and mismatch

| Run | Commit | Corner | Figure |
|---|---|---|---|
| `tuned`, extracted core, allowance 18.56 | d1eed3f | tt | code 14, held ramp **-0.11 mV** at code 14 and +2.84 mV at code 15 |
| `tuned`, extracted core, allowance 19.13 | 00b80f3 | tt | code 14, held ramp -1.55 mV at code 14 and +1.46 mV at code 15, 248.3 kHz |
| `tuned`, extracted core, allowance 19.13 | 00b80f3 | ss_cold | code 9, held ramp -10.14 mV at code 9 and +1.10 mV at code 10, 238.7 kHz |
| `tuned`, extracted core, allowance 19.13 | 00b80f3 | ff_hot | code 20, held ramp -3.86 mV at code 20 and +1.47 mV at code 21, 261.1 kHz |
| `tuned`, main's comparator, allowance 18.56 | ebe6ec7 | tt | code 14, held ramp **-0.15 mV** at code 14 and +2.58 mV at code 15 |
| `comparator_threshold`, schematic | d1eed3f | tt, ss_cold, ff_hot | shift 0.074, 0.059 and 0.270 mV |
| `core_mismatch`, extracted core, 20 samples, CI's draw | 00b80f3 | ss_cold | offset sigma 0.394 mV, mean minus and plus 3 sigma -1.14 to +1.22 mV |

The comparator now trips on the right side of VREF1 in the lock. With the allowance of 18.56 sub-units the
lock misses `lock_margin_below`, and so does the comparator of commit ebe6ec7, so that miss is not the
comparator's. In a lock the held ramp at code 14 sits about 1.1 mV higher than after a single ramp from reset
(-1.19 mV), and the step from code 15 to code 14 is 2.95 mV against 4.83 mV after single ramps. In the lock
with 18.56 sub-units the held ramp fell by 2.3 to 3.0 mV wherever the count turned bit 0 off (19 to 18, 17 to
16, 15 to 14) and by 6.0 to 6.4 mV wherever it turned bit 0 on (18 to 17, 16 to 15). The cause was not looked
into. The allowance went up by 0.57 sub-units to 19.13, which centres the typical lock between the two margins.
With the lock's code step, held ramps of -1.5 mV and +3.4 mV cannot both be had.

The offset row is met on the extracted core, with 0.28 mV to spare. The equalizer is open in
`core_mismatch`, so the row sees the same comparator as attempt 2 did (-1.16 to +1.42 mV on its own layout).
In a lock, however, the preamplifier reaches only 0.74 to 0.8 of its static gain by the strobe, so the latch's
share of the offset is a quarter to a third larger there than the row shows. The same run read the master
against the slave at code 0 at -0.68 to -0.56%, still outside 0.45% (-0.66 to -0.54% in the .ci/run of commit
20d1a46), and the ramp current at -0.42 to +0.59%, against 0.71%. With the allowance at
19.13, ss_cold and ff_hot lock at 238.7 and 261.1 kHz, inside the 235 to 265 kHz row but outside the 4% stretch
row. `tuned` was not run at those corners with 18.56 sub-units, so whether the allowance moved their codes is not
known.

## Planted bank fault

`tests/faults/master_bit_short.patch` drops one of bit 3's sixteen master units, a slip that a hand edit of
the bank could make. Applied to a copy of the tree at fee999b, `bank_match` read a flatness of 1.30%, 1.29% and
1.35% at tt, ss_cold and ff_hot against 0.3%, so the `[[fault]]` entry names `spec:bank_flatness`. The clean
tree reads 0.071%, 0.065% and 0.128%. The bench takes about 2 s a corner.

Since the plate ties the clean tree had missed the row (see the drawn core notes, "Bank flatness on the
schematic"). With the junction make-up MIMs of commit f4f091b it reads 0.010%, 0.270% and 0.282%, and the
fault applied to that commit reads 1.215%, 0.954% and 1.506%.

## The draws after the junction make-up MIMs

The five MIMs that commit f4f091b adds to the master change the order in which the kit draws each instance's
mismatch, so the same fixed seeds give other samples. `signoff sim signoff/daybreak.toml core_mismatch --corner
ss_cold -j 4` on that commit (20 samples, extracted core) reads the comparator offset at -1.38 to +1.28 mV
(sigma 0.444 mV) against 1.5 mV, the ramp current at -0.23 to +0.51% against 0.71%, and the master against the
slave, mean over codes removed, at -0.14 to +0.24% against 0.45%. Commit abfef05 had read -1.45 to +1.48 mV,
-0.20 to +0.52% and -0.23 to +0.22%. The offset row's margin is thus a matter of the draw as much as of the
circuit: with 0.444 mV sigma from 20 samples, the estimate of 3 sigma has a standard error of about 0.2 mV.
