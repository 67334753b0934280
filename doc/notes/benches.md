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
  the schematic. It may pay once the extracted core adds its wiring nodes.

## Wake-up record too short with the extracted core

The first sign-off run with the extracted core (commit ed607da) failed `wake` at tt and ss_cold with "the record
ends before it settles". The slave banks take the locked code at the lock, and the filter rings after that step
with a period of about 5 us. The record kept only 2 us after the last lock, and at tt VOUT was still 10 mV off its
DC value (0.7037 V) at the end, against a band of 7 mV. The record now keeps 8 us after the last lock. On the
schematic the same step had settled inside 2 us, so the shorter record had passed there.

