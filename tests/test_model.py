import shutil

import pytest

from measure import model, trimsearch
from measure.wave import MeasureError

PARAMETERS = {"vref": 0.9, "vcm": 0.6, "vth": 0.6, "vhalf": 0.45, "vtest": 0.45, "cs": 100e-15, "cf": 400e-15,
              "trim_unit": 4e-15, "ron": 800.0, "ugf_mhz": 260.0, "tail_ua": 400.0, "cload_ff": 430.0,
              "int_min": 0.28, "int_max": 0.77, "gain_db": 60.0, "comp_delay_ns": 0.27, "comp_offset_mv": 0.0,
              "noise_uv": 0.0, "ota_offset_mv": 0.0, "qerr0_fc": 0.0, "qerr1_fc": 0.0, "qslope0_fc": 0.0, "qslope1_fc": 0.0}


def test_tone_counts_are_odd_and_near_the_tone():
    counts = model.tone_counts(8, 2 ** 14)
    assert counts == list(range(149, 181, 2))
    assert model.tone_counts(16, 2 ** 13)[0] % 2 == 1


def test_record_plan_gives_every_count_equal_seeds():
    plan = model.record_plan(8, 2 ** 14)
    assert len(plan) == 64
    assert len({seed for _, seed in plan}) == 64
    assert all(sum(1 for count, _ in plan if count == wanted) == 4 for wanted in range(149, 181, 2))


def test_model_error_in_percent_of_full_scale():
    assert trimsearch.model_error_pct(4.02, 4.00) == pytest.approx(0.25)
    assert trimsearch.model_error_pct(4.00, 4.02) == pytest.approx(0.25)
    assert trimsearch.model_error_pct(2.0, 4.0) == pytest.approx(25.0)


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, model.build_icarus(folder)


@needs_icarus
@pytest.mark.parametrize("vin", [0.15, 0.3, 0.75])
def test_model_code_follows_the_input(icarus, vin):
    folder, simulator = icarus
    code = model.corrected_code(simulator, folder, f"dc_{vin}", PARAMETERS, vin, 16)
    assert code == pytest.approx(8 * vin / 0.9, abs=0.002)


@needs_icarus
@pytest.mark.parametrize("trim, shift_mv", [(20, 9.0), (12, -9.0)])
def test_trim_shifts_the_code_both_ways(icarus, trim, shift_mv):
    folder, simulator = icarus
    middle = model.corrected_code(simulator, folder, "trim_16", PARAMETERS, 0.45, 16)
    moved = model.corrected_code(simulator, folder, f"trim_{trim}", PARAMETERS, 0.45, trim)
    assert (moved - middle) * 0.9 / 8 * 1e3 == pytest.approx(shift_mv, abs=0.3)


@needs_icarus
def test_charge_error_reads_as_an_input_offset(icarus):
    folder, simulator = icarus
    # 0.9 fC more into SUM on every transfer is 9 mV less input on 100 fF
    found = model.corrected_code(simulator, folder, "excess", {**PARAMETERS, "qerr0_fc": 0.9, "qerr1_fc": 0.9}, 0.45, 16)
    assert (found - 4.0) * 0.9 / 8 * 1e3 == pytest.approx(-9.0, abs=0.3)


@needs_icarus
@pytest.mark.parametrize("offset_mv", [3.0, -3.0])
def test_ota_offset_reads_as_an_input_offset_of_its_sign(icarus, offset_mv):
    folder, simulator = icarus
    # sum held above vcm leaves every path with that much more charge, as a higher input would
    found = model.corrected_code(simulator, folder, f"ota_{offset_mv}", {**PARAMETERS, "ota_offset_mv": offset_mv},
                                 0.45, 16)
    assert (found - 4.0) * 0.9 / 8 * 1e3 == pytest.approx(offset_mv, abs=0.3)


def test_a_run_without_codes_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.simulate(["true"], tmp_path, "silent", [], 8)


def test_a_failed_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.simulate(["false"], tmp_path, "failed", [], 8)


def test_garbled_codes_fail(tmp_path):
    writer = ["python3", "-c", "open('garbled.txt', 'w').write('4 0.6\\n4 x\\n')"]
    with pytest.raises(MeasureError):
        model.simulate(writer, tmp_path, "garbled", [], 2)


@needs_icarus
@pytest.mark.parametrize("zero_ns, one_ns, shift_mv", [(1.08, 0.88, -4.5), (0.88, 1.08, 4.6), (0.88, 0.88, 0.0)])
def test_the_later_transfer_sets_the_departure_charge(icarus, zero_ns, one_ns, shift_mv):
    folder, simulator = icarus
    # a later D = 0 transfer leaves sum below vcm more often as the paths depart, so the code falls
    parameters = {**PARAMETERS, "beta": 0.32, "transfer0_ns": zero_ns, "transfer1_ns": one_ns}
    found = model.corrected_code(simulator, folder, f"depart_{zero_ns}_{one_ns}", parameters, 0.45, 16)
    assert (found - 4.0) * 0.9 / 8 * 1e3 == pytest.approx(shift_mv, abs=0.5)


@needs_icarus
def test_transfer_delay_follows_its_slope_in_the_input(icarus):
    folder, simulator = icarus
    # 0.44 ns/V at 0.45 V makes the D = 0 transfer 0.2 ns later, as in the first case above
    parameters = {**PARAMETERS, "beta": 0.32, "transfer0_ns": 0.88, "transfer1_ns": 0.88, "transfer_slope0_ns": 0.44}
    found = model.corrected_code(simulator, folder, "depart_slope", parameters, 0.45, 16)
    assert (found - 4.0) * 0.9 / 8 * 1e3 == pytest.approx(-4.5, abs=0.5)


@needs_icarus
def test_departure_charge_needs_the_feedback_factor(icarus):
    folder, simulator = icarus
    parameters = {**PARAMETERS, "transfer0_ns": 1.08, "transfer1_ns": 0.88}
    found = model.corrected_code(simulator, folder, "depart_no_beta", parameters, 0.45, 16)
    assert found == pytest.approx(4.0, abs=0.002)
