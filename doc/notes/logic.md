# Logic

`daybreak_ctrl` (rtl/daybreak_ctrl.sv) sequences the wake and runs the master-slave tuner. Every flop is reset asynchronously by PD, and the release passes through two flops on CLK_GATED before the sequencer moves. Every output comes straight from a flop, because each one drives an analog switch.

| Port | Dir | Reset | Use |
|---|---|---|---|
| clk | in | | CLK_GATED, 26 MHz, held low while pd is high |
| pd | in | | power-down, active high |
| cmp | in | | comparator, 1 while the held ramp is above VREF1 |
| tune_en | out | 0 | tuner and comparator on |
| ramp_int | out | 0 | integration window |
| ramp_rst | out | 1 | ramp reset to VCM |
| cmp_clk | out | 0 | comparator strobe |
| mcode[4:0] | out | 31 | master bank code |
| scode[4:0] | out | 16 | slave bank code |
| locked | out | 0 | lock status |

## Sequence

Clock edges are counted from the first rising edge after PD falls.

| Edges | State | Outputs |
|---|---|---|
| 1, 2 | synchroniser | reset values |
| 3 to 98 | bias wait, 96 clocks | tune_en 1, ramp_rst 1 except in the last clock |
| 99 + 8(s − 1) + p | step s, phase p | p 0 to 3 ramp_int, p 5 cmp_clk, p 6 ramp_rst, p 4 and 7 all low |
| 8·steps + 97 | lock | scode = mcode, tune_en 0, ramp_rst 1, locked 1 |

cmp is sampled on the edge that ends phase 5. The counter then steps down by one if cmp is 1 and mcode is above 0, or the tuner locks at the present code. A comparator that never crosses locks at 0, and one that crosses at once locks at 31. With a target code K the tuner takes 32 − K steps, so LOCKED rises on edge 8·(32 − K) + 97, which is 353 edges (13.6 µs) for the longest tune. The last step ends after phase 5, so the wake is two clocks shorter than eight full clocks a step would give. Once locked, no flop changes until PD is asserted again.

Yosys (`read_slang`, generic `synth`) maps the controller to 27 flops and 63 other cells.

## Co-simulation

The controller runs in ngspice through d_cosim and Verilator. `rtl/daybreak_cosim.v` packs the ports into one input vector (clk, pd, cmp) and one output vector (tune_en, ramp_int, ramp_rst, cmp_clk, mcode[4:0], scode[4:0], locked), most significant bit first, which is the order d_cosim lists the nodes in. `scripts/build_cosim.sh` builds `build/cosim/daybreak_cosim.so` with `ngspice vlnggen` and prints its path.

`cells/daybreak_logic.spice` wraps the library with adc_bridge inputs (0.4 V and 0.7 V thresholds, 0.1 ns delay) and dac_bridge outputs to {vdd} (0.2 ns edges), and gives d_cosim a 0.3 ns output delay. Every deck that instantiates the cell must define the controller's model itself, in exactly this form:

    .model daybreak_ctrl d_cosim simulation="$ROOT/build/cosim/daybreak_cosim.so" delay=0.3n

The library must be built before any such deck runs.

## Tests

| Test | Runs | Result on the RTL | Time |
|---|---|---|---|
| tests/logic/ctrl_tb.sv | Icarus, K from −1 to 31, PD mid-tune, in the bias wait and after the lock | 51744 passed, 0 failed | 0.2 s |
| benches/logicreset.py (tests/logic/reset_tb.sv) | Icarus, PD with the clock low, then a full tune | unknowns = 0 | 0.1 s |
| tests/test_logic.py | both of the above, the library build and the wrapping-counter patch | 5 passed | 10 s, 9 s of it the build |
| benches/cosim_smoke.sp | signoff sim, stand-in comparator cmp = mcode > 12 | code = 12, locked_us = 9.85 at tt, ss_cold and ff_hot | 1.7 s a corner |

The smoke bench releases PD at 1 µs, and LOCKED rises on edge 257 after release (20 steps), as the table above predicts. The three corners give the same figures because only the bridges see the supply.

ctrl_tb was checked against hand-made faults as well as the wrapping counter: a reset that shares its edge with the window, a strobe two clocks long, a 95-clock bias wait and a counter that keeps running after the lock. Each one was reported.

## Bench around the model

