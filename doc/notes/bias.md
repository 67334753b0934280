# Bias design notes

## Power-down leakage of the beta multiplier

The first cut put the K = 4 NMOS of the beta multiplier straight onto PBIAS. In power-down its gate sits at VSS and its drain at VDD, and at ff_hot the block drew 65 to 75 nA against the 50 nA limit. In this kit the long-channel lv NMOS has the lower threshold, so a 1 um/1 um device leaks about 12 nA per um of width at ff_hot with the full supply across it, where a 0.13 um device leaks about 2 nA/um and a long PMOS about 0.15 nA/um. A first start-up with a long NMOS enable switch added 12 nA of its own for the same reason.

We fixed it by placing a short NMOS switch (gate PDB) in the drain of the K device and by building the start-up from PMOS devices, which are off in power-down with their long channels. The block now draws 6 nA at ff_hot in power-down (startup, ff_hot, schematic). Note that every NMOS unit in the op-amps that is left with its gate at VSS and VDD on its drain will leak about 12 nA at ff_hot, so 130 of them would use most of the 1.5 uA analog budget.

## Spread of IU over corners

The current of a beta multiplier in weak inversion goes as kT/(qR), which predicts about -29% and +32% at ss_cold and ff_hot from the temperature and the rppd corners (R is +8.9% and -8.9% there). The NMOS core first used the 1 um/1 um unit itself, which runs in moderate inversion at 5 uA, and IU moved by -40% and +50%. Widening the core to W/L = 20 and 80 moved it only to -38% and +46%, so we kept W/L = 20 and moved the NMOS unit that defines NBIAS out of the loop, fed by a PMOS unit. The spread is not fixed: IU is 3.06 uA at ss_cold, 5.04 uA at tt and 7.38 uA at ff_hot (startup, schematic).
