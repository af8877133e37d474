#!/usr/bin/env python3
"""Parameters of the real-number model, extracted from block decks at one sign-off corner."""

import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
CONFIG = ROOT / "signoff" / "maprex.toml"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# the model's plusargs (model/maprex_model.sv), in the order of the parameter file
PARAMETERS = ("ron_p", "ron_n", "vtn", "dio_is", "dio_n", "sub_is", "sub_n", "cac", "cdec", "qg_p", "ilim_k", "ilim_vt",
              "t_on", "t_off", "cmp_off0", "cmp_lsb", "div", "ea_gm", "ea_rout", "ea_cc", "ea_rz", "ea_cvcl",
              "ea_tss", "vcl_hold", "vcl_max", "det_rise", "det_fall", "iq")
CONDITIONS = ("lcoil", "qcoil", "lbond", "cload", "vref", "temp")

# instance lines that the passives deck simulates alone: (netlist, instance, subcircuit name in the deck)
PICKED = (("analog/erramp.spice", "XRZ", "erramp_xrz"),
          ("analog/erramp.spice", "XCC", "erramp_xcc"),
          ("analog/maprex.spice", "xcdec", "maprex_xcdec"))

# switch currents over which the current limit is fitted: from below the 20 mA point's ~30 mA peaks to above the
# cold start's ~100 mA, short of full drive (the switch in triode)
LIMIT_WINDOW = (10e-3, 150e-3)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
INCLUDE = re.compile(r"""^\s*\.include\s+["']?([^"'\s]+)["']?\s*$""", re.I)
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*\bfailed!", re.I)
MEASURE_ERROR = re.compile(r"^Error: measure\s+(\w+)\b", re.I)
FATAL = re.compile(r"^(Error\b|Warning(: (upper|lower) limit| from checkvalid| : IC on non-existent node)|"
                   r".*\b(aborted|timestep too small|singular matrix|could not find a valid modelname)\b)", re.I)
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")


class ExtractError(Exception):
    """A parameter that could not be extracted: a deck that failed, a figure missing or garbled, a bad fit."""


# ----------------------------------------------------------------------------------------- reading output

def figures(text, names, where="output"):
    """The last 'name = number' of each name in text; a name missing, or last seen with no number, is an error."""
    seen = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            seen[match[1]] = match[2]
    values = {}
    for name in names:
        if name not in seen:
            raise ExtractError(f"{where}: no line '{name} = number'")
        try:
            value = float(seen[name])
        except ValueError:
            raise ExtractError(f"{where}: '{name} = {seen[name]}' is not a number") from None
        if not math.isfinite(value):
            raise ExtractError(f"{where}: '{name} = {seen[name]}' is not finite")
        values[name] = value
    return values


def check_log(text, where, temp, allowed=(), strict_op=True):
    """Refuses an ngspice log with an error, a failed measure that the deck does not expect, an operating point
    that fell back to a transient, an analysis at another temperature, or no CPU time at its end."""
    allowed = {name.lower() for name in allowed}
    for line in text.splitlines():
        failed = FAILED_MEASURE.match(line) or MEASURE_ERROR.match(line)
        if failed:
            if failed[1].lower() in allowed:
                continue
            raise ExtractError(f"{where}: {line.strip()}")
        if FATAL.match(line):
            raise ExtractError(f"{where}: {line.strip()}")
    if strict_op and "Transient op finished" in text:
        raise ExtractError(f"{where}: an operating point converged only by ngspice's transient fallback")
    temps = {float(value) for value in ANALYSIS_TEMP.findall(text)}
    if not temps:
        raise ExtractError(f"{where}: the deck ran no analysis")
    if any(abs(value - temp) > 0.01 for value in temps):
        raise ExtractError(f"{where}: analysis at {sorted(temps)} C, not at the corner's {temp:g} C")
    if not re.search(r"(?m)^cpu_s = [0-9.]+", text):
        raise ExtractError(f"{where}: the deck stopped before its end (no 'cpu_s = ...')")


# ------------------------------------------------------------------------------------------------- fits

