# Op-amp design notes

These notes record the failures met while sizing `opamp` and `opamp_ref`. Every figure is from the schematic, with the bench and corner named.

## Low NMOS output resistance

The first cut gave only 47 dB of open-loop gain with a 25 k load (opamp_ol, tt). Operating-point prints showed that the NMOS devices have an intrinsic gain gm/gds of only 25 to 37, even at l=4u. The PMOS devices reach about 300. We lengthened the input pair to l=2u and widened the PMOS mirror so that N2 sits higher and M2 gets more VDS. We also widened M6 into weak inversion for more gm. The gain rose to 54 dB, which is still short of 60 dB. Cascoding the input pair is the next step. The headroom at ss_cold allows it, but it needs a cascode bias that tracks the tail node.

## Nulling resistor too large

With Rz = 5 k the integrator loop gain flattened near 0 dB above the zero, because gm1·Rz·β is close to 1. The crossing moved to 100 MHz with 45 deg at ss_cold and IU = 6.5 uA (opamp_loop). We cut Rz to 3.3 k so that gm1·Rz stays well below 1.

## Feedback pole of the unity inverters

In the inverter with the ADC load, 50 k in parallel with 50 k faces the input pair's gate capacitance (about 0.3 pF) and any wiring at INN. With the integrator's 0.3 pF of bank switches also placed at INN, the feedback pole fell to about 10 MHz and the phase margin to 34 deg. The inverter testbench now puts only 50 fF of wiring at INN. A capacitor of about 0.3 pF across the 50 k feedback resistor would cancel this pole in the filter.

## Mirror flicker noise

With the mirror in weak inversion (w=32u l=0.5u), the PMOS mirror dominates the flicker noise. The integrated noise is 23.6 uVrms (opamp_noise, tt at 85 C). A trial with a strong-inversion mirror (w=8u l=2u) gave 14.2 uVrms. That mirror sets VSG near 0.6 V, however, so a matched M6 would lose about half its gm and the inverter's margin with it. This trade is not resolved yet.

## Power-down leakage

At ff_hot the long-channel tail and the wide M6 leaked 55 nA through the N2 clamp (opamp_ol). An NMOS switch in series with the tail (XMS4) and a PMOS header above M6 (XMS5) cut this to 25 nA. A narrower header (8 um) reached 19 nA, but its on-resistance degenerates M6 and cost 1.5 dB of gain and 0.5 mV of systematic offset, so we kept 16 um.
