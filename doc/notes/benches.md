# Testbench notes

These notes record the testbench failures met while running the macro's benches, with their cause and fix.

## Clock edges counted at the PD release

The first `wake` run at typical counted two edges of the gated clock while PD was high. Both fell on the very
time step at which PD was released. The control script moved PD with `alter` on a series DC source, which gives
an edge of zero length, and with a 5 ns maximum step the release and the first gated clock edge after it landed
in the same step. The clock gate itself was not at fault.

We put 10 pF of pin and trace behind the 50 ohm PD source, so every PD edge has a 0.5 ns time constant that
the simulator must follow. PD now also starts at 0 V and rises with the supply, so the bench leaves that first
rise out when it finds the PD pulses.

## Leakage report refused by OpenSTA

`powerdown` asked OpenSTA for the logic's leakage with `set_power_activity -global -activity 0` and no clock.
OpenSTA 3.1 refuses an activity without a clock (Error 307), so no power report came out and the bench failed.
The leakage views are now read with `-density 0`, which needs no clock. The parse of the report's Total row and
the choice of the worst view have their own tests on recorded reports in `tests/cases/`.

## Clock edge counted at a release, again

The first `wake` run at ss_cold with `xtrtol=3` (see below) counted one gated clock edge while PD was
high. It fell on the step in which PD crossed mid-supply at the third release: PD went from 0.59 V to 0.25 V and
CLK_GATED from 0 to 0.57 V in the same 0.4 ns step, and both events were timed at the end of the step. Within
the step, PD crossed 15% of the way in and the clock 94% of the way in, so the edge came after the release,
which is what the gate does when CLK is high at the release. `wake` now times every PD crossing and clock edge
by interpolation inside its step. The same record, measured again, counts no edge.

## Lock deck

Every lock-based command bench (`tuned`, `tuned_vcm`, `wake`, `power`, `powerdown`, `noise`, `thd`) starts from
`benches/lock.sp`, a plain ngspice deck of the whole macro with its logic: supply ramped with PD high,
references through 100 ohm, the bench half-bridge and ADC load, the 26 MHz clock through 50 ohm with 1 ns edges,
and PD released at 1 us. Run alone (`signoff sim signoff/daybreak.toml lock --corner tt`) it locks once and prints
the code and the lock time (code 15, 8.92 us at tt, commit b2de064). The command benches read it through
`frontend.lock_deck`, which swaps its cell includes for the corner's netlists and `frontend.PARENTS`, puts each
line that a bench changes (PD's source, the lower bridge arm, VCM's source) in place of the deck's line of the
same name, and writes the bench's own control block.

## Run times

We timed every lock-based bench with `signoff sim signoff/daybreak.toml BENCH --corner X`, before (commit 033a362)
and after (commit b2de064). Two of our runs went at a time and other sign-off runs shared the 8 cores (load average
about 7), so wall times scatter by about 10% between runs of the same deck. The time points of a record do not
scatter, and show what the changes saved.

| Bench | Corner | Before | After | Record before | Record after |
|---|---|---|---|---|---|
| `tuned` | tt | 208 s | 211 s | 10.42 us, 19,089 points | 9.97 us, 18,346 points |
| `tuned` | ss_cold | 255 s | 289 s | 12.27 us, 23,800 points | 11.82 us, 23,017 points |
| `wake` | tt | 526 s | 529 s | 31.04 us, 55,059 points | 28.04 us, 49,717 points |
| `wake` | ss_cold | 752 s | 733 s | 34.73 us, 65,804 points | 31.73 us, 60,127 points |
| `power` | tt | 219 s | 234 s | 12.92 us | 11.42 us, 20,716 points |
| `power` | ss_cold | 295 s | 296 s | 14.77 us, 28,085 points | 13.27 us, 25,517 points |
| `noise` (at 85 C) | tt | 201 s | 216 s | 10.73 us | 10.28 us, 19,500 points |
| `noise` (at 85 C) | ss_cold | 293 s | 254 s | 12.58 us, 24,572 points | 12.13 us, 23,780 points |
| `thd` | tt | 276 s | 220 s | 10.42 us lock, 250 us sine (12,508 points) | 9.97 us lock, 150 us sine (7,508 points) |
| `thd` | ss_cold | 301 s | 298 s | 12.27 us lock, 250 us sine | 11.82 us lock, 150 us sine (7,508 points) |
| `powerdown` | tt | 27 s | 24 s | 6 us | 6 us, 4,222 points |
| `powerdown` | ss_cold | 27 s | 22 s | 6 us, 4,129 points | 6 us, 4,129 points |
| `tuned_vcm` (two locks) | ss_cold | | 544 s | | 2 x 11.82 us |

