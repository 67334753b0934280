"""Decks and ngspice runs shared by the daybreak command benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["leapfrog", "daybreak_analog", "daybreak_logic", "daybreak"]

VCM = 0.600
VREF1 = 0.400
VREF2 = 0.2112
EXCITATION = 2 * VCM        # the half-bridge is excited from twice VCM, never from VDD
CLOCK_HZ = 26e6
BITS = 5


class BenchError(RuntimeError):
    """A simulation that failed or gave no usable result."""


class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"signoff environment incomplete: {error}") from error
        self.seed = os.environ.get("SIGNOFF_SEED", "")


COSIM = ROOT / "build" / "cosim" / "daybreak_cosim.so"


def includes(corner, parents=PARENTS):
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'cells' / (name + '.spice')}" for name in parents]
    if "daybreak_logic" in parents:
        if not COSIM.is_file():
            raise BenchError(f"{COSIM} is missing; build it with scripts/build_cosim.sh")
        lines.append(f'.model daybreak_ctrl d_cosim simulation="{COSIM}" delay=0.3n')
    return "\n".join(lines)


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {kit / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(corner, name, text, timeout=1800):
    """Runs one deck in the corner's folder and returns its output; any error fails the bench."""
    folder = corner.folder
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            raise BenchError(f"{name}: {line.strip()}")
    return log


