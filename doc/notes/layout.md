# Drawn core

The core (`core`: the tuner with `opamp_ref`, the comparator, the master bank and int1's slave bank) is drawn
by `scripts/draw_core.py` on the kit's PCells, one instance at a time, into build/gds/core.gds. The script reads
the six SPICE cells, flattens them and draws every device that they hold, so the drawing follows the netlists
and the generated banks without a second copy of the circuit. `make build` draws the core and runs
`scripts/kit_rules.py` on it. `signoff run signoff/core.toml -j 2` takes about 3 minutes, most of it the
comparator's offset search at three corners.

![Drawn core](../layout_core.png)

The plot is `scripts/plot_layout.py` run on build/gds/core.gds (the kit's layer colours, device texts hidden).
The core measures 368 um by 836 um. The bank array is the upper part, the transistor rows are below it.

## Bank array

Both banks are one array of 6.32 um cap_cmim sub-units (60.9 fF), 16 columns by 14 rows, on a 10.0 um pitch
across and 18.4 um up (more above a row with several switched tracks and in the middle channel), with a ring of dummy units whose plates are both on VSS. A 48 um column splits the array into a left
and a right half. In every row master and slave units alternate, and alternate rows start with the other bank,
so each master unit has slave units on both sides. The fixed rows (1, 2, 11 and 12) are the exception: their
master units take the four inner slots of each half and the slave units the four outer ones, so VC's plates
meet VG1's and O1's only once in each half-row. The halves are point-symmetric about the array's centre: a
row's left half is the mirror of the right half of the row in the same place on the other side of the middle
channel.

| Rows (0 at the bottom) | Master units, per row | Slave units, per row |
|---|---|---|
| 6 and 7 | bit 2 ×4, bit 1 ×2, bit 0 ×1, one dummy | bit 2 ×4, bit 1 ×2, bit 0 ×1, one fixed |
| 5 and 8 | bit 3 ×8 | bit 3 ×8 |
| 3, 4, 9, 10 | bit 4 ×8 | bit 4 ×8 |
| 1, 2, 11, 12 | fixed ×8, at the centre of the row | fixed ×8 |
| 0 and 13 | slots for nine fixed units and the trim, six dummies | fifteen fixed, one dummy |

Bit 0's two units sit one in each half (row 6 left, row 7 right). The fixed units fill their slots from the
centre out, so a master bank trimmed again with fewer fixed units leaves dummies at the outside and draws
without a change to the script. The present master bank has 30 fixed units and an 18.9 fF trim: rows 2 and 11
are full, rows 1 and 12 hold fourteen units between them, and rows 0 and 13 hold only the trim (row 0, right
half), the other master slots there being dummies.

Plates are connected as the netlists say (top plate first):

- Master bit units have VC on the Metal5 bottom plate and the switched plate on top. Each switched plate rises
  on TopMetal1 to its bit's track above the row, and each track meets its bit's TopMetal2 spine in the centre
  column. The five master switches sit in the middle channel at the array's centre, each under its spine, with
  a substrate tie beside it, and to the right of each the transmission gate that ties the plate to VC while
  the bit is off, its PMOS in an n-well of its own with a tie at the top. The three drains meet on TopMetal1
  under the spine, and the gate's sources drop on Metal4 to the VC strip under the spine. Gates, sources and
  ties drop on Metal3 down the centre column.
- Under every switched track lies a Metal5 strip on VC, joined to the units' bottom plates and to VC at the left
  side, and a 4 um Metal5 strip on VC runs under each spine. These strips are what connect the master bit units'
  bottom plates to VC.
- Every other top plate (VC of the fixed master units, VG1 and the slave bits' plates, the dummies' VSS) drops
  on TopMetal1 to a Metal4 track in the channel below its row. In a fixed row VC takes the lowest track, VSS
  the one above it and VG1 the top one, so VSS stands between VC and VG1. Bottom plates on VSS, and on O1 in
  the fixed rows, go down to Metal4 straps under the row.
- In a row with master bit units, nothing on O1 runs under the units. Each slave plate's bottom takes a Metal5
  tab down to an O1 line 2.4 um below the row. The VSS track lies between that line and the units, and a 0.5 um
  Metal5 line on VSS stands in every gap between a master plate and a slave plate, dropping to that track. The
  slave bits' tracks lie below O1's line, bit 0 lowest, so the bit whose strip can make up least lies farthest
  from O1.
- Tracks and straps run out to Metal3 spines on both sides of the array, and the spines meet the bus under the
  array. On the bus VSS runs next to VC.

The VC strips are sized from the extraction (`SHIELD` in the script). A switched plate adds to VC whatever it
couples to VC while its bit is on, and adds what it couples to anything else while its bit is off, so a bit's
weight gains the first and loses the second. A slave bit gains its plate's coupling to O1. The junctions of the
master switch and of the tie gate on each plate are made up by a small MIM of their own (`XCJ0` to `XCJ4`,
see "Bank flatness on the schematic" below), drawn on the bit's track in the middle channel beside its spine, so
the strips make up only the wiring. Each bit's strip was first made as tall as makes its master weight equal its
slave weight in the extracted netlist, measured one bit at a time at tt; then all five were widened together
until `core_track` read alike at ss_cold and ff_hot. The strips must be sized again after any change to the
array. The first switched track lies 2.68 um above the plates, so its strip stands at least 1.4 um clear of the
slave plates beside it (0.57 um for bit 2's 5.0 um strip in rows 6 and 7).

## Transistor rows

The devices on VC (reset pair and its dummies, the steering switch on VC, the comparator's input pair) share the
row next to the array, so VC has one short track and drops straight to the bus at the left. M1, the dump switch
and the dump diode join them, so M1's drain stays inside that row's channel and meets no spine. The comparator's
latch with its clock buffers, and its preamplifier loads, take the next two rows (see below). The other MOS
devices follow in netlist order in PMOS rows, then NMOS rows. The resistors (Rn's 64 segments among them) and
`opamp_ref`'s 52 um compensation MIM take the next row, and the two 70.7 um MIMs on VREF1 a row of their own
at the bottom, which keeps the spines where they were. VREF1's capacitance is split in two because the kit
allows at most 5625 um2 in one MIM (MIM.g). Every finger of a multi-finger device is its own ng=1 PCell with w/ng,
which LVS merges back. The input pairs of the preamplifier (16 fingers) and of `opamp_ref` (32 fingers) each
take one row in ABBA order, with a tie before the pair and after each quartet. Each MOS row has a substrate or
well tie at least every 12 um. Each row has a channel above it with a Metal4 track per net, Metal3 drops from
the terminals, and nets that leave a channel meet on Metal3 spines to the right of everything. The quiet nets
(M1's gate, source and drain, the internal nodes of `opamp_ref`, VREF1, VREF2, PBIAS and NBIAS) take the lowest
tracks of a channel with a VSS track over them, and their spines stand together at the right, three tracks clear
of the others, so no clock, window, reset or code line runs beside them. Every port of
`core` is labelled on Metal3 in the top cell, VC on its drop to the bus.

## Comparator

The comparator is drawn as two mirror-image halves about the centre of its input pair. The P half (OP, DP,
XP, XPB and the RP string) lies to the left, the M half to the right.

- The StrongARM latch, the SR inverters and the output latch take one row under the pair's row: PMOS in the
  middle under one n-well with a tie on the axis, NMOS on both sides of it. The left half's fingers are the
  kit's PCells mirrored, so drops, ties and pads lie at mirrored places. Each slot holds one finger on each
  side. The fingers of the tail device and of the CLKN driver are split half and half about the axis. The
  output latch is not symmetric in the schematic (a NAND2 on Q, a NAND3 on QB), so its third NMOS and PMOS on
  the QB side face empty slots.
- The output equalizer's two switches sit after the latch's reset switches, XMNE1 (drain on OP) on the left
  and XMNE2 (drain on OM) on the right, so each of OP and OM reaches both halves of the latch row and crosses
  over at the axis there.
- The clock buffers and the output inverter lie beyond the latch's NMOS in the same row, NMOS first and PMOS
  at both ends under wells of their own. CLKN and QB thus stay inside the latch's channel, and the tracks of
  the latch nodes end at the latch's NMOS.
- The load strings RP and RM (fourteen 30 um segments each) take the row below, RP1 and RM1 next to the axis.
- OP and OM run from the pair's channel to the latch's and the loads' channels on one Metal5 line each, at
  points mirrored about the axis and never beyond the input pair's outer drains. No comparator net inside
  these three channels goes to the spines, apart from the clock input, the enable, RAMP_INT and CMP_OUT.
- In these channels the other nets take the lowest tracks, and each pair (XPB and XMB, DP and DM, OP and OM,
  XP and XM, the load taps) lies above them between VSS tracks that run to the VSS spine. Where a pair's
  halves do not overlap they share one level, so both see the same neighbours.
- XP and XM (cross-coupled gates) and OP and OM in the pair's channel (interleaved drains) overlap. They
  cross over at the axis on four levels: P's half runs on level 1 on the left and level 2 on the right with a
  bridge on level 3, M's half the other way with its bridge on level 0, and both bridges are 1.6 um long. Each
  half's drops on the far side thus cross the other half's track, and the drops on its own side cross
  nothing of the pair. Both halves take the same length. `tests/test_draw_core.py` checks the levels, the
  lengths and the spacing of the crossover on small cases.

`opamp_ref`'s input pair takes the same levels in its own channel: N1 and N2 cross over at the pair's centre
between VSS shields, and leave for their spines from their right-hand segments. That took N1's coupling to
the tail from 50 to 3 fF and N1's and N2's to VREF2 from 44 and 46 fF to 1 and 4 fF (extracted, commits
b05b319 and 55eab3f). N1 and N2 still couple 50 fF to each other, and N1 45 fF to PDI and N2 48 fF
to GATE, on the spines to the right, which were not rearranged. So do the comparator's tail and clock: the
tail couples 92 fF to QB and 49 fF to CLKN there. Both are common to the two halves.

The offset is measured by `benches/comparator_offset.sp` on the `core` cell (row `comparator_offset` in
signoff/core.toml, at most ±0.5 mV at every corner). VREF1 is fed at 0.4 V through 100 ohm and VC through
1 kohm onto the master bank at code 9, with TUNE_EN high and the ramp stopped. One strobe is made per run,
48 ns after a reset, and the output is read 58 ns later, while the clock is still high. A bisection of 14 strobes over ±40 mV on VC gives
the trip point, and `offset_mv` is VC minus VREF1 there (positive when the comparator trips with VC still
above VREF1). PBIAS comes from a 2 um by 1 um PMOS at 5 uA in the bench. No mismatch is drawn. At commit
b05b319 and tt (output read 30 ns after the edge), VC through 100 ohm read +0.164 mV and through 10 kohm +0.120 mV, against +0.145 mV through
1 kohm.

| Corner | Schematic | Extracted, commit 7398214 | Extracted, commit 55eab3f |
|---|---|---|---|
| tt | +0.086 mV | +17.9 mV | +0.145 mV |
| ss_cold | +0.086 mV | +11.2 mV | +0.116 mV |
| ff_hot | −0.228 mV | +26.8 mV | +0.209 mV |

The figures of commit 7398214 were taken with the search widened to ±100 mV (bench of commit 5c2bc81, run on
that commit's extracted netlist by hand), the others by `signoff sim` and `signoff run` on the bench of commit
5c2bc81. With the larger latch and the output equalizer (commit d1eed3f) the extracted offset reads
−0.008 mV at tt, −0.022 mV at ss_cold and +0.017 mV at ff_hot (`signoff run signoff/core.toml`). Couplings and
totals of the comparator nodes, extracted:

| Node or coupling, P half against M half | Commit 7398214 | Commits b05b319 and 55eab3f | Commit d1eed3f |
|---|---|---|---|
| OP, OM in all | 192.5, 218.1 fF | 51.8, 52.0 fF | 161.1, 161.1 fF |
| DP, DM in all | 180.9, 176.9 fF | 19.4, 19.4 fF | 60.5, 60.5 fF |
| XP, XM in all | 190.6, 195.0 fF | 46.6, 46.7 fF | 134.3, 134.4 fF |
| XPB, XMB in all | 170.2, 146.3 fF | 15.8, 16.1 fF | 23.1, 23.4 fF |
| XP, XM to the preamplifier's tail | 0.2, 54.2 fF | 0, 0 | 0, 0 |
| OP, OM to the tail | 14.4, 46.0 fF | 3.0, 2.8 fF | 4.36, 4.07 fF |
| OP to DP, OM to DM | 32.0, 30.3 fF | 0.63, 0.63 fF | 3.84, 3.84 fF |
| OM to DP, OP to DM | 31.1, 0.1 fF | 0, 0 | 0.12, 0.12 fF |
| DP to XP, DM to XM | 41.2, 31.9 fF | 1.80, 1.80 fF | 5.65, 5.65 fF |
| DM to XP, DP to XM | 2.8, 2.5 fF | 1.50, 1.50 fF | 7.26, 7.26 fF |
| DM to XPB, DP to XMB | 37.4, 0.1 fF | 0, 0 | 0, 0 |
| DP, DM to CLKN | 1.1, 11.5 fF | 0.22, 0.24 fF | 0.31, 0.31 fF |
| XP, XM to CLKN | 1.2, 1.6 fF | 0.79, 0.81 fF | 0.67, 0.67 fF |
| XP to XM | 73.2 fF | 1.6 fF | 14.1 fF |
| OP to OM | 25.1 fF | 0.8 fF | 5.3 fF |
| OP, OM to RAMP_INT | | | 1.40, 1.41 fF |

At commit d1eed3f the latch devices are eight times larger and the row is longer, so the latch nodes carry
about three times as much. OP and OM reach both halves of the latch row for the equalizer, which took them from
91 fF each (commit 83b6c6b, without it) to 161 fF, most of it to the VSS shields.

Most of what is left on these nodes is the VSS shields. XPB and XMB differ by 0.3 fF, which the output
latch's unequal inputs bring. With the extracted netlist of the first drawing of this layout, 0.7 fF more on
XP moved the offset by −0.52 mV at tt, and 3.8 fF more on OP by +0.34 mV. The latch nodes must therefore
match to about 0.1 fF.

## Extracted results

`signoff run signoff/core.toml` at commits b05b319 and 55eab3f: zero DRC errors, an LVS match, the planted
fault caught by LVS, and both rows met (SIGNOFF PASS). Both gave the figures below to the last digit, and so
did commit 5c2bc81, whose run gave the comparator's offsets above. `core_tracking` on the extracted netlist (bench `core_track`, the
largest deviation of slave minus master from its mean over codes 0, 9, 15, 16, 24 and 31, as a share of the
slave at that code, as in `bank_match`), with the mean printed as `core_track.offset_ff`:

| Corner | Spread, commit 8507b4e | Mean, commit 8507b4e | Spread, commit b05b319 | Mean, commit b05b319 |
|---|---|---|---|---|
| tt | 0.157% | +91.3 fF | 0.157% | +80.1 fF |
| ss_cold | 0.159% | +228.1 fF | 0.159% | +216.8 fF |
| ff_hot | 0.188% | −35.2 fF | 0.188% | −46.4 fF |

The comparator's rows left the array and the master's and slave's coupling untouched. The mean fell by 11 fF
because VC carries 10 fF more (see below). At commit 4b15891, before the mismatch cells were merged and with
the master allowance taken from the schematic, the same bench gave 0.160%, 0.162% and 0.192%, with means of
−627, −555 and −689 fF.

The extracted core has 11.3 pF of wiring in all at commit 55eab3f (`core.wiring_fF`, 12.1 pF at commit
8507b4e), and VC carries 869 fF of it at commits b05b319 and 55eab3f:

| Coupled to | Commit 4b15891 | Commit 8507b4e | Commit b05b319 |
|---|---|---|---|
| Master switched plates (part of the bit weights) | 277 fF | 306 fF | 306 fF |
| VSS | 390 fF | 439 fF | 451 fF |
| O1 | 94 fF | 19 fF | 19 fF |
| VG1 | 46 fF | 8 fF | 8 fF |
| Slave bit plates | 30 fF | 33 fF | 33 fF |
| Other nets (VDD, VCM, comparator tail, reset, master switch gates) | about 50 fF | about 50 fF | about 50 fF |
| All | 891 fF | 859 fF | 869 fF |

The 12 fF more to VSS come from the pair's channel, which is six tracks taller for the crossover and its
shields, so VC's drops to the top of it are longer. Putting VC's track below the pair's tracks instead made
it 878 fF, because every OP and OM drop and VC's longer link to the bus then added to it.

O1 and VG1 moved onto VSS: the VSS lines between the bit-row plates cost about 40 fF and took about 18 fF off
O1. The strips took 29 fF more after they were sized again. Of the 19 fF left on O1, about 5 fF goes to the
strips beside the slave plates (strips cut to 0.8 um left 14 fF). Moving O1's line in rows 3 to 5 and 8 to 10
another 0.9 um from the plates left it at 19 fF, so the rest does not lie on that line, and where it lies was not
found.

## VC allowance

The master gives up the wiring and devices on VC through `gen_banks.py --parasitic-units`. It was first taken
from the extraction of commit 7b356cf as 17.19 sub-units, at which `core_track` reads +91.3 fF at tt, the designed
1.5 sub-units. That figure has the tuner and comparator off, and the typical lock then held the ramp 14.8 mV above
VREF1, because the preamplifier's input pair and M1's drain load VC only while tuning. The allowance is now 24.8
sub-units, taken from typical locks of the macro (tuning notes, "Lock with the extracted core"), and `core_track`
reads +555 fF at tt there. On the schematic alone the master bank is therefore far smaller than before, so a
simulation of the schematic core locks about nine codes high. Only the extracted core should be tuned with it.

Magic writes the wiring as plain capacitors, so it does not follow the kit's cap corner, and neither do the MOS
capacitances on VC. The slave carries about 1.14 pF more MIM than the master, which moves with the ±10% corner
while the 1.05 pF of wiring and devices on VC does not. The mean above therefore moves by 263 fF between
ss_cold and ff_hot, about ±2% of the ramp capacitance, and the budget must take that at the cap corners (Design
review of the daybreak plan, finding D3). We tried simulating the wiring as `cparasitic` on a copy of the
configuration: signoff 1.6c refuses an own netlist whose wiring is written as `cparasitic` ("no kit device,
resistor or capacitor") or as a capacitor whose value is an expression in `cap_cpara` ("cannot read the
value"). No tuned run with the extracted core has been made here.

At commit 4b15891 most of the VC wiring was fringe to the substrate. By the extractor's area and fringe coefficients, taken as if
nothing lay below, the VC strips, links and bridges on Metal5 (about 5,700 um of edge) account for at most
200 fF, the bottom plates of the master bit units for 75 fF, the Metal4 tracks for 95 fF, the fixed units'
TopMetal1 plates and stubs for 70 fF and the Metal3 spines and the drop for 70 fF. The strips trade each switched plate's coupling to
ground for coupling to VC at about one for one, so a plate routed with less coupling to ground would need less
of them. Leaving out the strips under the spines saved only 12 fF on VC after the strips under the tracks were
sized again, and cost 0.02% of spread, so they stay.

## Failures met

- The first switched tracks lay 0.7 um above the row's top plates, and TopMetal1 needs 1.64 um (TM1.b, 153
  errors). The tracks then started 1.68 um above the plates, and now 2.68 um.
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
- Taking O1's straps out from under the master units of the bit rows only brought VC's coupling to O1 from 94 to
  62 fF. The VC strips lay 0.4 um from the top edges of the slave plates (O1 on Metal5), and the bottom plates
  of master and slave units face each other across 2.5 um of Metal5 gap. The switched tracks moved up by 1 um,
  the VSS lines went into the gaps and the VSS track next to the units, which left 19 fF.
- O1's new line ran beside bit 0's slave track in rows 6 and 7 and added 7 fF to bit 0's slave weight. Bit 0's
  strip changes its weight by only about 1.3 fF per um of height, so it could not make that up. The slave bits'
  tracks are now ordered by bit, bit 0 lowest, and bit 2's track lies next to O1's line instead. Its strip had
  to grow to 5.0 um, past the 3.7 um that the sizing had allowed.
- The Via4 pair on the slave tabs stood 0.21 um apart (V4.b asks 0.22 um, 64 errors).
- On each MIM of the transistor rows (`opamp_ref`'s and the two on VREF1) the TopVia1 on the top plate's stub
  stood 10 nm past the bottom of its Metal5 pad (TV1.c asks 0.10 um of Metal5 all round). The kit's KLayout deck,
  and so `signoff run`, did not report it. The via now sits 0.14 um inside the pad, and the TopMetal1 stub
  reaches 0.15 um higher to keep TV1.d's 0.42 um.
- The 3.495 um trim, centred in its 6.32 um slot, put its plates 2.5 nm off the grid (mim, Metal5, TopMetal1
  off-grid). The offset of a smaller MIM in its slot is now rounded to 5 nm.
- The extracted comparator tripped 19 mV early at tt and 27 mV at ff_hot (schematic: 0.09 and −0.23 mV), with
  equal preamplifier outputs at DC, so the offset was dynamic. The latch, the SR latch and the load strings
  were placed by the general rows, and every comparator node ran across a full channel to the spines:
  190 fF on each latch node, with very unequal neighbours (DM 37 fF to XPB and DP 0.1 fF to XMB, XM 54 fF to
  the preamplifier's tail and XP 0.2 fF). The comparator now has mirrored rows of its own under the input
  pair, with shielded pairs (section Comparator), and trips within 0.21 mV.
- The first mirrored drawing stacked XP above XM and OM above OP, where the halves overlap, and read +0.31 mV
  at tt: XM's drops crossed XP's track and the shield between them, which put 0.7 fF more on XM, and OM's
  track was 7 um longer than OP's. The crossover at the axis and equal lengths brought both to within 0.2 fF.
- The bench first read the output 22 ns after the clock edge, as the mismatch deck does. On the extracted
  core of commit 7398214 the latch's clock (CLKN) fell 10 ns after the edge at tt and 16.5 ns after it at
  ss_cold, and the output was still moving when read. Read 30 ns after the edge, commit 7398214 found no trip
  at ss_cold, and commit b05b319 read +0.003 mV there. At commit 55eab3f and ss_cold CLKN still falls 16 ns
  after the edge and the output follows 26 ns after it, because the clock buffers remain in the general rows
  with CLKN on a spine (255 fF in all). The bench now reads the output 58 ns after the edge, which gives
  +0.116 mV at ss_cold and leaves tt and ff_hot as they were. The tuned loop must leave the comparator that
  long, or the clock buffers must move next to the latch.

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

The deck's TV1.c also passed a TopVia1 that stood 10 nm out of its Metal5 pad (Failures met). No script of ours
measures that rule.

## Planted fault

`tests/faults/stub_left_out.patch` leaves out the TopMetal1 stub of the switched master units in the outer
columns, so seven of them float. LVS catches it (`[[fault]]` in signoff/core.toml).

## Bank flatness on the schematic

Failure: tying the master's off plates to VC (see the tuning notes) put each tie gate's drain junctions and gate
overlap on its switched plate, and the plate's junctions load VC while the bit is off. Each master bit then
weighed 1.26 fF per um of switch and tie width less than its slave at tt (4.9 fF on bits 0 and 1, 32.2 fF on
bit 4; one-bit runs of the schematic bank), and `bank_match` read 1.13%, 0.87% and 1.42% at tt, ss_cold and
ff_hot against 0.3% (`.ci/run` of commit abfef05, schematic). In the drawing only the VC strips, sized again,
made that up.

Fix: each master bit has a MIM from its plate to VC (`XCJ0` to `XCJ4` in `gen_banks.py`) of 1.26 fF per um of
the summed widths, 4.9 to 32.8 fF, the smallest 1.755 um square against the kit's 1.14 um. It counts while its
bit is on and is shorted while it is off, which is how the junctions count the other way round. The drawing
places each on its bit's TopMetal1 track in the middle channel, its Metal5 plate joined to the strip and to the
spine's shield, and the strips narrowed to make up only the wiring (0.98 to 5.0 um). `signoff sim
signoff/daybreak.toml bank_match` on commit f4f091b reads 0.010%, 0.270% and 0.282% at tt, ss_cold and ff_hot
(schematic). What is left at ss_cold and ff_hot is the junction's own spread (about 1.04 and 1.42 fF/um) against
the MIM, which moves the other way with the cap corner; a MIM cannot follow it, and the row is met with 0.02% to
spare. On the extracted core of the same commit, `signoff sim signoff/core.toml core_track` reads 0.135%, 0.197% and 0.211% (commit c18f3d7 read
0.278%, 0.201% and 0.383%). The master bit fault (bit 3 one unit short) applied to the same commit reads 1.215%, 0.954% and 1.506%.
The allowance was taken again (17.35 sub-units) so that the master's mean difference from the slave at tt stays
as it was in the extraction (-81.7 fF against -81.9 fF).