Every figure that these runs printed is the same before and after: the codes, held ramps and corners, the
wake-up times (8.93 us at tt, 10.76 us at ss_cold) and their lock repeat and clock edges, the power
(0.790 and 0.7899 mW at tt), the noise, the distortion and the power-down current.

The changes, none of which alters what a row measures:

- The lock record of `tuned`, `tuned_vcm`, `noise` and `thd` ends 50 ns after LOCKED rises, not 0.5 us. These
  benches read only the code and the held ramps, which are in place when LOCKED rises.
- `power` averages the supply current from 0.5 us to 1.5 us after LOCKED, not from 2 us to 3 us. At tt the
  analog current settles within 0.25 us of LOCKED: 1 us windows starting from 0.25 us to 2 us after it read
  0.7539 to 0.7541 mW (record of the 033a362 run).
- `wake` cuts the second tune short 5 us after its release (four steps past the bias wait, was 6 us) and keeps
  2 us after the last lock (was 4 us). The settled value of VOUT comes from a DC operating point of the analog
  macro with the locked code held, so it no longer depends on where the record ends. At ss_cold the code change
  at the lock moves VOUT by up to 5.2 mV against a 7.0 mV band, with a hump about 2 us after the lock, which the
  record still covers. `tail_error_mv` prints the record's last point against the DC value (2.27 mV at ss_cold,
  1.46 mV at tt).
- `thd` runs three periods of 20 kHz, not five. The first takes the start-up from the operating point and the
  last two are analysed, as before.
- Each deck saves only the nodes that its bench reads (the tt lock record went from 3.7 MB to 2.7 MB).

These save 4% of the points of a lock and 9% of the wake-up record, which is less than the scatter of a wall
time on a loaded machine. The wake-up bench at ss_cold stays the longest, at about 12 min on its own.

## Tried and left out

- XSPICE devices make ngspice cut trtol to 1. We ran the tt lock at commit 53ccd88 with KLU and the option line
  changed. With `xtrtol=3` it took 139 s against 186 s, and with `xtrtol=7` 106 s, on half the points (9,858
  against 18,341). Against a run at reltol=1e-4 the held ramps moved by 0.05 to 0.08 mV at 3 and by 0.22 mV at 7,
  where the default deck stays within 0.003 mV. At ss_cold through 1 kohm of VCM source the `xtrtol=3` lock stopped
  on a time step too small at the strobe of code 12, where the default deck runs through and locks at 11. At tt
  through 1 kohm it locked at 15, where the default deck locks at 16. A lock that can stop, or land a code apart,
  on numerics is a loss, so trtol stays at 1.
- KLU in place of the default sparse solver ran the tt lock in 186 s against 211 s (same points, different load)
  and printed singular-matrix warnings at the bias's gated node `xbias.pdi`. Its ss_cold run through 1 kohm with
  `xtrtol=3` stopped at the same instant as the sparse one, so that stop was not the solver's. KLU is left out on
  the schematic. On the extracted core the lock deck now uses it (see "Sign-off time with the extracted core").
- KLU in the decks that start from an operating point, on the extracted core (`signoff sim` at ss_cold, the
  benches of commit 38f79f5). It took `core_mismatch` from 89 s to 55 s a run and `stability` from 3.6 to 2.1 min, and the AC of `tuned` from 13 to 7 s, but it moved figures.
  The first mismatch sample of `core_mismatch` at ss_cold read an offset of +0.122 mV against -1.040 mV, a bank
  figure at code 0 of -0.5754% against -0.5808% and a ramp error of -0.25029% against -0.25030% (the second
  sample was the same). `thd` at ss_cold read -79.686 dB against -79.709 dB, where reltol=1e-5 reads -79.708 dB.
  The operating points differ. In that sample's first strobe the default solver starts the comparator's latch
  balanced (`xcore.xcmp_q` 0.526 V, `xcore.xcmp_qb` 0.531 V) and the master's off plate `xcore.xmast_m4` at 0 V,
  where KLU starts the latch set (1.08 V and 0 V) and the plate at 0.392 V. In the held decks KLU reports a singular
  matrix at the filter's floating bank plates (`xdut.xfilt.xb3.p2`) before gmin stepping. These decks keep the
  default solver. ngspice also refuses `.noise` under KLU.

