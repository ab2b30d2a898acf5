import numpy as np
import pytest

from measure.sndr import pooled_sndr_db, sndr_db
from measure.wave import MeasureError

RATE = 100e6
COUNT = 4096


def tone(frequency, amplitude, count=COUNT):
    index = np.arange(count)
    # a whole number of cycles keeps every tone in its own bin
    cycles = round(frequency * count / RATE)
    return amplitude * np.sin(2 * np.pi * cycles * index / count)


def test_two_tones_known_ratio():
    # an in-band spur 40 dB under the tone
    codes = 4 + tone(1e6, 2.0) + tone(2.5e6, 0.02)
    assert sndr_db(codes, RATE, 1e6, 3.125e6) == pytest.approx(40.0, abs=0.05)


def test_ratio_scales_as_amplitude_not_power():
    codes = 4 + tone(1e6, 2.0) + tone(2.5e6, 0.2)
    assert sndr_db(codes, RATE, 1e6, 3.125e6) == pytest.approx(20.0, abs=0.05)


def test_out_of_band_spur_is_left_out():
    inside = 4 + tone(1e6, 2.0) + tone(2.5e6, 0.02) + tone(20e6, 1.0)
    assert sndr_db(inside, RATE, 1e6, 3.125e6) == pytest.approx(40.0, abs=0.1)


def test_the_worse_of_two_spurs_in_either_order_sets_the_ratio():
    first = 4 + tone(1e6, 2.0) + tone(2.0e6, 0.02) + tone(3.0e6, 0.002)
    second = 4 + tone(1e6, 2.0) + tone(2.0e6, 0.002) + tone(3.0e6, 0.02)
    expected = 10 * np.log10(2.0 ** 2 / (0.02 ** 2 + 0.002 ** 2))
    assert sndr_db(first, RATE, 1e6, 3.125e6) == pytest.approx(expected, abs=0.05)
    assert sndr_db(second, RATE, 1e6, 3.125e6) == pytest.approx(expected, abs=0.05)


def test_white_noise_known_level():
    generator = np.random.default_rng(7)
    noise = generator.normal(0, 0.01, COUNT * 4)
    codes = 4 + tone(1e6, 1.0, COUNT * 4) + noise
    # sine power 0.5 against 1e-4 spread over the whole Nyquist band, of which 3.125/50 lies in band
    expected = 10 * np.log10(0.5 / (1e-4 * 3.125 / 50))
    assert sndr_db(codes, RATE, 1e6, 3.125e6) == pytest.approx(expected, abs=0.6)


@pytest.mark.parametrize("codes", [[], [1.0] * 10, np.full(COUNT, np.nan), np.zeros((64, 2))])
def test_bad_records_fail(codes):
    with pytest.raises(MeasureError):
        sndr_db(codes, RATE, 1e6, 3.125e6)



def test_pooled_records_weigh_power_not_ratio():
    # two records at 40 and 20 dB pool to the ratio of summed powers, not the mean of the ratios
    first = 4 + tone(1e6, 2.0) + tone(2.5e6, 0.02)
    second = 4 + tone(1e6, 2.0) + tone(2.5e6, 0.2)
    expected = 10 * np.log10(2 * 2.0 ** 2 / (0.02 ** 2 + 0.2 ** 2))
    assert pooled_sndr_db([first, second], RATE, 1e6, 3.125e6) == pytest.approx(expected, abs=0.05)
    assert pooled_sndr_db([second, first], RATE, 1e6, 3.125e6) == pytest.approx(expected, abs=0.05)


def test_pooled_records_must_match_in_length():
    with pytest.raises(MeasureError):
        pooled_sndr_db([4 + tone(1e6, 2.0), 4 + tone(1e6, 2.0, COUNT // 2)], RATE, 1e6, 3.125e6)
    with pytest.raises(MeasureError):
        pooled_sndr_db([], RATE, 1e6, 3.125e6)
