# Drawn core

The core (`core`: the tuner with `opamp_ref`, the comparator, the master bank and int1's slave bank) is drawn
by `scripts/draw_core.py` on the kit's PCells, one instance at a time, into build/gds/core.gds. The script reads
the six SPICE cells, flattens them and draws every device that they hold, so the drawing follows the netlists
and the generated banks without a second copy of the circuit. `make build` draws the core and runs
`scripts/kit_rules.py` on it. `signoff run signoff/core.toml` takes about 12 s.

![Drawn core](../layout_core.png)

The plot is `scripts/plot_layout.py` run on build/gds/core.gds (the kit's layer colours, device texts hidden).
The core measures 300 um by 610 um. The bank array is the upper part, the transistor rows are below it.

## Bank array

Both banks are one array of 6.32 um cap_cmim sub-units (60.9 fF), 16 columns by 14 rows, on a 10.0 um pitch
across and 17.4 um up (more above a row with several switched tracks and in the middle channel), with a ring of dummy units whose plates are both on VSS. A 48 um column splits the array into a left
and a right half. In every row master and slave units alternate, and alternate rows start with the other bank,
so each master unit has slave units on both sides. The halves are point-symmetric about the array's centre: a
row's left half is the mirror of the right half of the row in the same place on the other side of the middle
channel.

| Rows (0 at the bottom) | Master units, per row | Slave units, per row |
|---|---|---|
| 6 and 7 | bit 2 ×4, bit 1 ×2, bit 0 ×1, one dummy | bit 2 ×4, bit 1 ×2, bit 0 ×1, one fixed |
| 5 and 8 | bit 3 ×8 | bit 3 ×8 |
| 3, 4, 9, 10 | bit 4 ×8 | bit 4 ×8 |
| 1, 2, 11, 12 | fixed ×8 | fixed ×8 |
| 0 and 13 | nine fixed and the trim between them, six dummies | fifteen fixed, one dummy |

Bit 0's two units sit one in each half (row 6 left, row 7 right). The fixed units fill their slots from the
centre out, so a master bank trimmed again with fewer fixed units leaves dummies at the outside and draws
without a change to the script.

Plates are connected as the netlists say (top plate first):

- Master bit units have VC on the Metal5 bottom plate and the switched plate on top. Each switched plate rises
  on TopMetal1 to its bit's track above the row, and each track meets its bit's TopMetal2 spine in the centre
  column. The five master switches sit in the middle channel at the array's centre, each under its spine, with
  a substrate tie beside it. Their gates and sources drop on Metal3 down the centre column.
- Under every switched track lies a Metal5 strip on VC, joined to the units' bottom plates and to VC at the left
  side, and a 4 um Metal5 strip on VC runs under each spine. These strips are what connect the master bit units'
  bottom plates to VC.
- Every other top plate (VC of the fixed master units, VG1 and the slave bits' plates, the dummies' VSS) drops
  on TopMetal1 to a Metal4 track in the channel below its row. Bottom plates on O1 and VSS go down to Metal4
  straps under the row. Tracks and straps run out to Metal3 spines on both sides of the array, and the spines
  meet the bus under the array.

The VC strips are sized from the extraction (`SHIELD` in the script). A switched plate adds to VC whatever it
couples to VC while its bit is on, and adds what it couples to anything else while its bit is off, so a bit's
weight gains the first and loses the second. A slave bit gains its plate's coupling to O1. Each bit's strip is
as tall as makes its master weight equal its slave weight in the extracted netlist, measured one bit at a time
at tt. The strips must be sized again after any change to the array.

## Transistor rows

The devices on VC (reset pair and its dummies, the steering switch on VC, the comparator's input pair) share the
row next to the array, so VC has one short track and drops straight to the bus at the left. The other MOS
devices follow in netlist order in PMOS rows, then NMOS rows, and the resistors and `opamp_ref`'s 36 um
compensation MIM take the last row. Every finger of a multi-finger device is its own ng=1 PCell with w/ng,
which LVS merges back. The input pairs of the preamplifier and of `opamp_ref` are each one row of 16 fingers in
ABBA order, with a tie before the pair and after each quartet. Each MOS row has a substrate or well tie at least every 12 um. Each row has a channel above it with
a Metal4 track per net, Metal3 drops from the terminals, and nets that leave a channel meet on Metal3 spines to
the right of everything. Every port of `core` is labelled on Metal3 in the top cell, VC on its drop to the bus.

## Extracted results

`signoff run signoff/core.toml` at commit 4b15891: zero DRC errors, an LVS match, and the planted fault caught
by LVS. `core_tracking` on the extracted netlist (bench `core_track`, the largest deviation of slave minus
master from its mean over codes 0, 9, 15, 16, 24 and 31, as a share of the slave at that code, as in
`bank_match`):

| Corner | Spread of master minus slave, mean removed | Mean of slave minus master |
|---|---|---|
| tt | 0.160% | −627 fF |
| ss_cold | 0.162% | −555 fF |
| ff_hot | 0.192% | −689 fF |

Taken as the range of those deviations instead of the largest, the spread is 0.31% to 0.37%.

The same bench on the schematic gives 0.071% at tt and a mean of +107 fF.

The extracted core has 10.4 pF of wiring in all (`core.wiring_fF`). VC carries 891 fF of it at commit 4b15891,
of which 277 fF couples to the master's switched plates and is part of the bit weights above. The rest is 390 fF
to VSS (mostly the master bit units' bottom plates and the VC strips over the substrate, the fixed units'
plates and their Metal4 tracks, and the side spines), 94 fF to O1, 46 fF to VG1 and about 40 fF to nets of the
transistor row. The master therefore carries about 730 fF more than on the schematic, about 12 sub-units, which
its fixed part must give up when the allowance (`gen_banks.py --parasitic-units`) is taken again from this
netlist. Magic writes this wiring as plain capacitors, so it does not follow the kit's cap corner. That is far
more than the 200 fF that the budget of the tuned corner allows for on VC, and the mean
above moves by 134 fF between ss_cold and ff_hot. Either the wiring is simulated as `cparasitic` in the
project's own extracted netlist, or the budget must take about ±1.5% at the cap corners (Design review of the
daybreak plan, finding D3). We tried the first on a copy of the configuration: signoff 1.6c refuses an own
netlist whose wiring is written as `cparasitic` ("no kit device, resistor or capacitor") or as a capacitor whose
value is an expression in `cap_cpara` ("cannot read the value"). No tuned run with the extracted core has been
made.

Most of the VC wiring is fringe to the substrate. By the extractor's area and fringe coefficients, taken as if
nothing lay below, the VC strips, links and bridges on Metal5 (about 5,700 um of edge) account for at most
200 fF, the bottom plates of the master bit units for 75 fF, the Metal4 tracks for 95 fF, the fixed units'
TopMetal1 plates and stubs for 70 fF and the Metal3 spines and the drop for 70 fF. The strips trade each switched plate's coupling to
ground for coupling to VC at about one for one, so a plate routed with less coupling to ground would need less
of them. Leaving out the strips under the spines saved only 12 fF on VC after the strips under the tracks were
sized again, and cost 0.02% of spread, so they stay.

## Failures met

- The first switched tracks lay 0.7 um above the row's top plates, and TopMetal1 needs 1.64 um (TM1.b, 153
  errors). The tracks now start 1.68 um above the plates.
- The trim MIM (1.859 um) was off the 5 nm grid (mim, Metal5, TopMetal1 and Vmim off-grid). `gen_banks.py` now
  rounds the trim's side to 5 nm, which makes it 1.860 um. This is the only device size that changed.
- The kit draws a small MIM's TopMetal1 1.26 um wide, under TM1.a's 1.64 um. The trim's stub now covers the
  plate.
- The first LVS had O1, VG1 and VC apart from their labels: the bus lines had no via onto the Metal3 spines.
- The first extracted `core_tracking` was 3.26% at tt. Each switched plate coupled 30 to 110 fF to VSS, to the
  slave plates beside it and to the other switched plates, which lowered the master's bit weights by up to
  86 fF against the slave's. The VC
  strips under the tracks fixed the weights one by one, but codes with several bits on still read up to 50 fF
  apart: the TopMetal2 spines 2 um apart coupled 7 to 11 fF between switched plates, which counts while one bit
  is on and the other off. Spines 8 um apart brought the spread to 0.15%.
- That layout put 1.54 pF of wiring on VC: Metal4 VC straps under every row, VC tracks next to VG1 tracks, and VC
  tracks in four transistor channels running to the spines at the right. The VC straps are gone (the strips
  join the bottom plates), the fixed master units have rows of their own, VC's spines and bus line stand apart,
  and the devices on VC share one row. That left 827 fF.
- With bits 0 to 2 in one row, the tracks of bits 1 and 2 ran 1.64 um apart and coupled 22 fF, which codes with
  both bits on read as 44 fF. On an 8 um pitch (7.3 fF) the spread was 0.28% to 0.34%, and 0.56% taken as a
  range. The tracks of those rows are now on a 14 um pitch, which costs 53 fF more on VC.
- Moving the slave bits' Metal4 tracks up their channel, away from the VC strips, changed bit 4's error from
  −1 fF to +74 fF (slave larger). The slave's tracks are back in the lowest free places.
- The bench first named a node `cm`, which ngspice also took for the vector `cm` of the AC plot.

## Kit rules outside the deck

The specification asks for two rules to be measured by a script of our own. We ran signoff's DRC on a small
test layout with one case of each. The kit's deck caught the wide-line spacing of Metal1 (0.22 um beside a line
wider than 0.3 um), Metal2 (0.24 um beside a line wider than 0.39 um), Metal3 (0.6 um past 10 um of width and
run) and TopMetal2 (5 um beside a line wider than 5 um over 50 um, a recommended rule that signoff turns on). It
caught an N+ area 100 um from any substrate tie, but not a 60 um long N+ area with a tie at one end: LU.b in the
deck takes an N+ area as a whole and passes it if any part lies within 20 um of a tie.

`scripts/kit_rules.py` measures both rules on the GDS and exits non-zero on a violation, a missing or unreadable
file or an empty cell:

- LU.b: every part of N+ active outside NWell (Activ not under pSD) must lie within 20 um of P+ active outside
  NWell. The reach of the ties is a 64-sided polygon inscribed in the 20 um circle, so the measure errs on the
  strict side by at most 0.1%.
- Wide lines: on Metal1 to Metal5 and TopMetal2, every pair of edges closer than the rule's space over a
  projected run longer than its run, where one edge belongs to a part of the layer wider than the rule's width.

In the drawn core the longest N+ area is a 4.68 um finger and every MOS row has a tie at least every 12 um, so
neither rule is near its limit. The widest lines next to others are the 0.6 um Metal4 straps and tracks (0.6 um
apart) and the VC strips on Metal5 (at least 0.4 um from the plates). `tests/test_kit_rules.py` builds small
layouts with known violations and clean cases, and runs the script on build/gds/core.gds.

## Planted fault

`tests/faults/stub_left_out.patch` leaves out the TopMetal1 stub of the switched master units in the outer
columns, so seven of them float. LVS catches it (`[[fault]]` in signoff/core.toml).