def read_table(path):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames into named arrays."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds no record")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise BenchError(f"{path.name}:{number}: expected {len(names)} fields, read {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise BenchError(f"{path.name}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    return {name: data[:, i] for i, name in enumerate(names)}


def read_values(log, names):
    """Picks 'name = number' lines out of an ngspice log; every name must be there."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BenchError("missing from the log: " + ", ".join(missing))
    return {name: found[name.lower()] for name in names}


def references():
    return "\n".join([
        "* REFERENCES, EACH THROUGH 100 OHM",
        f"Vcmsrc vcm_src 0 {VCM}", "Rcm vcm_src vcm 100",
        f"Vr1src vref1_src 0 {VREF1}", "Rr1 vref1_src vref1 100",
        f"Vr2src vref2_src 0 {VREF2}", "Rr2 vref2_src vref2 100",
    ])


def half_bridge(signal):
    """Bench half-bridge, two 1 k arms from the 2 VCM excitation; signal is the lower arm's source."""
    return "\n".join([
        "* HALF-BRIDGE",
        f"Vexc exc 0 {EXCITATION}", "Rtop exc vin 1k", "Rbottom vin vsig 1k",
        f"Vsig vsig 0 {signal}",
    ])


def adc_load():
    return "\n".join(["* ADC LOAD", "Cadc vout 0 2p", "Radc vout adc 1k", "Csample adc 0 5p"])


def clock(vdd, start=0.0):
    period = 1 / CLOCK_HZ
    return "\n".join([
        "* CLOCK THROUGH 50 OHM, 1 NS EDGES",
        f"Vclksrc clk_src 0 pulse(0 {vdd} {start} 1n 1n {period / 2 - 1e-9:.6g} {period:.6g})",
        "Rclk clk_src clk 50",
    ])


def pd_source(vdd, edges):
    """PD from the bench through 50 ohm; edges is a list of (time, high) pairs, starting high.

    Vpdstep, in series and at 0 V, lets a control script move PD while a run is paused. Its step would have no
    edge at all, so 10 pF of pin and trace behind the 50 ohm gives every PD edge a 0.5 ns time constant.
    """
    points = [f"0 {vdd}"]
    level = vdd
    for time, high in edges:
        new = vdd if high else 0.0
        points += [f"{time:.6g} {level}", f"{time + 1e-9:.6g} {new}"]
        level = new
    return "\n".join(["* POWER-DOWN", f"Vpdsrc pd_base 0 pwl({' '.join(points)})", "Vpdstep pd_src pd_base dc 0",
                      "Rpd pd_src pd 50", "Cpd pd 0 10p"])


def code_held(code, vdd):
    """Slave code pins held by the bench at the locked code, for AC, noise and distortion runs."""
    lines = ["* LOCKED CODE HELD"]
    for bit in range(BITS):
        level = vdd if (code >> bit) & 1 else 0
        lines.append(f"Vscode{bit} scode{bit} 0 {level}")
    return "\n".join(lines)


MACRO_PINS = ("vin vout vcm vref1 vref2 clk pd locked code0 code1 code2 code3 code4 vdd 0")
ANALOG_PINS = ("vin vout vcm vref1 vref2 clk pd clkg tune_en ramp_int ramp_rst cmp_clk cmp_out "
               "mcode0 mcode1 mcode2 mcode3 mcode4 scode0 scode1 scode2 scode3 scode4 vdd 0")


def held_analog(corner, code):
    """The analog macro with the tuner off, the logic's pins held at the locked state by the bench."""
    vdd = corner.vdd
    return "\n".join([
        code_held(code, vdd),
        "* LOGIC PINS HELD, TUNER OFF",
        "Vtune tune_en 0 0", "Vint ramp_int 0 0", f"Vrst ramp_rst 0 {vdd}", "Vcmpclk cmp_clk 0 0",
        f"Vmc0 mcode0 0 {vdd if code & 1 else 0}", f"Vmc1 mcode1 0 {vdd if code & 2 else 0}",
        f"Vmc2 mcode2 0 {vdd if code & 4 else 0}", f"Vmc3 mcode3 0 {vdd if code & 8 else 0}",
        f"Vmc4 mcode4 0 {vdd if code & 16 else 0}",
        "Vclk clk 0 0", "Vpd pd 0 0", "Rcmpout cmp_out 0 1meg",
        f"Xdut {ANALOG_PINS} daybreak_analog",
    ])


def held_deck(corner, title, code, signal, control, options=(), leapfrog=None):
    """Deck of the analog macro with the locked code held and the tuner off; leapfrog swaps in another ladder."""
    parents = PARENTS[:-2]
    ladder = []
    if leapfrog is not None:
        parents = [name for name in parents if name != "leapfrog"]
        ladder = [f".include {leapfrog}"]
    return "\n".join([
        f"{title} at {corner.name}, code {code}",
        includes(corner, parents), *ladder, *options,
        f"Vdd vdd 0 {corner.vdd}",
        references(), half_bridge(signal), adc_load(),
        held_analog(corner, code),
        ".control", *control, ".endc", ".end",
    ]) + "\n"


def until_lock(vdd, stop, settle, step="5n"):
    """Transient that ends settle after LOCKED rises, or at stop if it never does."""
    return [
        f"stop when v(locked) > {vdd / 2:.4g}",
        f"tran {step} {stop:.6g} uic",
        "let last = length(time) - 1",
        f"if v(locked)[last] > {vdd / 2:.4g}",
        "  delete all",
        f"  let finish = time[last] + {settle:.6g}",
        "  stop when time > $&finish",
        "  resume",
        "end",
    ]


def lock_deck(corner, pd_edges, run_lines, signal="0", save=(), record="lock.dat"):
    """Whole macro with its logic: supply ramped with PD high, PD moved as given, then run_lines."""
    vdd = corner.vdd
    saves = " ".join(["v(locked)", "v(vout)", "v(pd)", "i(vdd)"] + [f"v(code{b})" for b in range(BITS)]
                     + list(save))
    parts = [
        f"daybreak lock at {corner.name}",
        includes(corner),
        ".option reltol=1e-3",
        f"Vdd vdd_src 0 pwl(0 0 0.5u {vdd})", "Rvdd vdd_src vdd 0.1",
        references(), half_bridge(signal), adc_load(), clock(vdd), pd_source(vdd, pd_edges),
        f"Xmacro {MACRO_PINS} daybreak",
        ".control", f"save {saves}", *run_lines,
        "set wr_singlescale", "set wr_vecnames", f"wrdata {record} " + saves,
        ".endc", ".end",
    ]
    return "\n".join(parts) + "\n"