def line_fit(x, y):
    """Least-squares slope and intercept."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or len(x) != len(y) or np.ptp(x) == 0:
        raise ExtractError(f"a line needs two or more points at distinct x (got x = {list(x)})")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def square_law(vcl, current):
    """(k, vt) of current = k*(vcl - vt)^2, fitted as a line through sqrt(current)."""
    current = np.asarray(current, float)
    if np.any(current <= 0):
        raise ExtractError(f"square law: every current must be positive (got {list(current)})")
    slope, intercept = line_fit(vcl, np.sqrt(current))
    if slope <= 0:
        raise ExtractError("square law: the current does not rise with vcl")
    return slope ** 2, -intercept / slope


def linear_threshold(vgs, conductance):
    """(k, vt) of conductance = k*(vgs - vt), a MOSFET's linear region."""
    slope, intercept = line_fit(vgs, conductance)
    if slope <= 0:
        raise ExtractError("threshold: the conductance does not rise with the gate voltage")
    return slope, -intercept / slope


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def diode_fit(voltage, current, temp_c):
    """(is, n) of current = is*(exp(voltage/(n*kT/q)) - 1), fitted as a line through log(current)."""
    current = np.asarray(current, float)
    if np.any(current <= 0):
        raise ExtractError(f"diode: every current must be forward (got {list(current)})")
    slope, intercept = line_fit(voltage, np.log(current))
    if slope <= 0:
        raise ExtractError("diode: the current does not rise with the voltage")
    return math.exp(intercept), 1.0 / (slope * thermal_voltage(temp_c))


# ------------------------------------------------------------------------------------------ the corner

class Corner:
    """The sign-off run's corner, as its command bench receives it."""

    def __init__(self, environ=os.environ):
        def need(name):
            if not environ.get(name):
                raise ExtractError(f"{name} is not set: run this through `signoff sim` or `signoff run`")
            return environ[name]

        self.name = need("SIGNOFF_CORNER")
        self.temp = float(need("SIGNOFF_TEMP"))
        self.dir = pathlib.Path(need("SIGNOFF_DIR"))
        self.header = pathlib.Path(need("SIGNOFF_HEADER"))
        self.netlist = pathlib.Path(need("SIGNOFF_NETLIST"))
        self.params = {name: float(need(f"SIGNOFF_{name.upper()}")) for name in CONDITIONS if name != "temp"}
        self.params["temp"] = self.temp

    def header_text(self):
        return self.header.read_text()

    def cells_text(self, extra=""):
        """The bench's cell (the comparator) from the sign-off netlist, the other blocks from their schematics."""
        given = self.netlist.read_text()
        defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", given)}
        parts = [given]
        for cell, path in library_cells():
            if cell.lower() not in defined:
                parts.append(path.read_text())
        return "\n".join(parts + [extra])


def library_cells():
    library = tomllib.loads(CONFIG.read_text())["library"]
    return [(cell, ROOT / library["schematic"].format(cell=cell)) for cell in library["cells"]]


# --------------------------------------------------------------------------------------- decks and runs

def flatten(path, skip, parents=()):
    """A deck's lines with its own includes read in (the blocks' schematics left out: the run supplies them)."""
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("${ROOT}", str(ROOT)).replace("$ROOT", str(ROOT))
        include = INCLUDE.match(line)
        if include:
            target = (path.parent / include[1]).resolve()
            if target in skip:
                continue
            if target in parents or target == path:
                raise ExtractError(f"{path}: includes {target} in a loop")
            if not target.is_file():
                raise ExtractError(f"{path}: no such include {include[1]}")
            lines += flatten(target, skip, (*parents, path))
        elif re.match(r"^\s*\.(lib|temp)\b", line, re.I):
            raise ExtractError(f"{path}: '{line.strip()}': the corner's header sets the models and temperature")
        elif not re.match(r"^\s*\.end\s*$", line, re.I):
            lines.append(line)
    return lines


def picked_cells():
    """Each instance of PICKED wrapped in a subcircuit whose ports are the line's nodes, in order."""
    text = []
    for netlist, instance, name in PICKED:
        source = (ROOT / netlist).read_text().replace("\n+", " ")
        for line in source.splitlines():
            words = line.split("$")[0].split()
            if words and words[0].lower() == instance.lower():
                break
        else:
            raise ExtractError(f"{netlist}: no instance {instance}")
        if words[0][0].lower() == "x":
            plain = [word for word in words[1:] if "=" not in word]
            nodes = plain[:-1]
        else:
            nodes = words[1:3]
        text.append(f".subckt {name} {' '.join(dict.fromkeys(nodes))}\n{' '.join(words)}\n.ends {name}")
    return "\n".join(text)


