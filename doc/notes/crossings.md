# Crossings and the design review's runs

CI holds every row at tt, ss_cold and ff_hot, where devices, passives, supply and temperature all move together.
The crossings take them apart: slow devices with fast passives, fast devices with slow passives, and the mixed
processes, each at both ends of supply and temperature. `make crossings` runs the tuned lock and each block's
short bench (`reference`, `comparator_threshold`, `bank_match`) there through signoff's own corner handling.
The corners live in `crossings/crossings.toml`, which includes `signoff/daybreak.toml`, so CI (which runs every
configuration in `signoff/`) never picks them up.

| Corner | Process | res, cap | VDD | Temperature |
|---|---|---|---|---|
| ss_lowrc_{lv,hv}_{cold,hot} | ss | bcs | 1.08 V, 1.32 V | -40 C, 85 C |
| ff_highrc_{lv,hv}_{cold,hot} | ff | wcs | 1.08 V, 1.32 V | -40 C, 85 C |
| sf_lv_{cold,hot}, fs_lv_{cold,hot} | sf, fs | typical | 1.08 V | -40 C, 85 C |

Note that rows set at tt alone in the limits (passband gain, the held-ramp margins) are printed at the
crossings because `--corner` replaces each row's corners. There they are information, not limits.

## Results

One run at commit 9332609, schematic, all twelve corners, 3 processes, 20 min 41 s of wall time
(`signoff sim crossings/crossings.toml tuned reference comparator_threshold bank_match --corner ... -j 3`, the
command of `make crossings` with one process less, because the machine was shared). Every figure below is from
the schematic.

| Corner | Code | Tuned corner | Held ramp at lock, code above | Ramp current error | Bank flatness | Kickback shift |
|---|---|---|---|---|---|---|
| ss_lowrc_lv_cold | 25 | 250.83 kHz | -1.62 mV, +2.32 mV | +0.097% | 0.079% | 0.069 mV |
| ss_lowrc_lv_hot | 24 | 250.34 kHz | -0.90 mV, +3.07 mV | +0.059% | 0.081% | 0.084 mV |
| ss_lowrc_hv_cold | 24 | 256.91 kHz | -3.67 mV, +0.36 mV | +0.094% | 0.079% | 0.235 mV |
| ss_lowrc_hv_hot | 23 | 256.67 kHz | -2.01 mV, +2.07 mV | +0.052% | 0.081% | 0.039 mV |
| ff_highrc_lv_cold | 9 | 251.21 kHz | -1.95 mV, +3.86 mV | +0.026% | 0.063% | 0.176 mV |
| ff_highrc_lv_hot | 8 | 253.17 kHz | -2.31 mV, +3.64 mV | -0.024% | 0.098% | 0.049 mV |
| ff_highrc_hv_cold | 8 | 259.59 kHz | -6.17 mV, -0.07 mV | +0.024% | 0.063% | **0.729 mV** |
| ff_highrc_hv_hot | 7 | 262.09 kHz | -5.67 mV, +0.56 mV | -0.027% | 0.097% | 0.279 mV |
| sf_lv_cold | 16 | 250.02 kHz | -0.67 mV, +4.12 mV | +0.081% | 0.071% | 0.078 mV |
| sf_lv_hot | 15 | 250.72 kHz | -0.21 mV, +4.66 mV | +0.039% | 0.073% | 0.024 mV |
| fs_lv_cold | 16 | 249.89 kHz | -1.22 mV, +3.58 mV | +0.044% | 0.070% | 0.029 mV |
| fs_lv_hot | 15 | 250.53 kHz | -0.94 mV, +3.96 mV | -0.001% | 0.079% | 0.049 mV |

The reset residual stayed at 0.064 mV or less and the comparator decided within 2.3 ns everywhere.

- Every tuned corner lies inside 235 to 265 kHz (249.9 to 262.1 kHz), so no crossing is a design fault of the
  lock. The 4% stretch row is missed at ff_highrc_hv_hot (262.09 kHz, +4.8%).
- The spread comes from the supply at ff with slow passives. At 1.32 V the lock lands one code lower than at
  1.08 V, and the held ramp sits near the far end of its code (-5.7 and -6.2 mV in a code of about 6.2 mV),
  which is the quantisation's worst case of almost -1 LSB, beyond the -0.75 LSB that the budget takes from the
  typical centring. The filter's own error at ff adds to it.
- At ff_highrc_hv_cold the code above the lock also sits below VREF1, by 0.07 mV, yet the counter went on. The
  comparator's kickback shift there is -0.73 mV, so a ramp 0.07 mV below VREF1 still reads above it.
