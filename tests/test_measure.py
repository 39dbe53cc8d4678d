# ==============================================================================
# test_measure.py  Known answers for the conversion figures
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import viltra_measure as measure  # noqa: E402


# reading logs

def test_values_reads_names_and_numbers():
    found = measure.values("code7 = 1.2e+00\nnoise\n tdone = 2.5e-05 at= 1\n")
    assert found == {"code7": 1.2, "tdone": 2.5e-05}


def test_need_fails_on_missing_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.need({"a": 1.0}, "b")
    with pytest.raises(measure.MeasureError):
        measure.need({"a": math.nan}, "a")


RUSAGE = """Transient iterations = 15999
Circuit Equations = 14554
Accepted timepoints = 3881
Rejected timepoints = 1126
Total analysis time (seconds) = 434.241
Matrix load time = 394.204
"""


def test_run_cost_known_answer():
    cost = measure.run_cost(RUSAGE)
    assert cost == {"cpu_s": 434.241, "steps": 3881, "rejected": 1126, "iterations": 15999}


def test_run_cost_takes_the_last_report():
    cost = measure.run_cost(RUSAGE + RUSAGE.replace("434.241", "868.482"))
    assert cost["cpu_s"] == pytest.approx(868.482)


def test_run_cost_fails_on_missing_or_garbled_lines():
    with pytest.raises(measure.MeasureError):
        measure.run_cost(RUSAGE.replace("Accepted timepoints = 3881\n", ""))
    with pytest.raises(measure.MeasureError):
        measure.run_cost(RUSAGE.replace("434.241", "4x4"))
    with pytest.raises(measure.MeasureError):
        measure.run_cost(RUSAGE.replace("434.241", "nan"))


# codes

def test_code_from_levels_msb_first():
    assert measure.code_from_levels([1.2, 0, 0, 0, 0, 0, 0, 0], 1.2) == 128
    assert measure.code_from_levels([0, 0, 0, 0, 0, 0, 0, 1.2], 1.2) == 1
    assert measure.code_from_levels([0, 1.2, 0, 1.2, 0, 0, 1.2, 1.2], 1.2) == 83


def test_code_from_levels_rejects_mid_level_and_wrong_width():
    with pytest.raises(measure.MeasureError):
        measure.code_from_levels([0.6, 0, 0, 0, 0, 0, 0, 0], 1.2)
    with pytest.raises(measure.MeasureError):
        measure.code_from_levels([0, 0, 0], 1.2)


def test_equivalent_code_known_answer():
    # tap 83 reaches the comparator 0.5 cell delays before the next clock edge
    assert measure.equivalent_code(83, 1.67, 1000 - 0.835, 1000) == pytest.approx(83.5)
    # an edge later than the period gives a code below the selected tap
    assert measure.equivalent_code(83, 2.0, 1010.0, 1000) == pytest.approx(78.0)


def test_equivalent_code_rejects_bad_delay():
    with pytest.raises(measure.MeasureError):
        measure.equivalent_code(83, 0.0, 900, 1000)


def test_cell_delay_fits_a_line():
    times = {31: 100.0 + 31 * 1.67, 127: 100.0 + 127 * 1.67, 223: 100.0 + 223 * 1.67}
    assert measure.cell_delay(times) == pytest.approx(1.67)


def test_cell_delay_rejects_backwards_edge_and_one_tap():
    with pytest.raises(measure.MeasureError):
        measure.cell_delay({31: 200.0, 223: 100.0})
    with pytest.raises(measure.MeasureError):
        measure.cell_delay({31: 200.0})


def test_validity():
    assert measure.is_valid(47, 83, 194)
    assert not measure.is_valid(0, 83, 194)
    assert not measure.is_valid(47, 83, 255)
    assert not measure.is_valid(83, 47, 194)
    assert not measure.is_valid(47, 194, 83)


def test_resolution_known_answer_and_order():
    assert measure.resolution(47, 194) == pytest.approx(100 / 147)
    with pytest.raises(measure.MeasureError):
        measure.resolution(194, 47)


def test_first_code_error_both_orders():
    assert measure.first_code_error(84, 83) == 1
    assert measure.first_code_error(83, 84) == 1


def test_power_known_answer():
    # the supply source reports the current it delivers as negative
    assert measure.power_uw(-25e-6, 1.2) == pytest.approx(30.0)
    with pytest.raises(measure.MeasureError):
        measure.power_uw(math.nan, 1.2)


def test_nearest_tap_both_orders():
    assert measure.nearest_tap({2: 70.0, 3: 81.0, 4: 92.0}, 83) == 3
    assert measure.nearest_tap({4: 92.0, 3: 81.0, 2: 70.0}, 83) == 3
    assert measure.nearest_tap({5: 84.0, 4: 82.0}, 83) == 4
    with pytest.raises(measure.MeasureError):
        measure.nearest_tap({}, 83)


# supply

