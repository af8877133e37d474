#!/usr/bin/env python3
"""The trim logic's bench around the model in Icarus: its cases, and "failures = N".

    logic_bench.py [--params FILE] [--out DIR] [--vcd]
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/maprex_trim.sv", "model/maprex_model.sv", "benches/logic/logic_bench.sv"]
PARAMS = "tests/cases/model_params_tt.args"

# name, plusargs, what the case must show beside zero failures
CASES = [
    ("settle_14mhz", "+fc=14e6 +amp=3.8 +iload=20e-3 +t_end_us=6 +t_reset_us=3.5", None),
    ("light_6mhz", "+fc=6e6 +amp=5.0 +iload=0.5e-3 +t_end_us=8", None),
    # Comparator offsets far from zero, of both signs: the codes must run onto their end stops and stay there.
    ("offset_high", "+fc=14e6 +amp=3.8 +iload=20e-3 +t_end_us=4 +cmp_off0=0.4", "end_stop"),
    ("offset_low", "+fc=14e6 +amp=3.8 +iload=20e-3 +t_end_us=4 +cmp_off0=-0.4", "end_stop"),
]

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?: (.*))?$", re.M)


def read_params(path):
    args = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if not re.fullmatch(r"\+\w+=\S+", line):
            sys.exit(f"logic_bench.py: {path}:{number}: not a plusarg: {line!r}")
        args.append(line)
    if not args:
        sys.exit(f"logic_bench.py: {path} holds no parameters")
    return args


def override(params, extra):
    """The case's plusargs replace the file's of the same name (Icarus takes the first match)."""
    names = {a.split("=", 1)[0] for a in extra}
    return extra + [p for p in params if p.split("=", 1)[0] not in names]


def parse(text):
    """The figures of one run; every one the bench prints at its end must be there."""
    figures = {m.group(1): m.group(2) for m in FIGURE.finditer(text)}
    for name in ("checks", "steps", "end_stop_edges", "failures"):
        if name not in figures:
            raise ValueError(f"the run printed no '{name} = ...' line")
    return {k: float(v) for k, v in figures.items() if k != "final_codes"}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(ROOT / PARAMS))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--vcd", action="store_true", help="dump the trim logic's activity of the first case")
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    params = read_params(args.params)
    vvp = out / "logic_bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(ROOT / s) for s in SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit(f"logic_bench.py: iverilog failed:\n{build.stdout}{build.stderr}")

    failures = 0
    for index, (name, plusargs, needs) in enumerate(CASES):
        extra = plusargs.split()
        if args.vcd and index == 0:
            extra.append(f"+vcd={out / 'trim_activity.vcd'}")
        run = subprocess.run(["vvp", "-n", str(vvp)] + override(params, extra), capture_output=True, text=True,
                             cwd=out)
        (out / f"{name}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            sys.exit(f"logic_bench.py: case {name} stopped (exit {run.returncode}); see {out / name}.log")
        try:
            figures = parse(run.stdout)
        except ValueError as error:
            sys.exit(f"logic_bench.py: case {name}: {error}; see {out / name}.log")
        case_failures = int(figures["failures"])
        if needs == "end_stop" and figures["end_stop_edges"] < 10:
            print(f"case {name}: the codes reached an end stop on only {figures['end_stop_edges']:.0f} edges")
            case_failures += 1
        for line in run.stdout.splitlines():
            if line.startswith("FAIL"):
                print(f"case {name}: {line}")
        print(f"case {name}: {figures['checks']:.0f} checks, {figures['steps']:.0f} steps, "
              f"{figures['end_stop_edges']:.0f} edges at an end stop, {case_failures} failures")
        failures += case_failures

    print(f"cases = {len(CASES)}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
