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
