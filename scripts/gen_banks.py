#!/usr/bin/env python3
"""Types out cells/cap_bank.spice and cells/master_bank.spice from the bank sizing."""

import argparse
from pathlib import Path

UNIT_SIDE_UM = 6.32          # 60.9 fF sub-unit: 1.5 fF/um2 area plus 40 aF/um perimeter
BITS = 5
X_PERCENT = 40
NOMINAL_UNITS = 80           # C_nom = 4.87 pF
LSB_UNITS = 2

# C_fix = C_nom [1 + x/100 (1/2^N - 1)], rounded to whole sub-units
SLAVE_FIX_UNITS = round(NOMINAL_UNITS * (1 + X_PERCENT / 100 * (1 / 2**BITS - 1)))

# The master sits 0.75 LSB below the slaves (half an LSB to centre the one-sided count, a quarter more
# so the typical target falls inside a code). Its own VC parasitic is taken out of the fixed part.
MASTER_OFFSET_UNITS = 0.75 * LSB_UNITS


def mos(name, d, g, s, b, kind, w, l, ng, note):
    diffusion = 0.34
    area = w * diffusion
    perimeter = 2 * (w + ng * diffusion)
    return (f"{name} {d} {g} {s} {b} sg13_lv_{kind} w={w:g}u l={l:g}u ng={ng} "
            f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u  ; {note}")


def unit(name, plus, minus):
    return f"{name} {plus} {minus} cap_cmim w={UNIT_SIDE_UM}u l={UNIT_SIDE_UM}u"


def side_for(capacitance_ff):
    # square MIM of the given value, area and perimeter terms
    a, b, c = 1.5, 0.16, -capacitance_ff
    return (-b + (b * b - 4 * a * c) ** 0.5) / (2 * a)


MIN_SIDE_UM = 1.14           # the kit's narrowest cap_cmim
MIN_TRIM_FF = 1.5 * MIN_SIDE_UM**2 + 0.16 * MIN_SIDE_UM
UNIT_FF = 60.9
# junctions and gate overlap that an off master bit's switch and tie put on its plate, per um of their summed
# widths: 1.26 fF at tt, about 1.04 at ss_cold and 1.42 at ff_hot (one-bit runs of the schematic bank)
PLATE_JUNCTION_FF_PER_UM = 1.26


def inverters(lines, bit, drive_n, drive_p):
    lines.append(mos(f"XMI{bit}N", f"BN{bit}", f"B{bit}", "VSS", "VSS", "nmos", 0.5, 0.13, 1, "input buffer"))
    lines.append(mos(f"XMI{bit}P", f"BN{bit}", f"B{bit}", "VDD", "VDD", "pmos", 1.0, 0.13, 1, "input buffer"))
    lines.append(mos(f"XMJ{bit}N", f"BP{bit}", f"BN{bit}", "VSS", "VSS", "nmos", drive_n, 0.13, 1,
                     "drives the switch gates"))
    lines.append(mos(f"XMJ{bit}P", f"BP{bit}", f"BN{bit}", "VDD", "VDD", "pmos", drive_p, 0.13, 1,
                     "drives the switch gates"))


def slave_bank():
    lines = [".subckt cap_bank OUT VG VCM B0 B1 B2 B3 B4 VDD VSS", "", "* FIXED PART"]
    for i in range(SLAVE_FIX_UNITS):
        lines.append(unit(f"XCF{i}", "VG", "OUT"))

    for bit in range(BITS):
        scale = 2 ** bit
        # 1.25 um per LSB, plus 0.4 um because the narrow low bits lose drive to the narrow-width effect
        # (bit 0 at 1.25 um held 2.29 ns against 1.89 ns for bit 4, switch_rc at ss_cold)
        on_n = on_p = 1.25 * scale + 0.4
        off_n, off_p = max(0.3, 0.6 * scale), max(0.3, 0.6 * scale)
        lines += ["", f"* BIT {bit}"]
        inverters(lines, bit, 0.5 + 0.25 * scale, 1.0 + 0.5 * scale)
        lines.append(mos(f"XMS{bit}N", f"P{bit}", f"BP{bit}", "VG", "VSS", "nmos", on_n, 1.0, max(1, scale // 4),
                         "long, so its threshold is low enough at 0.6 V, ss_cold"))
        lines.append(mos(f"XMS{bit}P", f"P{bit}", f"BN{bit}", "VG", "VDD", "pmos", on_p, 0.3, max(1, scale // 4),
                         "Ron C_bit under 2 ns at ss_cold with the NMOS"))
        lines.append(mos(f"XMR{bit}N", f"P{bit}", f"BN{bit}", "VCM", "VSS", "nmos", off_n, 1.0, 1,
                         "off plate to VCM"))
        lines.append(mos(f"XMR{bit}P", f"P{bit}", f"BP{bit}", "VCM", "VDD", "pmos", off_p, 0.3, 1,
                         "off plate to VCM"))
        for i in range(LSB_UNITS * scale):
            lines.append(unit(f"XC{bit}U{i}", f"P{bit}", "OUT"))

    lines += ["", ".ends cap_bank"]
    return "\n".join(lines) + "\n"


def master_bank(parasitic_units):
    fixed = SLAVE_FIX_UNITS - MASTER_OFFSET_UNITS - parasitic_units
    whole = int(fixed)
    trim_ff = (fixed - whole) * UNIT_FF

    # a trim under the kit's smallest MIM takes a whole unit with it instead
    if 0 < trim_ff < MIN_TRIM_FF:
        whole -= 1
        trim_ff += UNIT_FF
    lines = [".subckt master_bank VC B0 B1 B2 B3 B4 VDD VSS", "", "* FIXED PART"]
    for i in range(whole):
        lines.append(unit(f"XCF{i}", "VC", "VSS"))
    if trim_ff > 0:
        # on the 5 nm drawing grid, which the kit's DRC deck requires of the MIM
        side = round(side_for(trim_ff) / 0.005) * 0.005
        lines.append(f"XCT VC VSS cap_cmim w={side:.3f}u l={side:.3f}u  ; trim for the VC parasitic, "
                     f"{trim_ff:.1f} fF")

    for bit in range(BITS):
        scale = 2 ** bit
        lines += ["", f"* BIT {bit}"]
        inverters(lines, bit, 0.5, 1.0)
        width = max(0.3, 0.125 * scale)
        lines.append(mos(f"XMS{bit}", f"M{bit}", f"BP{bit}", "VSS", "VSS", "nmos", round(width, 3), 0.13, 1,
                         "grounded plate, small so an off plate adds little junction"))
        # An off plate follows VC through this gate. Left floating, it ramped below ground and the
        # grounding switch leaked at ff_hot. With the NMOS alone, a plate just switched off still lagged VC
        # by 120 mV when the next ramp began at ss_cold, where VC at 0.6 V leaves it barely on.
        tie = max(1.2, 0.5 * scale)
        lines.append(mos(f"XMV{bit}N", f"M{bit}", f"BN{bit}", "VC", "VSS", "nmos", tie, 0.13, 1,
                         "settles the plate within the reset and the gap at ss_cold"))
        lines.append(mos(f"XMV{bit}P", f"M{bit}", f"BP{bit}", "VC", "VDD", "pmos", 2 * tie, 0.13, 1,
                         "carries the tie near VCM, where the NMOS is weakest"))
        # While the bit is off its plate follows VC, so the switch's and the tie's junctions on it load VC and
        # the bit weighs that much less than its slave. A MIM beside the units gives the weight back.
        junction_ff = PLATE_JUNCTION_FF_PER_UM * (width + 3 * tie)
        side = round(side_for(junction_ff) / 0.005) * 0.005
        lines.append(f"XCJ{bit} M{bit} VC cap_cmim w={side:.3f}u l={side:.3f}u  ; makes up the {junction_ff:.1f} fF "
                     "that the switch and tie put on the plate")
        # VC on the bottom plate, so the switched plate's parasitics stay off VC while the bit is off
        for i in range(LSB_UNITS * scale):
            lines.append(unit(f"XC{bit}U{i}", f"M{bit}", "VC"))

    lines += ["", ".ends master_bank"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parasitic-units", type=float, default=17.35,
                        help="VC parasitic outside the bank, in sub-units, taken from typical locks of the "
                             "extracted core. The slow and fast corners' crossings lie 4.4 codes below the "
                             "typical one and 6.3 above, so their fractions of a code differ from it by 0.43 and "
                             "0.31. This value puts the code edge between the slow and fast crossings and "
                             "leaves the typical held ramp about 2 mV clear of VREF1 on both sides (17.52 then). "
                             "The bits' junction make-up MIMs let the VC strips narrow, and the strips were then "
                             "sized for equal tracking at ss_cold and ff_hot; the value is taken again so that "
                             "the master's mean difference from the slave in the extracted core_track at tt "
                             "stays as it was (-81.7 fF against -81.9). The schematic alone wanted 6.41")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "cells"))
    args = parser.parse_args()
    out = Path(args.out)
    banner = "* Generated by scripts/gen_banks.py; edit the script, not this file.\n"
    (out / "cap_bank.spice").write_text(banner + slave_bank())
    (out / "master_bank.spice").write_text(banner + master_bank(args.parasitic_units))


if __name__ == "__main__":
    main()
