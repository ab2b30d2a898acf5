import numpy as np
import pytest

from measure import speed
from measure.wave import MeasureError

LOG = """Total analysis time (seconds) = 231.5
Transient analysis time = 229.75
Transient load time = 180.2
"""


def test_analysis_time_is_the_transient_line():
    assert speed.analysis_seconds(LOG) == pytest.approx(229.75)


@pytest.mark.parametrize("text", ["", "Transient analysis time = \n", "Transient analysis time = 0\n",
                                  LOG + "Transient analysis time = 12.0\n", "Transient analysis time = abc\n"])
def test_missing_doubled_or_garbled_time_fails(text):
    with pytest.raises(MeasureError):
        speed.analysis_seconds(text)


def test_simulated_span_in_ns(tmp_path):
    time = np.linspace(0, 359.75e-9, 101)
    path = tmp_path / "convert.txt"
    path.write_text("time v(clk800)\n" + "\n".join(f"{t:.9e} 0.0" for t in time) + "\n")
    assert speed.simulated_ns(path) == pytest.approx(359.75)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(MeasureError):
        speed.simulated_ns(tmp_path / "absent.txt")
