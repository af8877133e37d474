#!/usr/bin/env python3
"""The model bench: block decks at the corner, the real-number model, and the transistors' efficiency point."""

import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402
from extract import ExtractError  # noqa: E402

MODEL_SOURCES = ("rtl/maprex_trim.sv", "model/maprex_model.sv", "model/model_run.sv")

# the specification's conditions: cold start from zero energy, 3.8 V, 10 mA, at both ends of the carrier range
# (the worse one counts); the efficiency point at 14 MHz, 20 mA, 3.8 V
COLD_FC = (6e6, 14e6)
COLD = {"amp": 3.8, "iload": 10e-3, "tstop": 60e-6}
EFF = {"fc": 14e6, "amp": 3.8, "iload": 20e-3}
EFF_MODEL_TSTOP = 20e-6   # ~280 carrier cycles: the codes settle and at least 10 whole cycles follow

# extracted parameters as printed figures: name, plusarg, scale to the printed unit
SHOWN = (("ron_p_ohm", "ron_p", 1), ("ron_n_ohm", "ron_n", 1), ("vtn_v", "vtn", 1), ("dio_is_a", "dio_is", 1),
         ("dio_n", "dio_n", 1), ("sub_is_a", "sub_is", 1), ("sub_n", "sub_n", 1), ("cac_pf", "cac", 1e12), ("cdec_nf", "cdec", 1e9), ("qg_p_pc", "qg_p", 1e12),
         ("ilim_k_ma_v2", "ilim_k", 1e3), ("ilim_vt_v", "ilim_vt", 1), ("t_on_ns", "t_on", 1e9),
         ("t_off_ns", "t_off", 1e9), ("cmp_off0_mv", "cmp_off0", 1e3), ("cmp_lsb_mv", "cmp_lsb", 1e3),
         ("div", "div", 1), ("ea_gm_us", "ea_gm", 1e6), ("ea_rout_mohm", "ea_rout", 1e-6), ("ea_cc_pf", "ea_cc", 1e12),
         ("ea_rz_kohm", "ea_rz", 1e-3), ("ea_cvcl_ff", "ea_cvcl", 1e15), ("ea_tss_us", "ea_tss", 1e6),
         ("vcl_hold_v", "vcl_hold", 1), ("vcl_max_v", "vcl_max", 1), ("det_rise_v", "det_rise", 1),
         ("det_fall_v", "det_fall", 1), ("iq_ua", "iq", 1e6))


def plusargs(values):
    return [f"+{name}={value:.6g}" for name, value in values.items()]


def model_figures(text, case):
    """The figures that the bench takes from one run of the model."""
    names = ["coldstart_us"] if case == "coldstart" else ["eff_pct", "code_margin"]
    return extract.figures(text, names, f"model, case {case}")


def build_model(folder):
    missing = [source for source in MODEL_SOURCES if not (ROOT / source).is_file()]
    if missing:
        raise ExtractError(f"the model is not there: no {', '.join(missing)}")
    vvp = folder / "model_run.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *MODEL_SOURCES], cwd=ROOT, capture_output=True,
                          text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ExtractError(f"iverilog failed ({folder / 'iverilog.log'}): {(done.stdout + done.stderr).strip()[:400]}")
    return vvp


def run_model(vvp, params_file, case, conditions, folder):
    args = [f"+case={case}", *plusargs(conditions), *params_file.read_text().split()]
    done = subprocess.run(["vvp", "-n", str(vvp), *args], cwd=folder, capture_output=True, text=True)
    name = f"model_{case}_{conditions['fc'] / 1e6:g}mhz"
    (folder / f"{name}.log").write_text(" ".join(["vvp -n", str(vvp), *args]) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise ExtractError(f"the model stopped ({folder / name}.log): {(done.stdout + done.stderr).strip()[-400:]}")
    return model_figures(done.stdout, case)


def transistor_eff(run):
    """eff_pct (and the gate drive) of the whole circuit at the efficiency point, by the project's measurement."""
    run.text()
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), "eff", str(run.folder / "eff.raw")],
                          cwd=run.folder, capture_output=True, text=True)
    (run.folder / "measure.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ExtractError(f"measure.py eff: {done.stderr.strip()}")
    return extract.figures(done.stdout, ["eff_pct", "pgate_mw"], "measure.py eff")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    def show(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    eff_run = None
    try:
        corner = extract.Corner()
        corner.dir.mkdir(parents=True, exist_ok=True)
        cpu_before = children_cpu()
        vvp = build_model(corner.dir)
        model_cpu = children_cpu() - cpu_before

        # the transistors' efficiency point runs beside the extraction: two simulations at a time
        eff_run = extract.Run(corner, "eff", ROOT / "benches" / "eff.sp", EFF, strict_op=False)
        values, runs = extract.extract(corner, EFF, log=lambda text: print(text, file=sys.stderr))
        params_file = corner.dir / "model_params.args"
        params_file.write_text(extract.parameter_lines(values, corner))
        for name, key, scale in SHOWN:
            show(name, values[key] * scale)
        show("advance15_mv", 1e3 * (values["cmp_off0"] + 15 * values["cmp_lsb"]))
        show("extract_cpu_s", sum(run.cpu_seconds() or 0.0 for run in runs))

        cpu_before = children_cpu()
        cold = [run_model(vvp, params_file, "coldstart", {"fc": fc, **COLD}, corner.dir)["coldstart_us"]
                for fc in COLD_FC]
        model_eff = run_model(vvp, params_file, "eff", {**EFF, "tstop": EFF_MODEL_TSTOP}, corner.dir)
        show("model_cpu_s", model_cpu + children_cpu() - cpu_before)
        for fc, value in zip(COLD_FC, cold):
            show(f"coldstart_us_{fc / 1e6:g}", value)
        show("coldstart_us", max(cold))
        show("eff_model_pct", model_eff["eff_pct"])
        show("code_margin", model_eff["code_margin"])

        transistors = transistor_eff(eff_run)
        show("eff_transistor_pct", transistors["eff_pct"])
        show("eff_transistor_pgate_mw", transistors["pgate_mw"])
        show("eff_cpu_s", eff_run.cpu_seconds() or 0.0)
        show("eff_error_pts", abs(model_eff["eff_pct"] - transistors["eff_pct"]))
    except (ExtractError, OSError) as error:
        if eff_run is not None and eff_run.process.poll() is None:
            eff_run.process.terminate()
            eff_run.process.wait()
        print(f"model_bench.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