## Wake-up record too short with the extracted core

The first sign-off run with the extracted core (commit ed607da) failed `wake` at tt and ss_cold with "the record
ends before it settles". The slave banks take the locked code at the lock, and the filter rings after that step
with a period of about 5 us. The record kept only 2 us after the last lock, and at tt VOUT was still 10 mV off its
DC value (0.7037 V) at the end, against a band of 7 mV. The record then kept 8 us after the last lock. On the
schematic the same step had settled inside 2 us, so the shorter record had passed there.

Since commit ad85489 the record keeps 5 us after the last lock, and the bench fails where VOUT lies more than half
the 1% band off its settled value anywhere in the record's last microsecond (`end_band_share`). In the `.ci/run` of
that commit (extracted core) the share read 0.274 at tt, 0.087 at ss_cold and 0.199 at ff_hot, and the wake-up
times 12.06, 11.15 and 8.085 us, against 12.06, 11.15 and 8.09 us with the 8 us record (`.ci/run` of commit
1676185).

## Sign-off time with the extracted core

`signoff run` hands its simulations to 8 workers in the order of the rows, the specification's rows first and then
the project's own in the order of `signoff/daybreak.toml`. Each worker runs one ngspice at a time, and a run waits
for a free worker, so the sign-off ends with whichever run ends last. Its length is set by the longest run and by
how late the long runs start.

We timed single runs with `signoff sim` on the extracted core, at commit 06cb332 (before) and with the lock deck on
KLU and `tuned_vcm` split (after, the benches of commit 7cb3937). The after runs of `wake`, `tuned_vcm` and `thd` also
had their operating-point decks on KLU, which was then taken out again (see "Tried and left out"). Up to three of our
runs went at a time while other work shared the 8 cores, with a load average of 6 to 9, so wall times scatter by
about 10%. The point counts do not scatter.

| Bench | Corner | Before | After | Record |
|---|---|---|---|---|
| `wake` | ss_cold | 26.2 min | 21.2 min | 72,248 and 72,246 points over 36.5 us |
| `tuned_vcm`, both sources | ss_cold | 18.8 min in one run | 6.9 and 6.6 min in two runs | 23,667 and 23,663 points a lock (10 nF) |
| `tuned`, lock alone (after by hand, on the deck that `signoff sim` wrote) | ss_cold | 8.0 min | 6.9 min | 23,702 and 23,722 points |
| `thd` | ss_cold | 10.1 min (lock 8.5, sine 1.6 min) | lock 6.4 min, sine as before | |
| `power` | tt | 8.2 min | 5.5 min | |
| `noise` (at 85 C) | tt | 7.5 min | 5.9 min | |
| `stability` | ss_cold | 3.6 min | unchanged | 26 AC sweeps |
| `core_mismatch` | ss_cold | 93 to 97 s a run | unchanged | 12 transients of 5.1 to 7.2 s |
| `comparator_threshold` | ss_cold | 2.0 min | unchanged | schematic |
| the other eight benches | ss_cold | 1.0 min in all | unchanged | schematic |

The `.ci/run` of commit 20d1a46 spent 1776 s in the macro's spec check. Two runs set that length:

- The wake-up record at ss_cold is the longest run by far. It is the fifth run of the list, so it starts at once.
- `tuned_vcm` locked through both VCM sources one after the other, in one run of about 19 min. As the 27th run of
  the list it could start only once about ten shorter runs had ended, some 11 min in by the model below, so it
  ended last.

A model of the list (8 workers taking the runs in order, with the times above and estimates for the corners not
timed) gives 30.5 min against the 29.6 min of that run, and about 190 core-minutes of runs.

