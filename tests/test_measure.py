"""Tests of tools/measure.py on the synthetic waveforms that tests/gen_cases.py writes into tests/cases/."""

import pathlib
import subprocess
import sys

import pytest

HERE = pathlib.Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "tools"))
sys.path.insert(0, str(HERE))

import gen_cases  # noqa: E402
import measure  # noqa: E402

CASES = HERE / "cases"


@pytest.fixture(scope="module", autouse=True)
def cases():
    gen_cases.main(CASES)


def charges(name):
    w = measure.Waves(CASES / name)
    ia, ib = w["isw_a"], w["isw_b"]
    return measure.cycle_charges(w.t, ia, ib) + measure.cycle_charges(w.t, ib, ia)


def test_known_reverse_charge_within_one_percent():
    cycles = charges("known_reverse.raw")  # both channels: each carries the same lobes
    assert len(cycles) >= 2 * (gen_cases.CYCLES - 2)
    for _, _, qf, qr in cycles:
        assert qf == pytest.approx(gen_cases.QF, rel=0.01)
        assert qr == pytest.approx(gen_cases.QR, rel=0.01)
    assert measure.reverse_pct(cycles) == pytest.approx(100 * gen_cases.QR / gen_cases.QF, rel=0.01)


def test_swapped_edge_counts_reverse_before_forward():
    # Reverse current at turn-on (before the forward lobe) counts as much as after it.
    cycles = charges("swapped_edge.raw")
    assert measure.reverse_pct(cycles) == pytest.approx(100 * gen_cases.QR / gen_cases.QF, rel=0.01)


def test_sign_flip_is_refused():
    # Channel A measured the other way round: its cycles carry more reverse than forward charge in all.
    w = measure.Waves(CASES / "sign_flip.raw")
    with pytest.raises(measure.MeasureError, match="more reverse than forward"):
        measure.reverse_pct(measure.cycle_charges(w.t, w["isw_a"], w["isw_b"]))


def test_truncated_raw_is_refused_with_clear_error():
    with pytest.raises(measure.MeasureError, match="not a complete ngspice raw file"):
        measure.Waves(CASES / "truncated.raw")
    done = subprocess.run([sys.executable, str(HERE.parent / "tools" / "measure.py"), "eff", str(CASES / "truncated.raw"),
                           "--fc", "14e6"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "not a complete ngspice raw file" in done.stderr
    assert " = " not in done.stdout


def test_missing_vector_names_what_exists():
    w = measure.Waves(CASES / "known_reverse.raw")
    with pytest.raises(measure.MeasureError, match="no vector 'vload'.*isw_a"):
        w["vload"]


def test_settling_of_a_code_sequence():
    # 15 at reset, steps down to 7, then dithers 7/8: settled from the first 8 within +-1 of the final 7 or 8.
    seq = [15, 14, 13, 12, 11, 10, 9, 8, 7, 8, 7, 8, 7, 7, 8, 7, 8, 7, 8, 7, 7, 8, 7, 8]
    index, final = measure.settling(seq)
    assert final in (7, 8)
    assert index == seq.index(9 if final == 8 else 8)


def test_code_still_moving_at_the_end_is_not_settled():
    # the last cycle is two steps from the mode of the last 16: no settled cycle is left, so no figure
    seq = [15, 14, 13, 12, 11, 10, 9, 8, 7, 8, 7, 8, 7, 7, 8, 7, 8, 7, 8, 7, 7, 8, 7, 5]
    with pytest.raises(measure.MeasureError, match="not settled at the end"):
        measure.settling(seq)


def starts_of(name):
    return measure.parse_starts((CASES / f"{name}.txt").read_text())


def test_start_that_holds_its_presets_passes():
    measure.check_start(measure.Waves(CASES / "start_good.raw"), starts_of("start_good"))


def test_start_from_a_fallen_back_operating_point_is_refused():
    # Review finding R18: every ss run began with VOUT at 0.41 V when the operating point fell back.
    with pytest.raises(measure.MeasureError, match=r"start check: v\(vout\) = 0.41"):
        measure.check_start(measure.Waves(CASES / "start_fallback.raw"), starts_of("start_fallback"))


def test_start_with_a_latch_half_way_is_refused():
    # Review finding R24: a latch left between its states (uic from 0 V, or metastable) is not a start.
    with pytest.raises(measure.MeasureError, match=r"xcmpa.q"):
        measure.check_start(measure.Waves(CASES / "start_latch.raw"), starts_of("start_latch"))


def test_start_without_presets_is_refused():
    with pytest.raises(measure.MeasureError, match="no presets"):
        measure.check_start(measure.Waves(CASES / "start_good.raw"), [])


def test_post_refuses_a_bad_start():
    done = subprocess.run([sys.executable, str(HERE.parent / "tools" / "measure.py"), "regulation",
                           str(CASES / "start_fallback.raw")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "start check" in done.stderr
    assert " = " not in done.stdout


def cold(name):
    done = subprocess.run([sys.executable, str(HERE.parent / "tools" / "measure.py"), "coldstart", str(CASES / f"{name}.raw")],
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done, {key: float(value) for key, value in figures.items()}


def test_cold_start_reaching_the_target_once():
    done, figures = cold("cold_ok")
    assert done.returncode == 0, done.stderr
    assert figures["t32_us"] == pytest.approx(1e6 * gen_cases.COLD_T32, abs=0.01)
    assert figures["act_rise_us"] == pytest.approx(1e6 * gen_cases.COLD_RISE, abs=0.01)
    assert figures["chatter"] == 0


def test_cold_start_that_falls_back_and_never_arrives():
    done, figures = cold("cold_chatter")
    assert done.returncode == 0, done.stderr
    assert figures["t32_us"] == measure.NEVER
    assert figures["act_rise_us"] == pytest.approx(1e6 * gen_cases.COLD_RISE, abs=0.01)
    assert figures["chatter"] == len(gen_cases.COLD_TOGGLES)


def test_cold_start_cut_off_before_its_end_is_refused():
    done, figures = cold("cold_early")
    assert done.returncode != 0
    assert "stopped early" in done.stderr
    assert not figures


def test_cold_start_without_its_longest_end_is_refused():
    with pytest.raises(measure.MeasureError, match="t_max"):
        measure.measure("coldstart", CASES / "cold_ok.raw", fc=6e6)