def test_supply_sensitivity_picks_the_steeper_segment_in_both_orders():
    # 0.6 LSB over 120 mV below nominal, 1.2 LSB above, gain 1.47 LSB/C
    codes = {1.08: 82.4, 1.2: 83.0, 1.32: 84.2}
    expected = (1.2 / 120) / 1.47
    assert measure.supply_sensitivity(codes, 1.47) == pytest.approx(expected)
    swapped = {1.08: 81.8, 1.2: 83.0, 1.32: 83.6}
    assert measure.supply_sensitivity(swapped, 1.47) == pytest.approx(expected)
    assert measure.supply_sensitivity(dict(reversed(list(codes.items()))), 1.47) == pytest.approx(expected)


def test_supply_sensitivity_needs_two_supplies_and_a_gain():
    with pytest.raises(measure.MeasureError):
        measure.supply_sensitivity({1.2: 83.0}, 1.47)
    with pytest.raises(measure.MeasureError):
        measure.supply_sensitivity({1.08: 83.0, 1.2: 83.1}, 0.0)


# noise

def _flat(density, low, high, count=20000):
    frequencies = [low + (high - low) * index / (count - 1) for index in range(count)]
    return frequencies, [density] * count


def test_averaged_noise_of_a_flat_band_with_a_short_window():
    frequencies, densities = _flat(1e-9, 1e3, 1e5)
    assert measure.averaged_noise_rms(frequencies, densities, 1e-9) == pytest.approx(1e-9 * math.sqrt(1e5 - 1e3), rel=1e-3)


def test_averaged_noise_of_a_wide_band_is_set_by_the_window():
    # the integral of sinc^2(pi f T) over all f > 0 is 1 / (2 T)
    frequencies, densities = _flat(1e-9, 1e3, 1e9, count=400000)
    assert measure.averaged_noise_rms(frequencies, densities, 1e-6) == pytest.approx(1e-9 * math.sqrt(0.5e6), rel=0.02)