The changes, none of which alters what a row measures:

- The lock deck asks for KLU in place of the default sparse solver, so every lock of `tuned`, `tuned_vcm`, `wake`,
  `power`, `powerdown`, `noise` and `thd` uses it. A lock starts from `uic`, with no operating point, and the digital
  events set its time steps, so KLU takes 13% to 20% off a lock with the same points. The decks that start from an
  operating point keep the default solver (see "Tried and left out").
- `tuned_vcm` takes its VCM source from the row's conditions `vcm_ohm` and `vcm_farad`, so the rows
  `vcm_source_corner` and `vcm_decoupled_corner` are two runs that go side by side. Each run writes the deck that
  the bench wrote before for that source.
- The two VCM source rows come first among the project's own rows, so their runs are the 18th and 19th of the list.

With these changes the model gives 21.2 min, set by the wake-up record at ss_cold alone, and about 161
core-minutes of runs (20 min on 8 cores).

The figures that the runs printed, before and after:

| Bench | Corner | Figures | Before | After |
|---|---|---|---|---|
| `wake` | ss_cold | first and last code, spread, lock, settle, clock edges, wake-up, tail error | 11, 11, 0, 10.14 us, 9.65 us, 0, 10.14 us, 0.653 mV | the same |
| `tuned`, lock alone | ss_cold | code, lock, held ramps | 11, 10.16 us, -3.820 mV, 2.996 mV | 11, 10.16 us, -3.818 mV, 2.996 mV |
| `tuned_vcm`, 200 ohm and 20 pF | ss_cold | code, held ramps, fc, fc with the bench's VCM | 11, -4.962 mV, 1.87 mV, 235.68 kHz, 236.11 kHz | 11, -5.007 mV, 1.887 mV, 235.68 kHz, 236.11 kHz |
| `tuned_vcm`, 200 ohm and 10 nF | ss_cold | the same | 11, -5.672 mV, 1.137 mV, 236.91 kHz, 236.11 kHz | 11, -5.721 mV, 1.156 mV, 236.91 kHz, 236.11 kHz |
| `thd` | ss_cold | code, output swing, THD | 11, 302.2 mVpp, -79.71 dB | 11, the same sine deck |
| `power` | tt | code, analog, logic, total | 15, 0.7542 mW, 0.036 mW, 0.7902 mW | the same |
| `noise` (at 85 C) | tt | code, output noise, input noise | 14, 273.8 uVrms, 27.34 uVrms | the same |

The held ramps through the VCM sources moved by up to 0.05 mV, which is the numerical noise of that figure at
reltol=1e-3. The 10 nF lock with the default solver and reltol=0.99e-3 in place of 1e-3 read -5.710 mV and
1.149 mV, and with KLU at 0.99e-3 -5.712 mV and 1.149 mV (against -5.672 and 1.137 mV with the default solver, and
-5.721 and 1.156 mV with KLU, at 1e-3), so a 1% change of a tolerance moves them as far as the solver does. Through
the bench's 100 ohm the solver moved them by 2 uV. The codes, lock times and corners did not move.

We ran `.ci/run` once on the changed tree (commit 7cb3937, in a work tree rather than a fresh clone). It took
28 min 20 s, of which the macro's spec check took 1560 s, while other work held the load average near 10 on the 8
cores. The wake-up record at ss_cold ran 1558 s and set the whole spec check, and the two runs of `tuned_vcm` ended 18 and 21 min in. The
verdicts were those of the 20d1a46 run (SIGNOFF PASS for the core, SIGNOFF OPEN for the macro with the same open
rows), and every figure in the Results table of the README came out the same, including the mismatch rows' 3 sigma
spans. With nothing else on the machine the wake-up record at ss_cold takes about 21 min, so we expect about 25 min
for `.ci/run`.

With the transmission-gate tie, the third comparator and the larger `opamp_ref`, `.ci/run` on a fresh clone of
commit abfef05 took 27 min 19 s on 8 cores with nothing else running, within the 30 minutes CI allows.

With the master's junction make-up MIMs, `.ci/run` on a fresh clone of commit 1676185 took 28 min 58 s on 8 cores
with nothing else running, of which the macro's spec check took 1545 s. That is within the 30 minutes CI allows,
with about a minute to spare; the next bench added to CI must come with a shorter one.

