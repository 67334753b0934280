# Comparator design notes

## Preamplifier gain with diode loads

The first preamplifier had diode-connected NMOS loads (2 um/8 um) and gave a gain of only 2.2. The 20 um/2.5 um PMOS pair at 5 uA is in strong inversion, so the gain is set by the ratio of the two transconductances, and the headroom at ss_cold does not allow a load with a larger overdrive. NMOS current-source loads from NBIAS were rejected because a 1 um2 unit adds about 3 mV of offset.

We replaced the loads with rppd resistors (63 kOhm a side, 1 um wide for matching) and widened the pair to 40 um/1.25 um. The gain is 5.2 to 5.9 over the corners at a common mode of 0.35 to 0.5 V. The output common mode falls to 0.17 V at ss_cold, so the latch is a PMOS-input StrongARM.

## Kickback onto the floating input

With the pair's well tied to its source and 4 um/1 um latch inputs, the latch tail node jumped from about 0.7 V to VDD at each clock edge and lifted both preamplifier outputs by 0.23 V. The charge reached VC through the pair's drain-to-well junction and its gate-source capacitance, and VC rose by 1.9 mV on 4.1 pF at ff_hot. The threshold on a floating input moved by -0.36 mV (4.1 pF) and -0.59 mV (5.9 pF) from the stiff one.

A MIM capacitor of 0.18 pF on each preamplifier output cut the kick below 0.3 mV but slowed the preamplifier to a 16 ns time constant. VC is compared one clock after the ramp stops, so that would leave about 2 mV of ramp lag, and it was not used. We tied the pair's well to VDD and halved the latch input devices to 2 um/1 um instead. At ff_hot the shift is now -0.22 mV (4.1 pF) and -0.30 mV (5.9 pF) (comparator_threshold, schematic). Note that shifts below about 0.05 mV are near the resolution of the solver at reltol = 1e-4.