def assemble(corner, deck, conditions=None, extra_cells=""):
    """run.sp: the corner's header, the cells, the deck, then the corner's and the run's parameters (the last
    .param of a name wins, so a deck may keep defaults)."""
    skip = {path.resolve() for _, path in library_cells()}
    header = corner.header_text()
    params = [line for line in header.splitlines() if line.lower().startswith(".param")]
    params += [f".param {name}={value:.10g}" for name, value in (conditions or {}).items()]
    # ngspice forgets one of the last parameters of a name that is defined twice unless spares follow them
    params.append(".param " + " ".join(f"spare{n}=0" for n in range(100)))
    return "\n".join([f"* model bench: {deck.stem} at {corner.name}", header, corner.cells_text(extra_cells),
                      *flatten(deck, skip), *params, ".end", ""])


class Run:
    """One ngspice run in its own folder under the corner's work folder (run.sp, run.log, .spiceinit)."""

    def __init__(self, corner, name, deck, conditions=None, allowed=(), strict_op=True, extra_cells=""):
        self.corner, self.name, self.allowed, self.strict_op = corner, name, allowed, strict_op
        self.folder = corner.dir / name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
        (self.folder / "run.sp").write_text(assemble(corner, deck, conditions, extra_cells))
        env = dict(os.environ, ROOT=str(ROOT), OPENBLAS_NUM_THREADS="1")
        with open(self.folder / "run.log", "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder, stdout=log,
                                            stderr=subprocess.STDOUT, env=env)

    def text(self):
        """The checked log, once the run has ended."""
        code = self.process.wait()
        text = (self.folder / "run.log").read_text(errors="replace")
        where = f"{self.name} ({self.folder / 'run.log'})"
        if code != 0:
            raise ExtractError(f"{where}: ngspice exited with {code}")
        check_log(text, where, self.corner.temp, self.allowed, self.strict_op)
        return text

    def figures(self, names):
        return figures(self.text(), names, f"{self.name} ({self.folder / 'run.log'})")

    def cpu_seconds(self):
        found = re.findall(r"(?m)^cpu_s = ([0-9.]+)", (self.folder / "run.log").read_text(errors="replace"))
        return float(found[-1]) if found else None


# ------------------------------------------------------------------------------------------ extraction

def positive(values, *names):
    for name in names:
        if not values[name] > 0:
            raise ExtractError(f"{name} = {values[name]:g}: not a positive value")
    return values


def extract_bridge(corner):
    run = Run(corner, "bridge", DECKS / "bridge.sp")
    points = "abcd"
    got = run.figures(["ron_p", "ron_n", "cac",
                       *(f"{kind}_{p}" for kind in ("vgs", "gn", "id", "vd", "vs") for p in points)])
    _, vtn = linear_threshold([got[f"vgs_{p}"] for p in points], [got[f"gn_{p}"] for p in points])
    dio_is, dio_n = diode_fit([got[f"vd_{p}"] for p in points], [got[f"id_{p}"] for p in points], corner.temp)
    # the substrate path is drawn at the passive path's currents
    sub_is, sub_n = diode_fit([got[f"vs_{p}"] for p in points], [got[f"id_{p}"] for p in points], corner.temp)
    values = {"ron_p": got["ron_p"], "ron_n": got["ron_n"], "vtn": vtn, "dio_is": dio_is, "dio_n": dio_n,
              "sub_is": sub_is, "sub_n": sub_n, "cac": got["cac"]}
    return run, positive(values, *values)


def extract_control(corner):
    run = Run(corner, "control", DECKS / "control.sp")
    got = run.figures(["det_rise", "det_fall", "iq_ctl"])
    if not got["det_rise"] > got["det_fall"] > 0:
        raise ExtractError(f"detector: rise {got['det_rise']:g} V not above fall {got['det_fall']:g} V")
    return run, positive(got, "iq_ctl")


def extract_erramp(corner, v_hold):
    run = Run(corner, "erramp", DECKS / "erramp.sp", {"v_hold": v_hold})
    got = run.figures(["div", "ea_gm", "ea_rout", "ea_cvcl", "vcl_max", "vcl_hold", "ea_tss"])
    return run, positive(got, *got)