## CI's cost

`.ci/run` on a fresh clone of commit ad85489, with an empty HOME on 8 cores and nothing else running, took
21 min 46 s (1306 s), against 32 min 7 s for commit 100baeb. The macro's spec check took 1270 s, the core's
sign-off ended SIGNOFF PASS about 3 min in, the macro's SIGNOFF OPEN with only the model issue's rows open, and
116 tests passed. The simulations of the macro's spec check took 150.9 core-minutes, against 217; with the
core's spec check (6.7) and its layout checks (under 0.5) all of sign-off took about 158 core-minutes. The 25 min
is met; the 150 core-minutes is not, by about 8 (see "Tried and left out" below, and the second run after the
table).

Each figure is the span from the first to the last file written in each run folder under
`build/signoff/daybreak/spec`, summed over a bench's runs. It is wall time under the load of the whole sign-off,
not the time of a run alone: the typical lock of `tuned` took 294 s alone beside three other ngspice runs
(deck of this run, rerun in a scratch folder), and 7.7 min in CI. The ss_cold lock alone took 318 s on one
thread, against the plan's 5 min for a lock, and a core mismatch sample 34 s alone against its 30 s; both stay in
`signoff/pending` with the 150 core-minutes.

| Bench | Runs | Core-minutes, 100baeb | Longest, 100baeb | Core-minutes, ad85489 | Longest, ad85489 | What changed |
|---|---|---|---|---|---|---|
| `wake` | 3 | 73 | 28.5 min at ss_cold | 56.9 | 21.1 min at ss_cold (tt 17.6, ff_hot 18.1) | record keeps 5 us after the last lock, was 8 |
| `core_mismatch` | 20 | 48 | 131 to 160 s a sample | 14.1 | 35 to 53 s a sample | search over 10 mV in ten halvings on the same 9.8 uV grid, 52 ns strobe transient with a 1 ns step ceiling, `noopiter` |
| `tuned` | 3 | 25 | 10.2 min at ss_cold | 24.2 | 9.4 min at ss_cold | none |
| `tuned_vcm` | 2 | 18 | 9.2 min | 15.8 | 7.9 min | none |
| `stability` | 3 | 16 | 6.3 min | 8.3 | 3.0 min | `noopiter` on the loop gains |
| `thd` | 1 | 11 | 11.2 min | 9.1 | 9.1 min | none |
| `power`, `noise` | 2 | 16.5 | 8.4 min | 15.6 | 8.1 min | none |
| `comparator_threshold` | 3 | 7.5 | 2.6 min | 5.3 | 2.0 min | search as `core_mismatch` |
| the other benches | 54 | 2 | | 1.7 | 1.0 min (`powerdown`) | none |
| all | | 217 | | 150.9 | | |

The benches that did not change came out 3% to 17% shorter than in the 100baeb run (`tuned` 25 against 24.2,
`tuned_vcm` 18 against 15.8), which is how far the load of the other runs moves a span. The cuts that the changes
themselves made are larger than that: `core_mismatch` 34 core-minutes, `stability` 7.7, `wake` 16 (of which the
three shorter tails account for about 6 by their share of the record, and the rest lies within what the load
moves a span), `comparator_threshold` 2.2. The length of the spec check is still set by the wake-up record at ss_cold, which
starts at once as the fifth run of the list.

`.ci/run` now starts the core's sign-off beside the macro's, where it ran before it, so the core's extraction,
layout checks and 6 runs share the first minutes with the macro's and no longer wait in front of them.

The same clean-clone run of commit ad85489 on another 8-core host of this workplace, with an 8 MiB shared cache
against 32 MiB here, took about twice as long a simulation (`tuned` at ss_cold 19.6 min, `thd` 23.1 min), and
a 30 min time-out stopped all three wake records, so that CI failed.