def test_averaged_noise_order_and_bad_input():
    frequencies, densities = _flat(1e-9, 1e3, 1e5, count=50)
    forward = measure.averaged_noise_rms(frequencies, densities, 1e-6)
    assert measure.averaged_noise_rms(frequencies[::-1], densities[::-1], 1e-6) == pytest.approx(forward)
    with pytest.raises(measure.MeasureError):
        measure.averaged_noise_rms([1e3], [1e-9], 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.averaged_noise_rms([1e3, 2e3], [1e-9, math.nan], 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.averaged_noise_rms([1e3, 2e3], [1e-9, 1e-9], 0.0)


def test_noise_in_degrees_known_answer():
    # 3.7e-4 of the current moves a 600-count code by 0.22 LSB, 0.15 C at 1.47 LSB/C
    assert measure.noise_in_degrees(3.7e-4, 600, 1.47) == pytest.approx(0.151, rel=1e-2)
    with pytest.raises(measure.MeasureError):
        measure.noise_in_degrees(3.7e-4, 600, 0.0)


# nominal curve

def test_nominal_curve_known_points():
    # 1/R rises by about 26 % from 0 to 100 C; with N27 = 600 and M' = 517
    assert measure.nominal_code(27, 600, 517) == pytest.approx(83.0)
    assert measure.nominal_code(100, 600, 517) - measure.nominal_code(0, 600, 517) == pytest.approx(147.4, abs=0.5)


def test_temperature_from_code_inverts_the_curve_both_ways():
    for temp in (0.0, 27.0, 63.5, 100.0):
        code = measure.nominal_code(temp, 600, 517)
        assert measure.temperature_from_code(code, 600, 517) == pytest.approx(temp, abs=1e-6)
    assert measure.temperature_from_code(120, 600, 517) > measure.temperature_from_code(60, 600, 517)


def test_temperature_from_code_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.temperature_from_code(83, 0, 517)
    with pytest.raises(measure.MeasureError):
        measure.temperature_from_code(-600, 600, 517)


# operating point of the bias deck

BIAS_PRINT = """vbp = 6.3310759756e-01
vbpc = 3.9934390978e-01
vdd#branch = -2.178826909e-05
xbias.vref = 3.9966762064e-01
n.xbias.xdiv.xd1.nsg13_lv_pmos#gp = 4.2165398201e-13
"""


def test_bias_point_names_nodes_as_in_the_macro():
    import viltra_decks as decks
    point = decks.bias_point(BIAS_PRINT)
    assert point == {"xbias.vref": pytest.approx(0.39966762064), "vbp": pytest.approx(0.63310759756),
                     "vbpc": pytest.approx(0.39934390978)}


def test_bias_point_fails_without_the_bias_lines():
    import viltra_decks as decks
    with pytest.raises(measure.MeasureError):
        decks.bias_point(BIAS_PRINT.replace("vbpc = 3.9934390978e-01\n", ""))
    with pytest.raises(measure.MeasureError):
        decks.bias_point("vbp = 6.33e-01\nvbpc = nan\n")


def test_first_order_gain_known_answer():
    # N27 = 600 on rhigh's -2300 ppm/K gives 1.38 LSB per degree
    assert measure.first_order_gain(600) == pytest.approx(1.38)
    assert measure.first_order_gain(300) == pytest.approx(0.69)


def test_first_order_gain_rejects_a_count_at_or_below_zero():
    with pytest.raises(measure.MeasureError):
        measure.first_order_gain(0)
    with pytest.raises(measure.MeasureError):
        measure.first_order_gain(-600)


# simulation cost

INVENTORY = """Transient iterations = 15552
Total analysis time (seconds) = 441.2

Circuit Inventory

Resistor: 41
Vsource: 21
PSP103VA: 4302

Note: Simulation executed from .control section
"""


def test_psp_instances_known_answer():
    assert measure.psp_instances(INVENTORY) == 4302


def test_psp_instances_reads_the_inventory_block_alone():
    # a PSP line outside the block, before it, must not be taken
    assert measure.psp_instances("PSP103VA: 12\n" + INVENTORY) == 4302
    with pytest.raises(measure.MeasureError):
        measure.psp_instances(INVENTORY.replace("PSP103VA: 4302\n", "") + "PSP103VA: 12\n")


def test_psp_instances_fails_on_missing_or_garbled_lines():
    with pytest.raises(measure.MeasureError):
        measure.psp_instances(INVENTORY.replace("PSP103VA: 4302\n", ""))
    with pytest.raises(measure.MeasureError):
        measure.psp_instances(INVENTORY.replace("Circuit Inventory", "Circuit"))
    with pytest.raises(measure.MeasureError):
        measure.psp_instances(INVENTORY.replace("4302", "43o2"))
    with pytest.raises(measure.MeasureError):
        measure.psp_instances(INVENTORY.replace("4302", "0"))
    with pytest.raises(measure.MeasureError):
        measure.psp_instances("")


def test_sar_trials_from_128_down():
    assert measure.sar_trials(92) == [128, 64, 96, 80, 88, 92, 94, 93]
    assert measure.sar_trials(0) == [128, 64, 32, 16, 8, 4, 2, 1]
    assert measure.sar_trials(255) == [128, 192, 224, 240, 248, 252, 254, 255]


def test_cells_crossed_of_a_launch():
    # tap 83 sits in segment 5, so the edge runs through segments 0 to 5
    assert measure.cells_crossed(83) == 96
    assert measure.cells_crossed(0) == 16
    assert measure.cells_crossed(15) == 16
    assert measure.cells_crossed(16) == 32
    assert measure.cells_crossed(255) == 256


def test_cells_crossed_of_a_conversion():
    assert measure.conversion_cells_crossed(92) == 816
    assert measure.conversion_cells_crossed(180) == 1488
    assert measure.conversion_cells_crossed(0) == 368
    assert measure.conversion_cells_crossed(255) == 1872


def test_cells_crossed_rejects_codes_out_of_range():
    for code in (-1, 256, 92.5, None, True):
        with pytest.raises(measure.MeasureError):
            measure.conversion_cells_crossed(code)
        with pytest.raises(measure.MeasureError):
            measure.cells_crossed(code)


def test_evaluations_per_cell_known_answer():
    # the conversion at 27 C, tt: 145,472 iterations, 4,302 instances, 816 cells
    assert measure.evaluations_per_cell(145472, 4302, 816) == pytest.approx(766937, abs=1)
    assert measure.evaluations_per_cell(15552, 4302, 96) == pytest.approx(696924, abs=1)


def test_evaluations_per_cell_rejects_bad_counts():
    for arguments in ((0, 4302, 816), (145472, 0, 816), (145472, 4302, 0), (math.nan, 4302, 816),
                      (145472, -4302, 816)):
        with pytest.raises(measure.MeasureError):
            measure.evaluations_per_cell(*arguments)


# measured code gain

def test_code_gain_known_answer():
    assert measure.code_gain({0: 62.4, 100: 176.9}) == pytest.approx(1.145)
    assert measure.code_gain({100: 176.9, 0: 62.4, 27: 92.0}) == pytest.approx(1.145)


def test_code_gain_rejects_swapped_codes():
    with pytest.raises(measure.MeasureError):
        measure.code_gain({0: 176.9, 100: 62.4})
    with pytest.raises(measure.MeasureError):
        measure.code_gain({0: 92.0, 100: 92.0})


def test_code_gain_rejects_missing_codes():
    with pytest.raises(measure.MeasureError):
        measure.code_gain({0: 62.4})
    with pytest.raises(measure.MeasureError):
        measure.code_gain({27: 92.0, 100: 176.9})
    with pytest.raises(measure.MeasureError):
        measure.code_gain({0: 62.4, 100: None})
    with pytest.raises(measure.MeasureError):
        measure.code_gain({0: math.nan, 100: 176.9})
