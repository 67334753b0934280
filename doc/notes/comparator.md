# Comparator design notes

## Preamplifier gain with diode loads

The first preamplifier had diode-connected NMOS loads (2 um/8 um) and gave a gain of only 2.2. The 20 um/2.5 um PMOS pair at 5 uA is in strong inversion, so the gain is set by the ratio of the two transconductances, and the headroom at ss_cold does not allow a load with a larger overdrive. NMOS current-source loads from NBIAS were rejected because a 1 um2 unit adds about 3 mV of offset.

We replaced the loads with rppd resistors (63 kOhm a side, 1 um wide for matching) and widened the pair to 40 um/1.25 um. The gain is 5.2 to 5.9 over the corners at a common mode of 0.35 to 0.5 V. The output common mode falls to 0.17 V at ss_cold, so the latch is a PMOS-input StrongARM.

## Kickback onto the floating input

With the pair's well tied to its source and 4 um/1 um latch inputs, the latch tail node jumped from about 0.7 V to VDD at each clock edge and lifted both preamplifier outputs by 0.23 V. The charge reached VC through the pair's drain-to-well junction and its gate-source capacitance, and VC rose by 1.9 mV on 4.1 pF at ff_hot. The threshold on a floating input moved by -0.36 mV (4.1 pF) and -0.59 mV (5.9 pF) from the stiff one.

A MIM capacitor of 0.18 pF on each preamplifier output cut the kick below 0.3 mV but slowed the preamplifier to a 16 ns time constant. VC is compared one clock after the ramp stops, so that would leave about 2 mV of ramp lag, and it was not used. We tied the pair's well to VDD and halved the latch input devices to 2 um/1 um instead. At ff_hot the shift is now -0.22 mV (4.1 pF) and -0.30 mV (5.9 pF) (comparator_threshold, schematic). Note that shifts below about 0.05 mV are near the resolution of the solver at reltol = 1e-4.

## Output equalizer

The latch of the second mismatch attempt (eight times the area) and the fourteen-segment loads give the
preamplifier outputs a time constant of about 20 ns (extracted, tt and ss_cold), against about 6 ns with the
first latch and eight segments. The ramp falls by about 1.3 mV/ns, so the free-running preamplifier lags VC by
roughly 25 mV at the input when the ramp stops, and one clock later, at the strobe, about 3 mV of that is still
there. Because the lag always points the way the ramp came from, the comparator read VC as too high and the
lock stopped one code low, although the static offset was within 0.2 mV.

Two mirrored NMOS switches (XMNE1 and XMNE2, 2 um by 0.13 um) now short OP to OM while RAMP_INT is high. When
the ramp stops they open, and the outputs settle from equal voltages towards the gain times VC minus VREF1, so
their sign is right from the start and only the amplitude is short at the strobe. At the strobe the difference
reaches about 0.8 of the static gain at tt and 0.74 at ss_cold. The switches' channel charge leaves as common
mode, and the held ramp at the strobe moved by less than 0.1 mV. The comparator has one more port (EQ), which
the core ties to RAMP_INT. RAMP_INT is low in the offset and mismatch benches, so they see the preamplifier as
before. `comparator_threshold` releases EQ one clock before its deciding edge, as a lock does.

The figures are in the mismatch notes (Comparator offset, attempt 3).
