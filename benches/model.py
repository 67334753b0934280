"""Block figures for the real-number model, its parameter file and its runs."""

import copy
import re
import subprocess
from pathlib import Path

import frontend
import tuned

ROOT = frontend.ROOT
SOURCES = [ROOT / "model" / name for name in ("daybreak_params.sv", "tuner_model.sv", "ladder_model.sv",
                                              "daybreak_model.sv")] + [ROOT / "rtl" / "daybreak_ctrl.sv"]
CORE_DECK = ROOT / "benches" / "core_mismatch.sp"
RESISTOR_DECK = ROOT / "benches" / "resistor_mismatch.sp"
OPAMP_DECK = ROOT / "benches" / "opamp_gbw.sp"

CODES = (0, 1, 2, 4, 8, 9, 15, 16, 24, 31)
BANK_FIGURES = [f"bank{code}_pct" for code in (0, 9, 15, 16, 24, 31)]
BITS = frontend.BITS
TARGET_KHZ = 250.0

# The filter-error factor is taken at the middle of the range, so that the model's corner at the locked code
# is a prediction and not the same AC again. The core deck's slave_16_only stop measures this code alone.
FACTOR_CODE = 16

NAMES = ["f_clk_hz", "vcm_v", "vref1_v", "vref2_v", "rn_ohm", "eps_i", "offset_v", "cm0_f"] + \
    [f"cm_bit{b}_f" for b in range(BITS)] + ["cs0_f"] + [f"cs_bit{b}_f" for b in range(BITS)] + \
    ["r1_ohm", "a0", "gbw_hz", "k_filter"]


# NOMINAL CORNER
# A mismatch sample's header draws every device. The model's nominal figures come from the same corner
# without the draw: each section named NAME_mismatch gives way to NAME.

def nominal_header(text):
    lines = text.splitlines()
    if not any(re.match(r"\s*\.lib\s", line, re.I) for line in lines):
        raise frontend.BenchError("the corner's header holds no .lib line")
    plain = [re.sub(r"^(\s*\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", line, flags=re.I) for line in lines]
    return "\n".join(plain) + "\n"


def drawn_header(text, seed):
    """The corner's header with every section that has a mismatch twin drawn, from the given seed."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^(\s*\.lib\s+(\S+)\s+(\w+?))\s*$", line, re.I)
        if match and not match.group(3).lower().endswith("_mismatch"):
            twin = match.group(3) + "_mismatch"
            library = Path(match.group(2))
            if not library.is_file():
                raise frontend.BenchError(f"the header names {library}, which is not there")
            if re.search(rf"^\.lib\s+{twin}\s*$", library.read_text(errors="replace"), re.I | re.M):
                line = f"{match.group(1)}_mismatch"
        if not re.match(r"^\s*\.option\s+seed=", line, re.I):
            lines.append(line)
    if not any(line.lower().rstrip().endswith("_mismatch") for line in lines):
        raise frontend.BenchError("no section of the header has a mismatch twin")
    return "\n".join(lines + [f".option seed={seed}"]) + "\n"


def drawn(corner, seed):
    """The same corner with its devices drawn from the given seed."""
    sample = copy.copy(corner)
    sample.header = corner.folder / f"header_seed{seed}.spice"
    sample.header.write_text(drawn_header(nominal_header(corner.header.read_text()), seed))
    return sample


def nominal(corner):
    """The same corner with the draw taken out of its header."""
    plain = copy.copy(corner)
    plain.header = corner.folder / "header_nominal.spice"
    plain.header.write_text(nominal_header(corner.header.read_text()))
    return plain


# BLOCK DECKS

def core_deck(corner, *variables):
    text = frontend.edit_deck(CORE_DECK.read_text(), corner, parents=[])
    # the extracted core is flat, so the tuner's source node is xtune_src in it
    if "xtune_src" in corner.netlist.read_text():
        text = text.replace("xcore.xtune.src", "xcore.xtune_src")
    for variable in variables:
        text = text.replace("\n.control\n", f"\n.control\nset {variable}\n", 1)
    return text


def core_figures(corner, record):
    """Both banks at CODES, the ramp current and the comparator's offset, from the core deck."""
    log = frontend.run(corner, record, core_deck(corner))
    names = ["ramp_error_pct", "offset_mv"] + BANK_FIGURES + [f"cm_ff_{code}" for code in CODES] + \
        [f"cs_ff_{code}" for code in CODES]
    return frontend.read_values(log, names)


def slave_at_factor_code(corner, record):
    """int1's slave at FACTOR_CODE in F, from the core deck cut short."""
    log = frontend.run(corner, record, core_deck(corner, "slave_16_only"))
    return frontend.read_values(log, [f"cs_ff_{FACTOR_CODE}"])[f"cs_ff_{FACTOR_CODE}"] * 1e-15