- **Miss:** `comparator_kickback` (0.5 mV at most) reads 0.729 mV at ff_highrc_hv_cold (-0.655 mV at code 9,
  -0.729 mV at code 24). Fast devices at 1.32 V and -40 C give the latch's tail its hardest edge, and the charge
  reaches the floating VC through the preamplifier pair. CI's ff_hot gives 0.298 mV. This is not mended yet.
  It belongs with the comparator's offset, which misses its mismatch budget as well (see the mismatch notes),
  since both are set by the same preamplifier pair and latch.

## Switch time constants (R9)

`switch_rc` drives the slave bank's common plate at 10 MHz and takes each bit alone against code 0. The
admittance a bit adds is its capacitance behind its on switch, so the real part of its inverse is the switch
and the imaginary part the bit. At ss_cold on the first cut (commit 9332609), bits 0 and 1 missed the 2 ns
limit:

| Bit | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| 1.25 um per LSB, ss_cold | 2.29 ns | 2.12 ns | 1.89 ns | 1.89 ns | 1.89 ns |
| 1.25 um per LSB plus 0.4 um, ss_cold | 1.72 ns | 1.81 ns | 1.74 ns | 1.81 ns | 1.85 ns |
| the same, tt | 0.64 ns | 0.71 ns | 0.72 ns | 0.75 ns | 0.77 ns |
| the same, ff_hot | 0.44 ns | 0.49 ns | 0.51 ns | 0.53 ns | 0.54 ns |

The 1.25 um switch of bit 0 showed 21% more resistance per micron than bit 4's, the narrow-width effect at
a threshold already marginal at 0.6 V, ss_cold. `gen_banks.py` now adds 0.4 um to every on switch (commit
a4f513b), and the `switch_time_constant` row holds the worst bit under 2 ns at every corner. `bank_match` did
not move (0.065%, 0.071% and 0.128% at ss_cold, tt and ff_hot).

## Edge skew (R10)

`edge_skew` runs the core's own ramp (reset released one clock before the window, four clocks of RAMP_INT,
compare at clock 5) with the master at the corner's locked code, and searches the trip point on VREF1's
source. CMP_CLK and RAMP_RST's release are then moved by 2 ns each, in the same direction and in opposite
directions. The bisection resolves 0.008 mV. The limit is 0.2 mV.

| Corner, code | Trip point | Shift, both early | both late | compare early, reset late | compare late, reset early |
|---|---|---|---|---|---|
| tt, 15 | 397.59 mV | +0.016 mV | +0.031 mV | +0.016 mV | +0.031 mV |
| ss_cold, 9 | 394.69 mV | 0 | 0 | 0 | 0 |
| ff_hot, 23 | 401.13 mV | -0.040 mV | 0 | -0.040 mV | 0 |

Every case is inside 0.2 mV (commit fee999b for tt and ff_hot, 4f3c90f for ss_cold, whose deck held code 9
as a constant). A first run at ff_hot with code 9 moved by 0.42 to 0.44 mV, because the held ramp drifts there
(see below). At the lock code the drift is small enough.

## Reference impedance (R11)

`source_impedance` repeats the trip search with one reference at a time through 0 ohm (1 mohm) or 1 kohm, the
others through 100 ohm. A shift of 0.4 mV in VREF1's trip is 0.2% of the 0.2 V ramp, which is the lock's
share of RC.

| Corner, code | VREF1 0 ohm | VREF1 1 k | VREF2 0 ohm | VREF2 1 k | VCM 0 ohm | VCM 1 k |
|---|---|---|---|---|---|---|
| tt, 15 | -0.10% | **+0.92%** | +0.008% | +0.012% | -0.08% | **+0.22%** |
| ss_cold, 9 | -0.03% | **+0.52%** | +0.004% | +0.004% | -0.11% | **+0.31%** |
| ff_hot, 23 | **-0.24%** | **+1.52%** | -0.004% | +0.015% | +0.09% | -0.004% |

tt is from commit fee999b, ss_cold from 4f3c90f (code 9 as a constant), both with a 0.2 ns time step. ff_hot ran with a 0.25 ns step (the deck of
commit eadef7d), because at 0.2 ns its last search step stopped on a time step too small at the compare edge.

- VREF2 does not matter. It only feeds the V-I amplifier's gate.
- VCM through 1 k moves the lock by 0.22% to 0.31% in this deck, which holds only the core, so the other
  slave banks' signal current is not in it (D7). VCM's allowed source is being settled in the Ports table.
- VREF1 through 1 k moves the lock by 0.5% to 1.5%, far past 0.2%, and at ff_hot even 0 ohm against 100 ohm
  moves it by -0.24%. VREF1 reaches only the preamplifier's gate,
  so no DC flows. The shift comes at the decision, when the latch kicks the preamplifier outputs and the pair's
  gate-drain capacitance carries charge into the VREF1 pin, which had no decoupling in the core. A MIM on
  VREF1 inside the core now takes it (below).