def extract_passives(corner):
    run = Run(corner, "passives", DECKS / "passives.sp", extra_cells=picked_cells())
    return run, positive(run.figures(["ea_rz", "ea_cc", "cdec"]), "ea_rz", "ea_cc", "cdec")


def limit_points(vcl, current, low=LIMIT_WINDOW[0], high=LIMIT_WINDOW[1]):
    """The points whose switch current lies in the window that the current limit serves."""
    inside = [(v, i) for v, i in zip(vcl, current) if low <= i <= high]
    if len(inside) < 3:
        raise ExtractError(f"current limit: {len(inside)} of the points lie within {1e3 * low:g}-{1e3 * high:g} mA "
                           f"(currents {', '.join(f'{1e3 * i:.3g}' for i in current)} mA), 3 needed")
    return [v for v, _ in inside], [i for _, i in inside]


def extract_limit(corner):
    run = Run(corner, "limit", DECKS / "limit.sp")
    points = "abcdefg"
    got = run.figures([f"{kind}_{p}" for kind in ("vcl", "isw") for p in points])
    vcl, current = limit_points([got[f"vcl_{p}"] for p in points], [got[f"isw_{p}"] for p in points])
    ilim_k, ilim_vt = square_law(vcl, current)
    return run, positive({"ilim_k": ilim_k, "ilim_vt": ilim_vt}, "ilim_k")


def extract_gate(corner, conditions):
    run = Run(corner, "gate", DECKS / "gate.sp", conditions)
    got = run.figures(["qg_p", "gate_low", "gate_high", "vcl_gate"])
    if not got["gate_high"] - got["gate_low"] > 1.0:
        raise ExtractError(f"gate: the gate swung only {got['gate_low']:.3g}..{got['gate_high']:.3g} V")
    return run, positive({"qg_p": got["qg_p"]}, "qg_p")


def extract_turnoff(corner):
    # the sign-off deck of the comparator and driver; its first ramp's threshold (th4) may not be found
    run = Run(corner, "turnoff", ROOT / "benches" / "turnoff.sp", allowed=("th4",))
    got = run.figures(["ton_ns", "toff_ns_100_tri", "adv0_mv", "adv15_mv", "icmp_ua"])
    values = {"t_on": 1e-9 * got["ton_ns"], "t_off": 1e-9 * got["toff_ns_100_tri"], "cmp_off0": 1e-3 * got["adv0_mv"],
              "cmp_lsb": 1e-3 * (got["adv15_mv"] - got["adv0_mv"]) / 15, "icmp": 1e-6 * got["icmp_ua"]}
    return run, positive(values, "t_on", "t_off", "cmp_lsb", "icmp")


def extract(corner, point, log=print):
    """Every model parameter at the corner, and the runs that gave them. The gate drive's charge per cycle is
    taken at the efficiency point (amp, fc, iload); the error amplifier's hold at the detector's rise."""
    runs, values = [], {}

    def take(result):
        run, got = result
        runs.append(run)
        values.update(got)
        log(f"extract: {run.name} done")

    take(extract_control(corner))
    take(extract_erramp(corner, values["det_rise"]))
    take(extract_limit(corner))
    take(extract_gate(corner, {"amp": point["amp"], "fsw": point["fc"], "iload": point["iload"]}))
    take(extract_bridge(corner))
    take(extract_passives(corner))
    take(extract_turnoff(corner))
    values["iq"] = values.pop("iq_ctl") + 2 * values.pop("icmp")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ExtractError(f"not extracted: {', '.join(missing)}")
    return {name: values[name] for name in PARAMETERS}, runs


def parameter_lines(values, corner):
    """The parameter file: one plusarg a line, the extracted parameters, then the corner's conditions."""
    lines = [f"+{name}={values[name]:.6g}" for name in PARAMETERS]
    lines += [f"+{name}={corner.params[name]:.6g}" for name in CONDITIONS]
    return "\n".join(lines) + "\n"


def main(argv=None):
    args = list(sys.argv[1:] if argv is None else argv)
    try:
        corner = Corner()
        values, _ = extract(corner, {"amp": 3.8, "fc": 14e6, "iload": 20e-3},
                            log=lambda text: print(text, file=sys.stderr))
    except ExtractError as error:
        print(f"extract.py: error: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args[0]) if args else corner.dir / "model_params.args"
    out.write_text(parameter_lines(values, corner))
    print(f"extract.py: wrote {out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