def bank(figures, prefix):
    """A bank's capacitance at code 0 and each bit's step, in F, from its single-bit codes."""
    base = figures[f"{prefix}_ff_0"] * 1e-15
    steps = [figures[f"{prefix}_ff_{1 << b}"] * 1e-15 - base for b in range(BITS)]
    if base <= 0 or min(steps) <= 0:
        raise frontend.BenchError(f"{prefix} bank: a bit that adds no capacitance ({steps})")
    return base, steps


def resistor_figures(corner, record):
    """Rn and int1's R1 as drawn, with the draw if any, and both without it, in ohm."""
    text = frontend.edit_deck(RESISTOR_DECK.read_text(), corner, parents=[])
    log = frontend.run(corner, record, text)
    values = frontend.read_values(log, ["rn_kohm", "r1_kohm", "rn_nominal_kohm", "r1_nominal_kohm", "rn_r1_pct"])
    return {name.replace("_kohm", "_ohm"): value * (1e3 if name.endswith("_kohm") else 1)
            for name, value in values.items()}


def opamp_figures(corner, record):
    text = frontend.edit_deck(OPAMP_DECK.read_text(), corner, parents=[])
    return frontend.read_values(frontend.run(corner, record, text), ["a0", "gbw_hz"])


# PARAMETERS

def parameters(core, resistors, opamp, drawn=False):
    """The model's parameters from the block figures; drawn takes the resistors with their draw."""
    rn = resistors["rn_ohm" if drawn else "rn_nominal_ohm"]
    r1 = resistors["r1_ohm" if drawn else "r1_nominal_ohm"]
    cm0, cm_bits = bank(core, "cm")
    cs0, cs_bits = bank(core, "cs")
    params = {
        "f_clk_hz": frontend.CLOCK_HZ, "vcm_v": frontend.VCM, "vref1_v": frontend.VREF1,
        "vref2_v": frontend.VREF2, "rn_ohm": rn,
        "eps_i": core["ramp_error_pct"] / 100, "offset_v": core["offset_mv"] / 1e3,
        "cm0_f": cm0, "cs0_f": cs0, "r1_ohm": r1, "a0": opamp["a0"], "gbw_hz": opamp["gbw_hz"],
        "k_filter": 1.0,
    }
    params.update({f"cm_bit{b}_f": step for b, step in enumerate(cm_bits)})
    params.update({f"cs_bit{b}_f": step for b, step in enumerate(cs_bits)})
    return params


def write_params(path, params):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise frontend.BenchError("model parameters missing: " + ", ".join(missing))
    lines = ["# written by the bench for this run"] + [f"{name} = {params[name]:.10g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


# MODEL RUNS

def compile_model(folder):
    image = Path(folder) / "daybreak_model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0 or not image.is_file():
        raise frontend.BenchError("iverilog: " + (build.stdout + build.stderr).strip()[-2000:])
    return image


def run_model(image, params_path, names, plusargs=()):
    """One run of the model; every name must be printed once."""
    run = subprocess.run(["vvp", "-n", str(image), f"+params={params_path}", *plusargs],
                         capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    Path(params_path).with_suffix(".log").write_text(log)
    if run.returncode != 0 or "FATAL" in log.upper():
        raise frontend.BenchError("model: " + log.strip()[-2000:])
    for name in names:
        if len(re.findall(rf"^{name} = ", log, re.M)) != 1:
            raise frontend.BenchError(f"model printed {name} not exactly once")
    return frontend.read_values(log, names)


def wake(image, folder, params, name="model"):
    """Code and corner of one wake of the model."""
    path = Path(folder) / f"{name}.params"
    write_params(path, params)
    return run_model(image, path, ["code", "fc_khz", "vc_lock_mv", "ladder_khz"])


def ladder_khz(image, folder, params, code, name="ladder"):
    path = Path(folder) / f"{name}.params"
    write_params(path, params)
    return run_model(image, path, ["ladder_khz"], [f"+ladder_code={code}"])["ladder_khz"]


def filter_factor(corner, image, params, slave_f=None):
    """Transistor ladder against the model's ladder, both at FACTOR_CODE; slave_f, if given, is the slave there."""
    if slave_f is not None:
        # FACTOR_CODE sets bit 4 alone, so the slave's fixed part carries the rest
        params = dict(params, cs0_f=slave_f - params["cs_bit4_f"])
    fc_khz, _ = tuned.corner_and_gain(corner, FACTOR_CODE, record="factor_ac")
    return fc_khz / ladder_khz(image, corner.folder, params, FACTOR_CODE)


def block_parameters(corner, image):
    """Every parameter of the model from block runs at this corner, no draw."""
    core = core_figures(corner, "core")
    resistors = resistor_figures(corner, "resistors")
    opamp = opamp_figures(corner, "opamp")
    params = parameters(core, resistors, opamp)
    params["k_filter"] = filter_factor(corner, image, params)
    return params