### VREF1 decoupling

The core now holds 15.2 pF of MIM from VREF1 to VSS (two 70.7 um units, commit 5756e57). When the latch
fires, the charge it kicks into OP and OM reaches both of the preamplifier's gates, so it moves VC and VREF1
in the same direction. In a scratch run at ff_hot and code 23 a decision lifted the floating VC by 3.9 mV
within 1 ns, and VREF1 through 1 kohm by 3.5 mV even with 4.1 pF on it. The trip point then depends on how
much of that VREF1 keeps, which is what its source sets. The capacitor was sized with the deck's three VREF1
cases alone at ff_hot, the corner with the largest shift (scratch copies of the deck on the working tree,
schematic):

| VREF1 capacitance | Comparator | VREF1 0 ohm | VREF1 1 k | 0 ohm against 1 k |
|---|---|---|---|---|
| none (commit eadef7d) | as landed | -0.24% | +1.52% | 1.76% |
| 4.1 pF | latch 8 times, 12 load segments | -0.30% | +0.10% | 0.40% |
| 10.3 pF | latch 8 times, 12 load segments | -0.15% | +0.03% | 0.18% |
| 10.3 pF | as in commit 5756e57 | -0.18% | +0.05% | 0.23% |
| 15.2 pF | as in commit 5756e57 | -0.13% | +0.05% | 0.18% |

The larger latch of the comparator's second mismatch attempt (see the mismatch notes) kicks harder, which is
why a few picofarads do not suffice. The full deck on commit 5756e57, schematic:

| Corner, code | VREF1 0 ohm | VREF1 1 k | VREF2 0 ohm | VREF2 1 k | VCM 0 ohm | VCM 1 k |
|---|---|---|---|---|---|---|
| tt, 15 | -0.008% | +0.036% | 0 | +0.004% | -0.11% | **+0.25%** |
| ss_cold, 9 | -0.004% | +0.032% | +0.004% | +0.008% | -0.11% | **+0.42%** |
| ff_hot, 23 | -0.13% | +0.055% | 0 | 0 | +0.09% | -0.012% |

VREF1 now moves the trip point by 0.04% at tt and ss_cold and 0.18% at ff_hot between 0 ohm and 1 kohm, inside
0.2% at every corner. ss_cold and ff_hot are `signoff sim` runs of the deck of commit eadef7d (0.25 ns step)
with `--at mcode=9` and `--at mcode=23`. At tt the same run stopped on a time step too small at the compare
edge (node xbias.pdb, four of the 71 transients), so tt comes from a scratch copy of the deck with a 0.2 ns
step, as in the first tt run. VCM's shift through 1 k moved from 0.22% to 0.25% at tt and from 0.31% to 0.42%
at ss_cold, and VCM's source is still being settled in the Ports table.

## Held ramp at hot: floating master plates below ground

A master bit that is off floats, with VC on its bottom plate. The ramp pulls VC down by up to 0.27 V and takes
each floating top plate with it, from about 0 V to -0.25 V (edge_skew deck at ff_hot, code 9, one transient
with the plates probed). The off NMOS switch then sees its drain as its source, 0.25 V below its gate, and at
ff_hot it conducts. During the 33 ns between the end of the window and the compare the plates rose by 20 mV
and VC by 8.5 mV (0.26 mV/ns), so the held ramp is not held. At ss_cold nothing moves. At the lock code of
ff_hot (23, only bit 3 off) VC moved 0.63 mV over the same time, about 0.3% of the ramp.

The effect grows with the bits that are off, so it is largest where fast devices meet slow passives and the
lock sits at a low code: ff_highrc_hv_hot locked at code 7 (bits 3 and 4 off) with the held ramp 5.7 mV below
VREF1 and gave the highest corner of the crossings, 262.09 kHz. The plan's claim that VC sees only MIM plates
holds for capacitance but not for charge once a plate leaves the supply range. A fix must keep the floating
plates inside the rails, for example by setting them near VCM during the reset with a small switch on each
plate net, and it goes with the drawn core. Nothing was changed here.

The plates are now tied to VC through a transmission gate while their bit is off (see the tuning notes). On the
single-ramp deck at ff_hot, extracted core, the held ramp moves 0.085 mV at code 9 and 0.001 mV at code 19
between the window's end and the strobe, against 7.2 mV and 0.76 mV with floating plates.

## Reruns with the present comparator

The comparator now carries the larger latch, gain 12 and the output equalizer of the third mismatch attempt,
and 15.2 pF on VREF1. We ran the two figures that had missed again, on the schematic comparator:

