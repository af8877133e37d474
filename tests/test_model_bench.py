"""Tests of the model bench's readers and fits (model/extract.py, tools/model_bench.py) on texts and points with
known answers."""

import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "model"))
sys.path.insert(0, str(HERE.parent / "tools"))

import extract  # noqa: E402
import model_bench  # noqa: E402
from extract import ExtractError  # noqa: E402

LOG = """Circuit: * model bench: bridge at tt
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gn_a                =  5.417436e-01
ron_p = 1.34576
ron_n = 0.434742
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ivo                 =  -3.988216e-05 from=  5.000000e-09 to=  4.335985e-07
cac = 1.42363E-11
gn_a = 0.542
cpu_s = 0.93
"""


# ----------------------------------------------------------------------------------------------- figures

def test_figures_read_known_values():
    got = extract.figures(LOG, ["ron_p", "ron_n", "cac"])
    assert got == {"ron_p": 1.34576, "ron_n": 0.434742, "cac": pytest.approx(1.42363e-11)}


def test_figures_take_the_last_line_of_a_name():
    # a measure's own line comes first, the deck's echo of the checked value last
    assert extract.figures(LOG, ["gn_a"])["gn_a"] == 0.542


def test_figures_missing_line_fails():
    with pytest.raises(ExtractError, match="no line 'vtn = number'"):
        extract.figures(LOG, ["ron_p", "vtn"])


@pytest.mark.parametrize("line", ["ron_p = ", "ron_p = abc", "ron_p = 1.2 3.4", "ron_p = nan", "ron_p = 1.3e"])
def test_figures_garbled_line_fails(line):
    with pytest.raises(ExtractError, match="ron_p"):
        extract.figures(LOG + line + "\n", ["ron_p"])


def test_figures_window_suffix_is_not_a_number():
    # a measure line with its window is not taken for a figure of that name
    with pytest.raises(ExtractError, match="ivo"):
        extract.figures(LOG, ["ivo"])


# ------------------------------------------------------------------------------------------- ngspice logs

def test_clean_log_passes():
    extract.check_log(LOG, "bridge", 27.0)


def test_failed_measure_fails_unless_the_deck_expects_it():
    text = LOG + "Error: measure  th4  find(AT) : out of interval\n meas tran th4 find v(inpc) when v(drv)=1.65 failed!\n"
    with pytest.raises(ExtractError, match="th4"):
        extract.check_log(text, "turnoff", 27.0)
    extract.check_log(text, "turnoff", 27.0, allowed=("th4",))
    with pytest.raises(ExtractError, match="th8"):
        extract.check_log(text + " meas tran th8 find v(inpc) when v(drv)=1.65 failed!\n", "turnoff", 27.0,
                          allowed=("th4",))


@pytest.mark.parametrize("line", ["Error: no such vector i(vx)", "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
                                  "run simulation(s) aborted",
                                  "Warning from checkvalid: vector i_12 is not available or has zero length."])
def test_error_lines_fail(line):
    with pytest.raises(ExtractError):
        extract.check_log(LOG + line + "\n", "deck", 27.0)


def test_wrong_temperature_fails():
    with pytest.raises(ExtractError, match="not at the corner's -40 C"):
        extract.check_log(LOG, "deck", -40.0)


def test_run_that_stopped_early_fails():
    with pytest.raises(ExtractError, match="stopped before its end"):
        extract.check_log(LOG.replace("cpu_s = 0.93\n", ""), "deck", 27.0)


def test_transient_fallback_fails_in_a_block_deck():
    text = LOG + "Note: Transient op finished successfully\n"
    with pytest.raises(ExtractError, match="transient fallback"):
        extract.check_log(text, "deck", 27.0)
    extract.check_log(text, "eff", 27.0, strict_op=False)


# --------------------------------------------------------------------------------------------- the model

MODEL_COLD = "VCD info: nothing\ncoldstart_us = 23.41\nsettle_cycles = 12\n"
MODEL_EFF = "eff_pct = 84.2\nrev_pct = 2.5\ncode_a = 9\ncode_b = 8\ncode_margin = 5\n"


def test_model_output_read():
    assert model_bench.model_figures(MODEL_COLD, "coldstart") == {"coldstart_us": 23.41}
    assert model_bench.model_figures(MODEL_EFF, "eff") == {"eff_pct": 84.2, "code_margin": 5.0}


def test_model_output_missing_figure_fails():
    with pytest.raises(ExtractError, match="code_margin"):
        model_bench.model_figures(MODEL_EFF.replace("code_margin = 5\n", ""), "eff")
    with pytest.raises(ExtractError, match="coldstart_us"):
        model_bench.model_figures("never reached 3.2 V\n", "coldstart")


def test_model_output_garbled_figure_fails():
    with pytest.raises(ExtractError, match="eff_pct"):
        model_bench.model_figures(MODEL_EFF.replace("eff_pct = 84.2", "eff_pct = 84.2%"), "eff")


# -------------------------------------------------------------------------------------------------- fits

