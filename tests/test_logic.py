import sys

import pytest

from measure.logic import counts, run, tool
from measure.wave import MeasureError

BENCH_LOG = """\
total at trim 16 = 4096 (frames 1328 to 2351)
fail at frame 2369: CODE 4, the decisions give 5
frames = 6014
checks = 21119
failures = 1
- Verilator: $finish at 60us; walltime 0.103 s
"""


def test_counts_of_a_bench_log():
    assert counts(BENCH_LOG, ["checks", "failures"]) == {"checks": 21119, "failures": 1}


def test_reset_counts():
    text = "reset_checks = 2887\nvalid_frames = 14\nreset_unknowns = 3\n"
    assert counts(text, ["reset_checks", "reset_unknowns"]) == {"reset_checks": 2887, "reset_unknowns": 3}


@pytest.mark.parametrize("text", [
    BENCH_LOG.replace("failures = 1\n", ""),
    BENCH_LOG.replace("failures = 1", "failures = x"),
    BENCH_LOG.replace("failures = 1", "failures = -1"),
    BENCH_LOG.replace("failures = 1", "failures = 1.5"),
    BENCH_LOG.replace("failures = 1", "failures ="),
    BENCH_LOG + "failures = 0\n",
    BENCH_LOG.replace("checks = 21119", "checks = 0"),
    "",
])
def test_garbled_or_missing_counts_fail(text):
    with pytest.raises(MeasureError):
        counts(text, ["checks", "failures"])


def test_reset_test_without_checks_fails():
    with pytest.raises(MeasureError):
        counts("reset_checks = 0\nreset_unknowns = 0\n", ["reset_checks", "reset_unknowns"])


def test_missing_tool_fails():
    with pytest.raises(MeasureError):
        tool("no-such-simulator")


def test_failed_command_fails(tmp_path):
    with pytest.raises(MeasureError):
        run([sys.executable, "-c", "print('failures = 0'); raise SystemExit(2)"], tmp_path / "out.log")


def test_command_output_is_returned(tmp_path):
    assert run([sys.executable, "-c", "print('checks = 3')"], tmp_path / "out.log") == "checks = 3\n"