- `comparator_kickback` at ff_highrc_hv_cold reads 0.029 mV (shift at code 9 +0.010 mV, at code 24 -0.029 mV),
  against 0.729 mV before and 0.5 mV allowed (`signoff sim crossings/crossings.toml comparator_threshold`, commit bde9033).
- `source_impedance` (commit bde9033, extracted core, as the next section shows) at each corner's locked code of the extracted core (tt 12, ss_cold 8, ff_hot 19), with
  `--at mcode=N`:

| Corner, code | VREF1 0 ohm | VREF1 1 k | VREF2 0 ohm | VREF2 1 k | VCM 0 ohm | VCM 1 k |
|---|---|---|---|---|---|---|
| tt, 12 | +0.008% | +0.028% | +0.020% | +0.028% | **-0.82%** | **+1.42%** |
| ss_cold, 8 | +0.008% | +0.024% | +0.016% | +0.024% | **-0.71%** | **+1.78%** |
| ff_hot, 19 | 0 | +0.028% | +0.016% | +0.024% | **-0.61%** | **+1.02%** |

VREF1 and VREF2 stay far inside 0.2%. VCM moves the trip about three times more than in the table before. The
remaining crossings were not run again with the extracted core.

### Why VCM's source moves the trip of the drawn core

The VCM column comes from the reset's release, not from the comparator. We ran the deck's single ramp at tt and
code 12 with VCM's source at 1 mohm, 100 ohm and 1 kohm and read VC against VCM 1 ns before the window opens,
after the reset has let go of VC (scratch copies of the deck, commit 100baeb, reltol 1e-4):

| Netlist | Stiff | 100 ohm | 1 kohm | Stiff against 100 ohm | 1 kohm against 100 ohm |
|---|---|---|---|---|---|
| core alone, extracted | -2.20 mV | -0.55 mV | +2.31 mV | -1.65 mV | +2.86 mV |
| core alone, extracted, VCM's couplings to RSTP and RSTB taken out | -2.18 mV | -1.75 mV | -0.78 mV | -0.43 mV | +0.97 mV |
| core alone, schematic | -1.04 mV | -0.76 mV | -0.11 mV | -0.28 mV | +0.65 mV |
| core alone, schematic, window and reset drivers as before commit ed607da | -1.51 mV | -1.27 mV | -0.64 mV | -0.24 mV | +0.63 mV |
| analog macro with the extracted core, slave banks at code 16 | -2.21 mV | -0.54 mV | +0.87 mV | -1.67 mV | +1.41 mV |

The differences in the first row are the trip shifts of the table above at tt (-0.82% and +1.42% of the 0.2 V
ramp are -1.64 mV and +2.84 mV), so that table was made on the extracted core, which is what `signoff sim` on
the macro's configuration simulates. It was labelled schematic in error.

In the drawing the VCM line runs beside the reset switch's two gate lines: the extraction puts 47.5 fF from VCM
to RSTB and 45.9 fF to RSTP, against 9.5 fF from VCM to VC. At the release RSTB rises and RSTP falls one
inverter later, and each edge kicks VCM through its coupling. Through a source resistance VCM follows the kick
for a time of the order of R times its capacitance, and the switch, still partly on, passes part of it to VC,
more the larger the resistance.
A stiff source takes the kicks, a 1 kohm source lets VCM ring through the whole release. Taking the two
couplings out of a copy of the extracted netlist leaves a quarter of the effect, about what the switch's own
channel charge gives on the schematic. The stronger drivers of commit ed607da are not the cause.

It does move the held ramp of the macro. In the macro VCM carries the slave banks and the op-amps as well, which
halves the 1 kohm case but leaves stiff against 100 ohm as it is (last row). A decoupled or stiff VCM therefore
ends every ramp lower than the bench's 100 ohm. At ss_cold (`signoff sim signoff/daybreak.toml tuned_vcm` and
`tuned`, commit 100baeb, extracted core):

| VCM source | Code | Held ramp, locked code | Held ramp, code above | fc |
|---|---|---|---|---|
| 100 ohm (`tuned`) | 8 | -1.66 mV | +3.89 mV | 236.79 kHz |
| 200 ohm and 20 pF | 8 | -2.90 mV | +2.61 mV | 236.29 kHz |
| 200 ohm and 10 nF | 8 | -3.73 mV | +1.82 mV | 237.73 kHz |

The code holds, so the corner moves only through the AC's share (0.2%), which is why the VCM rows moved so
little. The release takes 1.2 to 2.1 mV of the 3.9 mV that ss_cold has to the code above, and that margin is
what the VCM rows stand on. The circuit is not changed here. The tuner's error budget (supply, device and
temperature leads of the reset, design review E1) is where VCM's coupling to the reset's gate lines belongs,
and a redrawn core should shield VCM from RSTP and RSTB or run it where the two kicks cancel.
