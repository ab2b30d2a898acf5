import numpy as np
import pytest

from measure.sndr import pooled_sndr_db, sndr_db, write_spectrum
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


def read_spectrum(path):
    lines = path.read_text().splitlines()
    table = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    return lines[0], table


def test_spectrum_file_reads_a_sine_against_full_scale(tmp_path):
    # a 2-code sine against the 4-code full scale of eight paths is -6.02 dBFS, its spur 40 dB lower
    codes = 4 + tone(1e6, 2.0) + tone(2.5e6, 0.02)
    path = tmp_path / "spectrum.csv"
    assert write_spectrum(path, codes, RATE, 4.0) == COUNT // 2 + 1
    header, table = read_spectrum(path)
    assert header == "frequency_hz,power_dbfs"
    assert len(table) == COUNT // 2 + 1
    assert table[0, 0] == 0 and table[-1, 0] == pytest.approx(RATE / 2)
    peak = int(np.argmax(table[:, 1]))
    assert table[peak, 0] == pytest.approx(round(1e6 * COUNT / RATE) * RATE / COUNT)
    assert table[peak, 1] == pytest.approx(-6.02, abs=0.01)
    spur = int(round(2.5e6 * COUNT / RATE))
    assert table[spur, 1] == pytest.approx(-46.02, abs=0.05)


def test_spectrum_scales_with_full_scale_not_twice(tmp_path):
    codes = 4 + tone(1e6, 2.0)
    write_spectrum(tmp_path / "eight.csv", codes, RATE, 4.0)
    write_spectrum(tmp_path / "sixteen.csv", codes, RATE, 8.0)
    eight, sixteen = (read_spectrum(tmp_path / name)[1][:, 1].max() for name in ("eight.csv", "sixteen.csv"))
    assert eight - sixteen == pytest.approx(6.02, abs=0.01)


def test_spectrum_of_bad_records_fails(tmp_path):
    with pytest.raises(MeasureError):
        write_spectrum(tmp_path / "short.csv", np.ones(16), RATE, 4.0)
    with pytest.raises(MeasureError):
        write_spectrum(tmp_path / "nan.csv", np.append(tone(1e6, 2.0), np.nan), RATE, 4.0)
    with pytest.raises(MeasureError):
        write_spectrum(tmp_path / "scale.csv", tone(1e6, 2.0), RATE, 0.0)