The same happened in the clean-clone `.ci/run` of commit ea960f2 on another 8-core host (32 MiB shared cache),
where `tuned` at ss_cold took 15.9 min. On that host `signoff sim signoff/daybreak.toml tuned --corner ss_cold`
at commits ea960f2 and 82b9563, run side by side, took 13.1 and 13.0 min with the same figures, their lock deck
12.8 min (5.3 min alone on the host of ad85489). All three wake records stopped at 30 min with "ngspice ran past 1800 s", which was
`benches/frontend.py`'s own time-out on every ngspice run, not signoff's (wake has `minutes = 30`, then doubled
by `patience = 2`). The bench's own time-out is gone, so signoff's time-out for each bench (its minutes times
patience) is the only one, and it ends the bench's ngspice with it. `signoff/daybreak.toml` now triples every
bench's time-out (`patience = 3`). No deck and no figure is affected. The clean-clone `.ci/run` of commit 714b9b7 on the
same host passed in 39 min 53 s with 272 core-minutes of user time in all; the macro's spec check took 2234 s and
its wake record at ss_cold 2003 s (tt 1590 s, ff_hot 1671 s).

A second clean-clone `.ci/run`, of commit 4933aba (the notes and the time-outs changed, no bench), took 20 min 7 s
(1207 s), of which the macro's spec check took 1171 s. Its spans: `wake` 51.6 (19.5 min at ss_cold), `tuned` 18.3,
`tuned_vcm` 15.6, `core_mismatch` 14.7, `thd` 8.9, `stability` 8.3, `power` 6.2, `noise` 5.7,
`comparator_threshold` 5.5, the others 1.6, in all 136.4 core-minutes in the macro's spec check and 5.6 in the
core's, so about 142 for all of sign-off. Every figure it printed was that of the ad85489 run. The two runs, of the
same benches, differ by 16 core-minutes (`tuned` alone by 6), and lie on either side of 150, so the 150 is not
shown to hold and stays in `signoff/pending`.

Every figure of the README's Results table came out the same as in the run of commit 1676185, within the noise of
each figure: the held ramp at tt read -2.685 mV (-2.69 mV at 1676185; the README had kept -2.67 mV from commit
abfef05), the wake-up times 12.06, 11.15 and 8.085 us (8.09 us at ff_hot with the 8 us record), and the mismatch
rows' 3 sigma ranges -1.38 to +1.28 mV, -0.23 to +0.51%, -0.14 to +0.24% and -0.51 to +0.49%.

### Tried and left out

- Splitting the wake-up record so that its first lock and its repeated locks run side by side. The last wake-up
  depends on the charge that the first lock and the cut tune leave on the floating bank plates and on the
  integrators: a record of the power-up alone (tree before commit ad85489) woke at tt in 9.90 us against 12.06 us
  after the PD pulses. The
  record's last lock needs the whole history before it, so a split saves nothing on the longest run, and a preset
  of the logic into the state after a lock would be a switch in the product.
- A shorter tail or a shorter cut tune in the wake-up record. The filter rings for about 5 us after the lock's
  code change, which is what the 5 us tail covers.
- `chgtol=1e-13` in the lock deck (default 1e-14), typical lock of commit ad85489 in a scratch folder: 15,328
  points against 22,619 and 226 s against 294 s, but the held ramp above the code moved from +2.310 to
  +2.522 mV. The default deck agreed with a run at reltol=1e-4 within 0.003 mV at commit 53ccd88 (Tried and left
  out above).
- The logic's output bridges with 0.5 ns edges in place of 0.2 ns, same lock: 22,354 points, and the held ramps
  moved by 0.16 mV (-2.847 and +2.153 mV).
- 1 pF on the clock pin behind its 50 ohm: 29,223 points, more than without.
- Where a lock's points go: in the ss_cold lock of `tuned` (26,524 points over 315 clock periods, 84 a period)
  68% of the points fall within 2 ns after a clock edge, and the clock's edges run through the clock gate, the
  logic's bridges and the core's buffers every period. Before the release, with the clock gated, a period costs 30
  points; during the bias wait 67 and during the steps 94 to 100.
- `xtrtol=2`, in a typical lock of the tree before commit ad85489: 13% fewer points and the same user time.
  `xtrtol` of 3 or more moves the held ramps (Tried and left out above).
