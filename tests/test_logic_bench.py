"""Tests of the logic bench's runner (tools/logic_bench.py) on short texts with known answers."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent.parent / "tools"))

import logic_bench  # noqa: E402

RUN = """FAIL at 1.390 us: code_b 15 after dl_a fell (edge 20, pol_b 1), expected 14
checks = 113
steps = 108
end_stop_edges = 46
final_codes = 0 15
failures = 87
"""


def test_figures_of_a_run():
    figures = logic_bench.parse(RUN)
    assert figures["failures"] == 87
    assert figures["checks"] == 113
    assert figures["end_stop_edges"] == 46


@pytest.mark.parametrize("missing", ["checks", "steps", "end_stop_edges", "failures"])
def test_a_run_without_a_figure_fails(missing):
    text = "\n".join(line for line in RUN.splitlines() if not line.startswith(missing + " ="))
    with pytest.raises(ValueError, match=missing):
        logic_bench.parse(text)


def test_a_garbled_figure_is_not_read():
    with pytest.raises(ValueError, match="failures"):
        logic_bench.parse(RUN.replace("failures = 87", "failures = x7"))


def test_case_plusargs_come_first_and_replace_the_file():
    params = ["+cmp_off0=0.0", "+ron_p=1.4"]
    assert logic_bench.override(params, ["+cmp_off0=0.4"]) == ["+cmp_off0=0.4", "+ron_p=1.4"]
    assert logic_bench.override(params, []) == params


def test_parameter_file(tmp_path):
    good = tmp_path / "good.args"
    good.write_text("# a comment\n+ron_p=1.4\n\n+vtn=0.8\n")
    assert logic_bench.read_params(good) == ["+ron_p=1.4", "+vtn=0.8"]
    bad = tmp_path / "bad.args"
    bad.write_text("+ron_p=1.4\nron_n 0.4\n")
    with pytest.raises(SystemExit, match="not a plusarg"):
        logic_bench.read_params(bad)
    empty = tmp_path / "empty.args"
    empty.write_text("# nothing\n")
    with pytest.raises(SystemExit, match="no parameters"):
        logic_bench.read_params(empty)
