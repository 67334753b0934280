Design review
=============

The plan was reviewed before design work, with only the requirements and the plan as input. Concrete cases
were worked through it step by step, and only faults that could be shown with a failing case were reported. The
plan was fixed for every finding below, and no limit was eased. The last column names the bench or run that
covers each case. Where that run is not built yet, or runs at typical only so far, the entry says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The V-I amplifier's inputs sit at VREF2 = 0.21 V, where an NMOS pair has no gain at ss_cold, so the ramp
       current is not VREF2/Rn.
     - serious
     - PMOS-input ``opamp_ref`` for the V-I loop.
     - ``reference`` bench (I(Rn) against VREF2/Rn) and ``stability.reference_pm_deg``, at every corner.
   * - R2
     - VC is not reset before the first ramp, so the first compare at 11111 crosses and locks at 31.
     - serious
     - RAMP_RST asserted whenever the tuner is not integrating, from reset on.
     - ``wake`` bench: three locks in one record (from every node at 0 V, after a 1 us PD pulse, after a PD pulse
       mid-tune) must give the same code; ``ctrl_tb`` checks RAMP_RST from reset to the first window.
   * - R3
     - The 26 MHz clock toggles every flop held in reset during power-down, about 13 to 16 uA.
     - serious
     - ``clock_gate`` on transistors holds the logic's clock low while PD is high.
     - ``powerdown`` bench runs CLK at the pin; ``wake`` counts clock edges at the logic while PD is high.
   * - R4
     - StrongARM kickback moves the floating VC by about 10 mV at the decision.
     - serious
     - Static PMOS-input preamplifier ahead of the StrongARM.
     - ``comparator_threshold`` bench: trip point with VC floating on 4.1 pF and 5.9 pF against a stiff source.
   * - R5
     - Master bit switches on the ramp node add code-dependent capacitance, up to 0.45 LSB between codes.
     - serious
     - Master switches on the grounded plate, off plates floating, one trim MIM for the VC parasitic.
     - ``bank_match`` bench: master against slave at codes 0, 9, 16, 24 and 31, flat within 0.3%.
   * - R6
     - With half-LSB centring the typical target falls on a code boundary, so model and transistors can differ by
       one code.
     - serious
     - Master offset by a further quarter LSB.
     - ``tuned`` prints VC(T) at the locked code and the code above; both must lie at least 1 mV from VREF1.
   * - R7
     - 200 k unity inverters put a feedback pole low enough to leave 41 to 53 degrees of margin.
     - serious
     - invA and invB at 50 k in and out.
     - ``stability`` bench, loop broken at every amplifier in place, codes 0 and 31.
   * - R8
     - Finite GBW and the distributed capacitance of long rppd lines move the corner by +1.4% and +2.6 to +10%.
     - serious
     - C_nom 4.87 pF, R1 100 k, R2 241 k, resistors netlisted as 0.5 um segments, GBW of 20 MHz at ss_cold. The
       filter's segments are then pre-distorted 2.1% longer than the tuner's, from the first tuned runs.
     - ``tuned`` on the segmented netlist. ``segments`` runs the same AC with each line as one rppd, which
       moved the corner by +1.2% at typical (schematic).
   * - R9
     - A reset switch sized at typical leaves 15% of the swing at ss_cold and locks 5 codes high.
     - serious
     - Every switch at VCM sized at ss_cold (long NMOS, PMOS at 0.3 um).
     - ``reference`` bench holds the reset residual at code 31 to 0.5 mV at every corner. Its first CI run read
       1.09 mV at ss_cold, and the switch was widened by half. ``switch_rc`` holds each slave bit's Ron C to 2 ns
       at every corner (1.85 ns at ss_cold, schematic, after bits 0 and 1 read 2.29 and 2.12 ns).
   * - R10
     - Reset release, window and compare shared clock edges, so edge skew of a nanosecond moved the lock by 0.65%.
     - moderate
     - Step of 8 clocks: 0 to 3 integrate, 4 settle, 5 compare, 6 reset, 7 idle.
     - ``ctrl_tb`` checks that RAMP_RST never changes on a RAMP_INT edge. ``edge_skew`` moved CMP_CLK and RAMP_RST
       by 2 ns either way and the trip point by 0.04 mV at most (schematic, three corners).
   * - R11
     - The idle ramp current was dumped into VCM, so the reset level moved with the reference impedance.
     - moderate
     - Dump node of its own, references through 100 ohm in every bench.
     - Every bench drives VCM, VREF1 and VREF2 through 100 ohm. ``source_impedance`` (schematic) found VREF2 within
       0.015% at 0 ohm and 1 kohm, but VREF1 through 1 kohm moved the trip by +0.5% to +1.5% and VCM through 1 kohm
       by up to 0.31%, so both misses stand open in the pending list (VCM's source is now bounded in Ports).
   * - R12
     - A 64-clock bias wait was shorter than the bias start-up.
     - moderate
     - 96-clock wait (3.7 us).
     - ``startup`` bench (bias within 2% in 3 us) and ``ctrl_tb`` (wait length).
   * - R13
     - Mismatch budgeted at 2.5 sigma holds all 20 samples only about 78% of the time.
     - moderate
     - Mismatch budgeted at 3 sigma.
     - Rows on 3 sigma of 20 samples at ss_cold for each mismatch source, and ``mismatch_corner``: every one of
       the 20 samples, the model fed by that sample's core and resistor decks, from 236.00 to 243.61 kHz
       (``mismatch``, ``signoff sim`` at commit ce0c759).
   * - R14
     - A fault aimed at the mismatch row would rerun it at every corner and stretch CI.
     - moderate
     - Faults aim at short rows.
     - The mismatch row is no fault's target. The circuit faults aim at ``bank_flatness`` (a schematic bank
       deck) and ``model_spread`` (one corner, about 1.5 core-minutes), the logic fault at ``logic_bench``
       (about a second).
   * - C1
     - The tuned-corner bench locks only the schematic core, so extra extracted capacitance on VC could move the
       real lock by two codes unseen.
     - serious
     - The lock and the AC of ``tuned`` run with the extracted core inside the macro at every corner.
     - ``tuned`` with the extracted core at every corner. The first drawing put ff_hot at 273.9 kHz; with the
       ramp errors of the drawing fixed and the allowance and pre-distortion set again, the corners are inside
       the band (Results in the README, tuning notes).
   * - C2
     - A half-bridge fed from VDD puts VIN at VDD/2, so at 1.08 V the output sits on the rail.
     - serious
     - The half-bridge must be excited from a reference of twice VCM, independent of VDD (datasheet, Ports).
     - Every bench excites its half-bridge from 1.2 V, twice VCM, at every corner.
   * - C3
     - Powering up with PD low leaves the flops in arbitrary states, possibly reading locked with a random code.
     - serious
     - PD must be held high while VDD rises and until it is valid (datasheet, Ports).
     - ``wake`` starts with PD high during the supply ramp; ``logicreset`` checks every output is known under PD.
   * - D1
     - Every master MIM had VC on its top plate, so each bit's switched plate was the Metal5 bottom plate with
       about 1 fF to substrate per unit. The kit's MIM model has no plate parasitics, so only the drawing shows
       the resulting code-dependent error, about 1.5% over codes.
     - serious
     - Master bit units with VC on the bottom plate and the switched plate on top, fixed units with VC on top
       over a grounded bottom plate (``gen_banks.py``). ``bank_match`` and ``tuned`` were rerun on the schematic.
     - ``bank_match`` (schematic) and ``core_tracking`` on the extracted core at every corner (``core_track``).
   * - D2
     - Bit 4's units routed to one switch at the array's edge put about 40 fF on VC while the bit is off, 1.1%
       of spread over codes, which one constant trim cannot take out.
     - serious
     - Every master switch at the array's centre with its plate net on the top metals, and each switched track
       laid over a VC strip sized from the extraction, so a plate's coupling counts while its bit is on and
       nowhere while it is off. An off plate is tied to VC by a transmission gate beside its switch, so it no
       longer follows the ramp below ground. The switch's and the tie's junctions on each plate are made up by a
       small MIM from the plate to VC (``XCJ0`` to ``XCJ4``), so the schematic master holds ``bank_match`` too,
       and the strips were narrowed to make up only the wiring.
     - ``core_tracking`` over codes 0, 9, 15, 16, 24 and 31, including the carry from 15 to 16, on the extracted
       core at every corner. The model takes the master bit by bit from the core deck at codes 0, 1, 2, 4, 8 and
       16; at tt its sum misses the measured master by 0.3% at code 31 and less elsewhere. With bits 3 and 4
       crossed at the master (the planted ``master_bits_crossed`` fault) the model's spread reads 20.3% against
       3.4% (``spread``, tt, ``signoff sim`` at commit c5b64a2, and on a patched copy of the tree just before
       it).
   * - D3
     - Magic writes wiring as plain capacitors, which stay put at the cap corners while the MIM moves by 10%.
     - moderate
     - The drawn VC carries about 0.9 pF of wiring. Signing off the project's own extracted netlist with the
       wiring as the kit's ``cparasitic`` was tried, and the sign-off command refused both that device and a
       capacitor whose value scales with the kit's ``cap_cpara`` (pending row ``d3_own_extraction``). Scaling
       Magic's capacitors by the cap corner in a copy of the netlist moved the crossings by -0.6 codes at
       ss_cold and +0.9 at ff_hot, so the error is carried: the allowance and the filter's pre-distortion were
       set together for the extracted core's own corners.
     - ``tuned`` with the extracted core at every corner, inside 235 to 265 kHz (README Results). The
       single-ramp runs of the tuning notes hold the scaled-wiring comparison.
   * - D4
     - A model fed only the comparator offset and the bank ratio sees a third less mismatch than the circuit,
       and no deck of the core holds Rn against R1.
     - serious
     - Short transistor decks give, with one draw each, the comparator offset, the master against the slave at
       six codes and the ramp current (``core_mismatch``), and Rn against R1 (``resistor_mismatch``).
     - Rows on the 3-sigma of each figure over 20 samples at ss_cold, and ``mismatch_corner``: the ``mismatch``
       bench runs both decks on each sample, prints the four figures beside the model's corner, and feeds the
       model with the sample's offset, ramp current, banks, Rn and R1. At ss_cold the 20 samples lock at codes 7
       and 8, from 236.00 to 243.61 kHz (``signoff sim`` at commit ce0c759).
   * - D5
     - A model with only the integrators' finite bandwidth puts the typical corner 3.2% below the transistors.
     - serious
     - The model takes a filter-error factor from a held-code AC of the transistor ladder against the ideal one.
     - ``model_corner`` at tt, with the factor taken at code 16 and the lock at code 12: the model gives
       251.17 kHz against 252.10 kHz on transistors, 0.37% (``agreement``, ``signoff sim`` at commit c5b64a2).
       The factor is printed by every model bench: 1.0314 at tt, 1.0246 at ss_cold and
       1.0369 at ff_hot.
   * - D6
     - A trim MIM below the kit's smallest size could come out of a re-trim.
     - minor
     - A trim under the smallest MIM takes one whole fixed unit with it (``gen_banks.py``).
     - DRC of the drawn core after the re-trim (``signoff run signoff/core.toml``).
   * - D7
     - VCM is a load: each tuning step recharges the master from VCM, so a 1 kohm VCM source locked ss_cold two
       codes high at 231.6 kHz.
     - serious
     - The Ports table bounds VCM's source: a buffer of at most 200 ohm at DC, with at most 20 pF or at least
       10 nF at the pin. A capacitor between those recharges too slowly for the one-clock reset (200 pF behind
       200 ohm moved ss_cold one code). Between 0 and 500 ohm the ss_cold corner falls 0.23% per 100 ohm at an
       unchanged code (schematic).
     - ``tuned_vcm`` at ss_cold through both worst allowed sources, rows ``vcm_source_corner`` and
       ``vcm_decoupled_corner``.
   * - D11
     - CI on a clean clone took 32.1 min on 8 cores and about 217 core-minutes. The wake-up record at ss_cold
       alone ran 28.5 min, and a core mismatch sample 131 to 160 s against the 30 s budgeted, so the model's
       twenty samples, its lock and the flow would not fit, and two cores would need near two hours.
     - serious
     - ``wake`` keeps its one record of three locks, because the last wake-up depends on the charge that the
       first lock and the cut tune leave on the floating bank plates and the integrators, but keeps 5 us after
       the last lock (was 8 us) and fails where VOUT ends the record more than half the 1% band off its settled
       value. The core mismatch and comparator searches halve 10 mV around VREF1 in ten steps, on the same
       9.8 uV grid as before, with a shorter strobe transient, and the loop gains skip the failing first Newton
       attempt. ``.ci/run`` runs the macro's and the core's sign-off side by side. No figure moved beyond its
       numerical noise. Sign-off is not shown within 150 core-minutes; the benches notes say what was tried
       and what each change saved.
     - The benches notes ("CI's cost") give each bench's core-minutes from the run folders of the clean-clone
       ``.ci/run`` of commit ad85489 (21 min 46 s on 8 cores, about 158 core-minutes) and of commit 4933aba
       (20 min 7 s, about 142 core-minutes) against that of commit 100baeb, and what was tried and left out.
   * - D12
     - The documents left unstated the bridge's resistance behind the gain, the references' ratio behind the
       corner, the held code's temperature and the pins the power-down figure reads.
     - moderate
     - README and datasheet state each.
     - Documents only, no run.