- The comparator's trip from the latch's differential voltage at a fixed time, with a secant search in place of
  ten halvings, which would take a sample's ten strobe transients (28 s of its 34 s alone) to about five. In the
  first sample at ss_cold (scratch copy of its deck, eight strobes from 2 mV below to 2 mV above the trip), 5 ns
  after the strobe's edge the latch's XP - XM reads +0.129 mV just above the trip and +0.153 mV just below it: the
  latch's own imbalance, with about 0.6 mV of XP - XM for each mV of input. Its zero at that time lies about
  0.23 mV from the decision, so the figure would move unless the voltage is read late in the regeneration, and
  each sample would need checking against the halvings. Not done; it would save about 5 core-minutes.

### For the model issue

The model's `mismatch` bench was to run, for each sample, the core deck and the resistor deck with that sample's
draw, and print the core figures that the project's own mismatch rows read from `core_mismatch`, so that the
twenty core decks run once in CI and not twice. It does so (below).

## The model's benches

The model's benches were timed in one `signoff sim` of `agreement spread mismatch yield flow logicbench` with
`-j 7` at commit c5b64a2 (9 min 37 s on 8 cores, nothing else running), as the span of each run folder:

| Bench | Runs | Core-minutes | Longest | What a run holds |
|---|---|---|---|---|
| `mismatch` | 20 | 25.8 | 84 s a sample | the sample's core deck (about 40 s) and resistor deck, the nominal core deck without the comparator search (10 s), the op-amp deck, the held-code AC at code 16 (9 s), two model runs |
| `yield` | 3 | 13.7 | 4.8 min at tt | the block decks (about 60 s), five core decks and twenty resistor decks with their own draws, one model run of 1,000 samples (1 s) |
| `agreement` | 1 | 5.8 | 5.8 min | the block decks and a lock and AC of the macro at tt |
| `flow` | 1 | 0.9 (two cores, so about 1.8) | 53 s | the OpenROAD flow and two OpenSTA sessions |
| `spread` | 1 | 1.4 | 82 s | the block decks and 101 model runs |
| `logicbench` | 1 | 0.02 | 1 s | Icarus |

The project's mismatch rows read their figures from `mismatch`, so `core_mismatch` and `resistor_mismatch` no
longer run in CI.

The clean-clone `.ci/run` of commit 8a37497 (empty HOME, 8 cores, nothing else running) passed in 29 min 10 s
(1750 s), with SIGNOFF PASS for both configurations. The macro's spec check took 1633 s and 194.8 core-minutes,
its faults 74 s, the core's sign-off 148 s beside it. Under that load a mismatch sample took 123 s, of which the
nominal core deck without the search took 34 s, because each of its 20 AC analyses solves the operating point
again with gmin stepping. The wake-up record at ss_cold, 23.0 min, still starts first and sets the floor, but the
mismatch and yield samples that follow the specification's first rows pushed `thd`, `agreement` and the two
`tuned_vcm` locks (the project's own rows, which start last) to the end at 27.2 min. Two cuts followed:

- The mismatch sample's nominal core deck stops after int1's slave at code 16 (`slave_16_only`), the one figure
  of it that the filter-error factor needs: 2 s against 34 s. Its 20 samples gave the same corners and factor
  (`signoff sim` of `mismatch` at commit 1f30301, `-j 7`, 21.0 core-minutes of user time against 22.4 at
  commit ce0c759 with `-j 6`).
- `yield` takes its sigmas from four core decks a corner, not five. Its three corners took 10.9 core-minutes of
  user time with `-j 3` at commit 1f30301, with the same yields.

Replaying the 8a37497 run's own spans in the same order on 8 cores with those two cuts gave a spec check of
about 25.9 min (26.4 with the first alone). The clean-clone `.ci/run` of commit ffc59ce, with both cuts, passed in
25 min 57 s (1557 s) with SIGNOFF PASS for both configurations and every figure as before. Its macro spec check
took 1436 s and 167.9 core-minutes: `wake` 54.1, `mismatch` 21.9, `tuned` 20.9, `tuned_vcm` 14.3, `yield` 12.7,
`thd` 8.6, `stability` 8.1, `agreement` 6.6, `power` 6.2, `noise` 6.0, `comparator_threshold` 5.0, `spread` 1.4
and the others 2.1 in all. The wake-up record at ss_cold sets the floor, so the margin to 30 min is about 4 min.