@pytest.mark.parametrize("order", [1, -1])
def test_square_law_recovers_known_law(order):
    vcl = np.array([1.0, 1.3, 1.6, 1.9])[::order]
    current = 0.06 * (vcl - 0.45) ** 2
    k, vt = extract.square_law(vcl, current)
    assert k == pytest.approx(0.06, rel=1e-9)
    assert vt == pytest.approx(0.45, abs=1e-9)


def test_square_law_tells_a_factor_of_two():
    k, _ = extract.square_law([1.0, 1.5, 2.0], [2 * 0.03 * (v - 0.5) ** 2 for v in (1.0, 1.5, 2.0)])
    assert k == pytest.approx(0.06, rel=1e-9)


def test_square_law_refuses_a_falling_or_zero_current():
    with pytest.raises(ExtractError, match="does not rise"):
        extract.square_law([1.0, 1.5, 2.0], [0.09, 0.04, 0.01])
    with pytest.raises(ExtractError, match="positive"):
        extract.square_law([1.0, 1.5, 2.0], [0.0, 0.04, 0.09])
    with pytest.raises(ExtractError, match="two or more points"):
        extract.square_law([1.5], [0.04])


def test_limit_points_keep_the_window_in_either_order():
    vcl = [0.9, 1.1, 1.3, 1.5, 1.7, 1.9, 2.1]
    current = [3.6e-3, 30.7e-3, 50e-3, 64.7e-3, 84.2e-3, 120e-3, 181e-3]   # tt, 1.5 V across the switch
    assert extract.limit_points(vcl, current) == (vcl[1:6], current[1:6])
    assert extract.limit_points(vcl[::-1], current[::-1]) == (vcl[1:6][::-1], current[1:6][::-1])


def test_limit_points_refuse_too_few():
    with pytest.raises(ExtractError, match="2 of the points"):
        extract.limit_points([0.9, 1.5, 1.9, 2.1], [3e-3, 60e-3, 120e-3, 300e-3])


def test_linear_threshold_recovers_known_law():
    vgs = np.array([3.3, 1.2, 2.6, 1.9])
    k, vt = extract.linear_threshold(vgs, 0.8 * (vgs - 0.7))
    assert (k, vt) == (pytest.approx(0.8), pytest.approx(0.7))


@pytest.mark.parametrize("temp", [-40.0, 27.0, 105.0])
def test_diode_fit_recovers_known_law(temp):
    vt = extract.thermal_voltage(temp)
    current = np.array([8e-3, 16e-3, 32e-3, 64e-3])
    voltage = 1.7 * vt * np.log(current / 2e-12 + 1)
    i_s, n = extract.diode_fit(voltage, current, temp)
    assert i_s == pytest.approx(2e-12, rel=1e-6)
    assert n == pytest.approx(1.7, rel=1e-9)


def test_diode_fit_refuses_a_reverse_current():
    with pytest.raises(ExtractError, match="forward"):
        extract.diode_fit([0.5, 0.6], [-1e-3, 1e-3], 27.0)


def test_thermal_voltage_at_room_temperature():
    assert extract.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


# ---------------------------------------------------------------------------------- decks and parameters

def test_parameter_file_holds_each_name_once_in_order():
    corner = type("C", (), {"params": {"lcoil": 2e-8, "qcoil": 30.0, "lbond": 1e-9, "cload": 1e-7, "vref": 1.2,
                                       "temp": -40.0}})()
    values = {name: float(n + 1) for n, name in enumerate(extract.PARAMETERS)}
    lines = extract.parameter_lines(values, corner).split()
    names = [line[1:].split("=")[0] for line in lines]
    assert names == [*extract.PARAMETERS, *extract.CONDITIONS]
    assert "+temp=-40" in lines and "+ron_p=1" in lines and "+iq=28" in lines


def test_corner_needs_its_environment():
    with pytest.raises(ExtractError, match="SIGNOFF_CORNER is not set"):
        extract.Corner({})


def test_flatten_reads_includes_and_leaves_cells_out(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell a b\nr1 a b 1\n.ends cell\n")
    (tmp_path / "env.spice").write_text("* env\n.param x=1\n.end\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include env.spice\n.include cell.spice\nx1 a 0 cell\nvs a 0 {x}\n"
                    ".control\nshell $ROOT/tools/cpu_seconds.sh\n.endc\n.end\n")
    lines = extract.flatten(deck, {(tmp_path / "cell.spice").resolve()})
    assert ".param x=1" in lines and ".subckt cell a b" not in lines
    assert not any(line.strip().lower() == ".end" for line in lines)
    assert f"shell {extract.ROOT}/tools/cpu_seconds.sh" in lines


def test_flatten_refuses_own_models_and_temperature(tmp_path):
    for line in (".lib /some/models.lib tt", ".temp 25"):
        deck = tmp_path / "deck.sp"
        deck.write_text(f"* deck\n{line}\n")
        with pytest.raises(ExtractError, match="header sets"):
            extract.flatten(deck, set())


def test_picked_instances_keep_their_nodes():
    text = extract.picked_cells()
    assert ".subckt erramp_xrz vcl rz gnd" in text
    assert ".subckt erramp_xcc rz gnd" in text
    assert ".subckt maprex_xcdec vout ndec" in text