`benches/logicbench.py` compiles `tests/logic/logicbench_tb.sv` with the RTL and the model's `tuner_model`, and
runs it in Icarus on `model/design.params` (the tuner's design values, not block figures). The testbench scales
the tuner model's Rn between wakes and checks each lock against the code that the model's ramp asks for,
computed in the testbench from the same equation. It runs 188 wakes: 149 R·C points a third of the narrowest code
apart (every code from 0 to 31 is locked at least once), 31 scales midway between code boundaries, a crossing at
31 and none by 0, and PD asserted in the bias wait, inside a window and after every lock. Every clock is checked
against the sequence table above. It also checks that no edge of RAMP_INT shares its time with RAMP_RST or
CMP_CLK, that VC is at VCM whenever a window opens, that the held ramp at each strobe matches the equation within
1 uV, that MCODE only steps down by one, that nothing moves once locked and that no clock reaches the controller
while PD is high. A run of more than a million clocks stops with `$fatal` and prints no figure.

On the RTL it makes 291,963 checks with `failures = 0` in about 0.8 s. The planted `tests/faults/wrap_at_zero.patch`
gives 171 failures, and mutations made by hand in copies (a late RAMP_RST, a 5-clock window, a 95-clock wait, a
counter that runs on after the lock, a wrong SCODE, RAMP_RST and RAMP_INT on one edge, an ungated clock) were each
reported.

## Flow

`scripts/flow_logic.sh` takes `daybreak_ctrl` through the kit's stock OpenROAD flow ($FLOW_HOME, platform
ihp-sg13g2) into build/flow, with CORNERS = slow fast, the kit's slow_1p08V_125C and fast_1p32V_m40C Liberty,
HOLD_SLACK_MARGIN 0.1 ns, a 38.462 ns clock, a 5% derate and a quarter of the period outside each port. It
writes its configuration, SDC and hooks under build/flow/config. `benches/flow.py` runs it, then times
6_final.odb with its SPEF in one OpenROAD session per corner, each with that corner's Liberty alone, and prints
the worst setup and hold slack over both and the detailed router's violations. The flow's `make lvs` is not used.

| Figure | Slow | Fast | Worst |
|---|---|---|---|
| Setup slack | 26.70 ns | 27.84 ns | 26.70 ns |
| Hold slack | 0.346 ns | 0.114 ns | 0.114 ns |
| Route violations | | | 0 |

These are from `signoff sim` of `flow` at commit c5b64a2 (139 cells without fillers on a 115 um die, about 50 s
on two cores). The worst hold path is the CMP_CLK flop to its output port.

## Problems met

- **$ROOT is not expanded in cells.** signoff replaces $ROOT in the deck and leaves cells/*.spice as written, so d_cosim first looked for a file literally named `$ROOT/...`. We moved the `.model daybreak_ctrl` line into the deck.
- **Internal nets merged with the pins.** The digital nets were first called pd, tune_en and so on. ngspice names are not case-sensitive, so they became the pins PD and TUNE_EN, and the PD source ended up driving the adc_bridge output. Every digital net now carries a `d_` prefix.
- **vlnggen exits 0 on failure.** ngspice returned 0 on a Verilog file with a syntax error, after Verilator had printed its error. build_cosim.sh checks that the library exists and that the log holds no error. It also clears its output folder first, because vlnggen refuses to run beside a generated inputs.h left by an earlier build.
- **Outputs read 0 at the operating point.** The bridges show 0 on every output in the initial solution, before the first event. Verilator sees PD go from 0 to 1 on its first evaluation, so the reset values appear after about 0.4 ns (ramp_rst high, mcode 31). A bench that judges the first nanosecond must allow for it.
- **A command bench must read $SIGNOFF_NETLIST.** signoff refuses figures from a command that ignores it. logicreset.py now checks that the cell's d_cosim instance carries the wrapper's 3 inputs and 15 outputs, and fails if it does not.
- **Detailed routing took 130 s.** A CLK pin on Metal3 sat beside the power ring's via stack on the right edge,
  and each late pass of the router spent about 20 s on that one spacing error. Pins now go on the top and bottom
  edges only, and routing takes about 10 s with no violation after four passes.
- **Clock tree dummy load.** The tree builder balanced a leaf with a dummy cell that drives nothing, which misses
  Liberty's 1 fF minimum capacitance. The flow now builds the tree without dummy loads.
