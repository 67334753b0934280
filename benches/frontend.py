"""Decks and ngspice runs shared by the daybreak command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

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


def bench_main(name, main):
    """Runs a bench's main(); a failed simulation or measurement ends it with its message and exit status 1."""
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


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


def run(corner, name, text):
    """Runs one deck in the corner's folder and returns its output; any error fails the bench.

    No time-out of its own: signoff's time-out for the bench (its minutes times patience) ends a run
    that hangs, together with this ngspice, and fails the bench."""
    folder = corner.folder
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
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


class VcmSource:
    """VCM's source as the system presents it: a DC resistance, and a decoupling capacitor at the pin or none."""

    def __init__(self, ohm=100.0, farad=0.0):
        if ohm < 0 or farad < 0:
            raise BenchError(f"VCM source of {ohm} ohm and {farad} F is not a source")
        self.ohm = ohm
        self.farad = farad

    def lines(self):
        # a stiff source is a milliohm, since ngspice refuses a resistor of zero
        lines = [f"Rcm vcm_src vcm {max(self.ohm, 1e-3):.6g}"]
        if self.farad:
            lines.append(f"Ccm vcm 0 {self.farad:.6g} ic={VCM}")
        return lines


BENCH_VCM = VcmSource()


def references(vcm=BENCH_VCM):
    return "\n".join([
        "* REFERENCES, EACH THROUGH 100 OHM, VCM AS GIVEN",
        f"Vcmsrc vcm_src 0 {VCM}", *vcm.lines(),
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


def pd_line(vdd, edges):
    """PD's source in the lock deck; edges is a list of (time, high) pairs, starting high."""
    points = [f"0 {vdd}"]
    level = vdd
    for time, high in edges:
        new = vdd if high else 0.0
        points += [f"{time:.6g} {level}", f"{time + 1e-9:.6g} {new}"]
        level = new
    return f"Vpdsrc pd_base 0 pwl({' '.join(points)})"


def code_held(code, vdd):
    """Slave code pins held by the bench at the locked code, for AC, noise and distortion runs."""
    lines = ["* LOCKED CODE HELD"]
    for bit in range(BITS):
        level = vdd if (code >> bit) & 1 else 0
        lines.append(f"Vscode{bit} scode{bit} 0 {level}")
    return "\n".join(lines)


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


def held_deck(corner, title, code, signal, control, options=(), leapfrog=None, vcm=BENCH_VCM):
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
        references(vcm), half_bridge(signal), adc_load(),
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


def edit_deck(text, corner, lines=(), control=None, parents=PARENTS):
    """A plain deck made ready for the corner: its cell includes and d_cosim model give way to the corner's
    netlists and the given parents, each given line takes the place of the deck's line of the same name (or
    goes in ahead of the control block), and control, if given, replaces the control block."""
    deck = text.splitlines()
    if not deck or deck[0].startswith((".", "*")) or not deck[0].strip():
        raise BenchError("a deck must begin with its title line")
    kept = [line for line in deck[1:] if not line.lower().startswith((".include $root/cells/",
                                                                      ".model daybreak_ctrl "))]
    body = [deck[0], includes(corner, parents)] + kept

    def key(line):
        fields = line.split()
        return fields[0].lower() if fields and not line.startswith(("*", "+")) else None

    if ".control" not in body or ".endc" not in body:
        raise BenchError("the deck has no control block")

    for line in lines:
        places = [i for i, old in enumerate(body) if key(old) == key(line)]
        if len(places) > 1:
            raise BenchError(f"the deck holds {key(line)} more than once")
        if places:
            body[places[0]] = line
        else:
            body.insert(body.index(".control"), line)

    if control is not None:
        body[body.index(".control") + 1:body.index(".endc")] = list(control)

    text = "\n".join(body) + "\n"
    if "$ROOT" in text:
        raise BenchError("the deck still names $ROOT")
    return text


LOCK_DECK = ROOT / "benches" / "lock.sp"


def lock_deck(corner, pd_edges, run_lines, signal="0", save=(), record="lock.dat", vcm=BENCH_VCM):
    """The plain lock deck at the corner: PD moved as given, then run_lines, then the saved nodes written."""
    vdd = corner.vdd
    saves = " ".join(["v(locked)"] + [f"v(code{b})" for b in range(BITS)] + list(save))
    lines = [f"Vsig vsig 0 {signal}", pd_line(vdd, pd_edges), *vcm.lines()]
    control = [f"save {saves}", *run_lines, "set wr_singlescale", "set wr_vecnames", f"wrdata {record} {saves}"]
    return edit_deck(LOCK_DECK.read_text(), corner, lines, control)
