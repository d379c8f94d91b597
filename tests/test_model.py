# ==============================================================================
# test_model.py                        tests of the channel model and its readers
# ==============================================================================

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.special import i0, i1

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "models"))

from readings import (agreement_pct, diode_from_curve, input_range,  # noqa: E402
                      interpolate_output, phasor, read_figures, read_wrdata)
from sapdet_model import (Channel, Diode, Network, Readout, dbm_to_watt,  # noqa: E402
                          diode_swings, source_amplitude)

SLOPE = 0.034
CURRENT = 6e-6


def exponential(slope=SLOPE, current=CURRENT, temp_c=27.0):
    offsets = np.linspace(-0.25, 0.4, 131)
    return Diode(current=current, offsets=tuple(offsets), log_current=tuple(offsets / slope),
                 temp_c=temp_c)


def square_law(overdrive, current=CURRENT):
    offsets = np.linspace(-0.9 * overdrive, 0.4, 261)
    return Diode(current=current, offsets=tuple(offsets),
                 log_current=tuple(2 * np.log1p(offsets / overdrive)), temp_c=27.0)


# ------------------------------------------------------------------------------
# Diode under a held current
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [0.005, 0.034, 0.08])
def test_exponential_diode_falls_by_log_i0(amplitude):
    diode = exponential()
    x = amplitude / SLOPE
    assert diode.shift(amplitude, 27.0) == pytest.approx(SLOPE * np.log(i0(x)), rel=1e-4)


@pytest.mark.parametrize("amplitude", [0.005, 0.034, 0.08])
def test_exponential_diode_compresses_by_f(amplitude):
    diode = exponential()
    x = amplitude / SLOPE
    expected = CURRENT / SLOPE * 2 * i1(x) / (x * i0(x))
    assert diode.fundamental(amplitude, 27.0) == pytest.approx(expected, rel=1e-4)


def test_small_signal_conductance_is_current_over_slope():
    assert exponential().conductance(27.0) == pytest.approx(CURRENT / SLOPE, rel=1e-4)


def test_square_law_diode_falls_as_its_own_law():
    overdrive, amplitude = 0.1, 0.06
    expected = overdrive - np.sqrt(overdrive**2 - amplitude**2 / 2)
    assert square_law(overdrive).shift(amplitude, 27.0) == pytest.approx(expected, rel=1e-4)


def test_voltages_scale_with_absolute_temperature():
    diode = exponential()
    hot = 2 * (27.0 + 273.15) - 273.15
    assert diode.conductance(hot) == pytest.approx(diode.conductance(27.0) / 2, rel=1e-6)
    assert diode.shift(0.068, hot) == pytest.approx(2 * diode.shift(0.034, 27.0), rel=1e-6)


def test_swing_off_the_top_of_the_curve_fails():
    with pytest.raises(ValueError):
        exponential().shift(0.5, 27.0)


def test_falling_curve_is_refused():
    with pytest.raises(ValueError):
        Diode(current=1e-6, offsets=(0, 1, 2, 3, 4), log_current=(4, 3, 2, 1, 0), temp_c=27.0)


# ------------------------------------------------------------------------------
# Node equation and readout
# ------------------------------------------------------------------------------

def one_node(resistance, swing=1.0):
    """Both diodes on one node of this source resistance, the detector
    carrying a negligible share."""
    network = Network(swing=np.array([swing, swing], dtype=complex),
                      impedance=np.full((2, 2), resistance, dtype=complex))
    return network, (exponential(current=70e-6), exponential(current=1e-12))


def test_linear_network_passes_the_source_at_small_signal():
    network, diodes = one_node(100.0, swing=0.5)
    power = 1e-12
    swings = diode_swings(network, diodes, power, 27.0)
    assert abs(swings[0]) == pytest.approx(0.5 * source_amplitude(power), rel=1e-6)


def test_node_rises_as_the_ptc_diode_compresses():
    network, diodes = one_node(100.0)
    power = float(dbm_to_watt(-25.0))
    swing = abs(diode_swings(network, diodes, power, 27.0)[0])
    ptc = diodes[0]
    moved = ptc.fundamental(swing, 27.0) - ptc.conductance(27.0)
    assert moved < 0
    assert swing == pytest.approx(source_amplitude(power) / (1 + 100.0 * moved), rel=1e-6)
    assert swing > source_amplitude(power)


def test_source_amplitude_of_available_power():
    assert source_amplitude(1e-3) == pytest.approx(np.sqrt(0.4), rel=1e-9)
    assert dbm_to_watt(-25.0) == pytest.approx(3.1623e-6, rel=1e-4)


def test_readout_gain_with_finite_loop_gain():
    ideal = Readout(open_loop=1e12, feedback=0.1, r_string=3e6, r_replica=0, r_foot=0)
    assert ideal.gain() == pytest.approx(10.0, rel=1e-9)
    finite = Readout(open_loop=1000, feedback=0.1, r_string=3e6, r_replica=0, r_foot=0)
    assert finite.gain() == pytest.approx(1000 / 101, rel=1e-9)
    loaded = Readout(open_loop=1e12, feedback=0.1, r_string=3e6, r_replica=3000, r_foot=0)
    assert loaded.gain() == pytest.approx(1 / (0.1 + 0.001), rel=1e-6)


def channel():
    network, diodes = one_node(100.0)
    readout = Readout(open_loop=2000, feedback=0.1, r_string=3e6, r_replica=1300, r_foot=2000)
    return Channel(network=network, ptc=diodes[0], detector=exponential(), readout=readout,
                   supply_gain=0.002)


def test_output_falls_with_power_by_the_gain():
    model = channel()
    power = float(dbm_to_watt(-25.0))
    assert model.output(power) < 0
    assert model.output(power) == pytest.approx(
        -model.readout.gain() * model.responsivity(power) * power, rel=1e-9)


def test_estimate_error_is_zero_at_calibration_and_signed_off_it():
    model = channel()
    power = float(dbm_to_watt(-25.0))
    assert model.estimate_error(power) == pytest.approx(0.0, abs=1e-9)
    assert model.estimate_error(power, gain_error=0.02) == pytest.approx(0.02, rel=1e-6)
    low = model.estimate_error(power, offset_v=+1e-4)
    high = model.estimate_error(power, offset_v=-1e-4)
    assert low < 0 < high
    assert model.estimate_error(power, temp_c=100.0) < 0 < model.estimate_error(power, temp_c=0.0)


def test_output_is_held_at_the_edge_of_the_input_range():
    model = channel()
    power = float(dbm_to_watt(-25.0))
    shift = model.detector_shift(power)
    window = replace(model.readout, range_v=0.5 * shift)
    clipped = replace(model, readout=window)
    assert clipped.output(power) == pytest.approx(0.5 * model.output(power), rel=1e-9)
    assert not clipped.in_range(power) and model.in_range(power)
    assert clipped.estimate_error(power, calibration=(power / 10, 27.0)) < -0.4


# ------------------------------------------------------------------------------
# Input range
# ------------------------------------------------------------------------------

def range_sweep(law, points=241, top=0.05):
    """det - foot and vout - vref of a sweep whose output follows law(shift)."""
    shift = np.linspace(0.0, top, points)
    return 0.3 - shift, 0.02 - law(shift)


def test_range_of_a_cubic_compression():
    # chord gain 10 (1 - (s/a)^2) leaves 1% at s = a/10
    detector, readout = range_sweep(lambda s: 10 * s * (1 - (s / 0.3) ** 2))
    assert input_range(detector, readout) == pytest.approx(0.03, rel=0.01)


def test_range_of_a_hard_clip():
    # the chord falls as c/s past the clip, 1% at s = c/0.99
    detector, readout = range_sweep(lambda s: 10 * np.minimum(s, 0.02))
    assert input_range(detector, readout) == pytest.approx(0.02 / 0.99, rel=0.005)


def test_range_takes_the_first_crossing():
    early = range_sweep(lambda s: 10 * np.minimum(s, 0.01) + 10 * np.maximum(s - 0.02, 0))
    late = range_sweep(lambda s: 10 * np.minimum(s, 0.03))
    assert input_range(*early) == pytest.approx(0.01 / 0.99, rel=0.005)
    assert input_range(*late) == pytest.approx(0.03 / 0.99, rel=0.005)


def test_range_is_in_volts_of_detector_shift_and_not_of_output():
    detector, readout = range_sweep(lambda s: 10 * np.minimum(s, 0.02))
    assert input_range(detector, readout) < 0.03


def test_readout_that_rises_with_the_detector_fails():
    detector, readout = range_sweep(lambda s: -10 * np.minimum(s, 0.02))
    with pytest.raises(ValueError):
        input_range(detector, readout)


@pytest.mark.parametrize("case", ["no_crossing", "short", "rising", "nan", "shapes"])
def test_a_bad_range_sweep_fails(case):
    detector, readout = range_sweep(lambda s: 10 * np.minimum(s, 0.02))
    if case == "no_crossing":
        detector, readout = range_sweep(lambda s: 10 * s)
    elif case == "short":
        detector, readout = detector[:2], readout[:2]
    elif case == "rising":
        detector = detector[::-1]
    elif case == "nan":
        readout = readout.copy()
        readout[5] = np.nan
    elif case == "shapes":
        readout = readout[:-1]
    with pytest.raises(ValueError):
        input_range(detector, readout)


# ------------------------------------------------------------------------------
# Readers and fits
# ------------------------------------------------------------------------------

def test_figures_are_read_by_name():
    text = (CASES / "known_run.log").read_text()
    figures = read_figures(text, ["open_loop", "source_det_re", "source_det_im"])
    assert figures["open_loop"] == pytest.approx(1964.45)
    assert phasor(figures, "source_det") == pytest.approx(complex(0.330521, -0.796311))


@pytest.mark.parametrize("case", ["missing_run.log", "garbled_run.log", "twice_run.log"])
def test_a_bad_run_fails(case):
    with pytest.raises(ValueError):
        read_figures((CASES / case).read_text(), ["open_loop", "source_det_re", "source_det_im"])


def test_wrdata_columns_are_read():
    sweep, value = read_wrdata(CASES / "known_curve.txt")
    assert sweep[0] == pytest.approx(0.1) and value[-1] == pytest.approx(8e-6)
    assert len(sweep) == 6


@pytest.mark.parametrize("case", ["garbled_curve.txt", "short_curve.txt", "absent_curve.txt"])
def test_a_bad_curve_fails(case):
    with pytest.raises((ValueError, OSError)):
        read_wrdata(CASES / case)


def test_diode_from_curve_centres_on_the_held_current():
    voltages = np.linspace(0.2, 0.5, 61)
    currents = 1e-6 * np.exp((voltages - 0.35) / SLOPE)
    diode = diode_from_curve(voltages, currents, 1e-6, 27.0)
    assert diode.conductance(27.0) == pytest.approx(1e-6 / SLOPE, rel=1e-3)
    assert diode.offsets[0] == pytest.approx(-0.15, abs=1e-6)


@pytest.mark.parametrize("currents", [
    np.array([1e-9, 1e-8, -1e-7, 1e-6, 1e-5]),
    np.array([1e-5, 1e-6, 1e-7, 1e-8, 1e-9]),
])
def test_a_curve_that_is_not_a_diode_fails(currents):
    with pytest.raises(ValueError):
        diode_from_curve(np.linspace(0.2, 0.4, 5), currents, 1e-7, 27.0)


def test_held_current_off_the_curve_fails():
    voltages = np.linspace(0.2, 0.4, 5)
    with pytest.raises(ValueError):
        diode_from_curve(voltages, 1e-6 * np.exp(voltages / SLOPE), 1.0, 27.0)


def test_output_is_interpolated_on_the_dc_map():
    shifts = np.array([0.0, 0.003, 0.006, 0.009])
    outputs = -9.9 * shifts - 20 * shifts**2
    assert interpolate_output(shifts, outputs, 0.004) == pytest.approx(-9.9 * 0.004 - 20 * 0.004**2)
    with pytest.raises(ValueError):
        interpolate_output(shifts, outputs, 0.02)


def test_agreement_is_signed_and_relative_to_the_transistors():
    assert agreement_pct(-0.033, -0.030) == pytest.approx(10.0)
    assert agreement_pct(-0.030, -0.033) == pytest.approx(-100 * 0.003 / 0.033)
    with pytest.raises(ValueError):
        agreement_pct(-0.03, 0.0)


def test_slope_of_an_exponential_curve_is_its_n_vt():
    assert exponential().slope(27.0) == pytest.approx(SLOPE, rel=1e-3)
    assert square_law(0.1).slope(27.0) == pytest.approx(0.1, rel=1e-3)


def test_drift_is_the_largest_change_from_27_c():
    model = channel()
    power = float(dbm_to_watt(-25.0))
    cold = model.responsivity(power, 0.0) / model.responsivity(power, 27.0) - 1
    hot = model.responsivity(power, 100.0) / model.responsivity(power, 27.0) - 1
    assert model.drift_pct(power) == pytest.approx(100 * max(abs(cold), abs(hot)))
    assert model.drift_pct(power, temps_c=(100.0, 0.0)) == model.drift_pct(power)
    assert model.drift_pct(power, temps_c=(27.0,)) == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_power_points_are_read_by_power():
    from records import load_points
    points = load_points(CASES / "points")
    assert points[-45.0] == pytest.approx(955.0)
    assert points[-10.0] == pytest.approx(990.0)


def test_power_points_missing_a_power_fail(tmp_path):
    from records import load_points
    text = (CASES / "points" / "command.log").read_text()
    (tmp_path / "command.log").write_text(text.replace("responsivity_m20_vpw", "responsivity_m21_vpw"))
    with pytest.raises(ValueError):
        load_points(tmp_path)
    with pytest.raises(OSError):
        load_points(tmp_path / "absent")


def test_rectification_scales_the_fall_and_not_the_conductance():
    from dataclasses import replace
    plain = exponential()
    raised = replace(plain, rectification=1.08)
    assert raised.shift(0.03, 27.0) == pytest.approx(1.08 * plain.shift(0.03, 27.0), rel=1e-9)
    assert raised.fundamental(0.03, 27.0) == pytest.approx(plain.fundamental(0.03, 27.0), rel=1e-9)


def test_rectification_ratio_of_a_block_run():
    from readings import rectification_ratio
    diode = exponential()
    fall = 1.06 * SLOPE * np.log(i0(0.0076 / SLOPE))
    assert rectification_ratio(diode, 0.0076, fall, 27.0) == pytest.approx(1.06, rel=1e-4)
    with pytest.raises(ValueError):
        rectification_ratio(diode, 0.0076, -fall, 27.0)
    with pytest.raises(ValueError):
        rectification_ratio(diode, 0.0076, 4 * fall, 27.0)


def test_power_points_tighten_the_tolerance_with_the_shift():
    from power_points import tolerance
    assert tolerance(-25.0) == pytest.approx(1e-4)
    assert tolerance(-35.0) == pytest.approx(1e-5)
    assert tolerance(-10.0) == pytest.approx(1e-4)
    assert tolerance(-45.0) < tolerance(-40.0)


def test_detector_fall_takes_off_the_dark_drift():
    from model_bench import detector_fall
    figures = {"tran-25": {"tran_shift": 3.3e-3}, "dark": {"tran_shift": -6e-6}}
    assert detector_fall(figures, -25.0) == pytest.approx(3.306e-3)
    with pytest.raises(KeyError):
        detector_fall({"tran-25": {"tran_shift": 3.3e-3}}, -25.0)


def flat_noise(stored=0.0, slot=0.0):
    """Reading noise that holds its value over 0 to 100 C."""
    from records import ReadingNoise
    return ReadingNoise(temps_c=(0.0, 100.0), stored_v=(stored, stored), slot_v=(slot, slot))


def test_budget_without_spread_is_the_drift_and_grows_with_it():
    from records import budget
    model = channel()
    quiet = {"residue_mean_v": 0.0, "residue_v": 0.0, "gain": 0.0, "ripple_v": 0.0}
    for temp, drift, mean, sigma, bound, slot_mean, slot_sigma, _ in budget(
            model, quiet, flat_noise(), np.random.default_rng(1)):
        assert mean == pytest.approx(drift, abs=1e-9) and sigma == pytest.approx(0.0, abs=1e-9)
        assert slot_mean < drift and slot_sigma == pytest.approx(0.0, abs=1e-9)
    noisy = dict(quiet, residue_v=1e-4)
    rows = {row[0]: row for row in budget(model, noisy, flat_noise(), np.random.default_rng(1))}
    assert rows[100.0][3] > rows[75.0][3] > rows[50.0][3]
    assert rows[0.0][3] > rows[25.0][3]
    assert rows[100.0][6] == pytest.approx(0.0, abs=1e-9)


def test_budget_spreads_process_and_reference_by_their_own_share():
    from records import budget
    model = channel()
    quiet = {"residue_mean_v": 0.0, "residue_v": 0.0, "gain": 0.0, "ripple_v": 0.0}
    process = {row[0]: row for row in budget(model, dict(quiet, process=0.04), flat_noise(),
                                             np.random.default_rng(3))}
    assert process[25.0][3] == pytest.approx(4.0, rel=0.05)
    reference = {row[0]: row for row in budget(model, dict(quiet, reference=0.03,
                                                           reference_slope=-0.5),
                                               flat_noise(), np.random.default_rng(3))}
    assert reference[25.0][3] == pytest.approx(1.5, rel=0.05)
    doubled = {row[0]: row for row in budget(model, dict(quiet, reference=0.03,
                                                         reference_slope=-1.0),
                                             flat_noise(), np.random.default_rng(3))}
    assert doubled[25.0][3] == pytest.approx(3.0, rel=0.05)


def test_nep_is_the_output_noise_over_gain_and_responsivity():
    from dataclasses import replace
    model = replace(channel(), noise_density=1e-6)
    power = float(dbm_to_watt(-25.0))
    expected = 1e-6 / (model.readout.gain() * model.responsivity(power))
    assert model.nep(power) == pytest.approx(expected, rel=1e-9)
    assert replace(model, noise_density=2e-6).nep(power) == pytest.approx(2 * expected, rel=1e-9)


@pytest.mark.parametrize("stored, slot", [(1e-3, 0.4e-3), (0.4e-3, 1e-3)])
def test_budget_noise_spreads_the_estimate_by_its_share_of_the_signal(stored, slot):
    from records import budget
    power = float(dbm_to_watt(-25.0))
    model = channel()
    quiet = {"residue_mean_v": 0.0, "residue_v": 0.0, "gain": 0.0, "ripple_v": 0.0}
    rows = {row[0]: row for row in budget(model, quiet, flat_noise(stored, slot),
                                          np.random.default_rng(2))}
    signal = model.readout.gain() * model.responsivity(power) * power
    assert rows[25.0][3] == pytest.approx(100 * stored / signal, rel=0.05)
    assert rows[25.0][6] == pytest.approx(100 * slot / signal, rel=0.05)


def test_budget_noise_follows_the_temperature_of_each_row():
    from records import ReadingNoise, budget
    power = float(dbm_to_watt(-25.0))
    model = channel()
    quiet = {"residue_mean_v": 0.0, "residue_v": 0.0, "gain": 0.0, "ripple_v": 0.0}
    noise = ReadingNoise(temps_c=(0.0, 100.0), stored_v=(0.2e-3, 1.0e-3), slot_v=(1.0e-3, 0.2e-3))
    rows = {row[0]: row for row in budget(model, quiet, noise, np.random.default_rng(4))}
    calibrated = model.readout.gain() * model.responsivity(power, 27.0) * power
    for temp, stored, slot in ((0.0, 0.2e-3, 1.0e-3), (50.0, 0.6e-3, 0.6e-3),
                               (100.0, 1.0e-3, 0.2e-3)):
        assert rows[temp][3] == pytest.approx(100 * stored / calibrated, rel=0.05)
        assert rows[temp][6] == pytest.approx(100 * slot / calibrated, rel=0.05)


# ------------------------------------------------------------------------------
# Input range in dBm
# ------------------------------------------------------------------------------

def test_input_range_in_dbm_on_a_flat_responsivity():
    from records import input_range_dbm
    points = {-30.0: 1000.0, -25.0: 1000.0, -20.0: 1000.0, -15.0: 1000.0, -10.0: 1000.0}
    assert input_range_dbm(points, 0.010) == pytest.approx(-20.0, abs=1e-6)
    assert input_range_dbm(points, 0.0316228) == pytest.approx(-15.0, abs=1e-3)
    doubled = {p: 2 * v for p, v in points.items()}
    assert input_range_dbm(doubled, 0.010) == pytest.approx(-23.0103, abs=1e-3)


def test_input_range_outside_the_points_fails():
    from records import input_range_dbm
    points = {-20.0: 1000.0, -10.0: 1000.0}
    with pytest.raises(ValueError):
        input_range_dbm(points, 0.5)
    with pytest.raises(ValueError):
        input_range_dbm(points, 0.001)
    with pytest.raises(ValueError):
        input_range_dbm({-20.0: 1000.0, -10.0: 50.0}, 0.005)


@pytest.mark.parametrize("pair", ["tt=41.6", "tt:41.6/34.7", "tt=34.7/41.6", "tt=a/b", "tt=0/0"])
def test_a_garbled_range_fails(pair):
    from records import parse_ranges
    with pytest.raises(ValueError):
        parse_ranges([pair])


def test_ranges_are_read_in_millivolts():
    from records import parse_ranges
    assert parse_ranges(["ff_hot=31.3/20.9"]) == {"ff_hot": (pytest.approx(0.0313),
                                                             pytest.approx(0.0209))}


# ------------------------------------------------------------------------------
# Usable range
# ------------------------------------------------------------------------------

def test_error_in_db_is_a_magnitude_of_either_sign():
    from records import error_db
    assert error_db([0.2589])[0] == pytest.approx(1.0, abs=1e-3)
    assert error_db([-0.2057])[0] == pytest.approx(1.0, abs=1e-3)
    assert error_db([-1.0, -1.5])[0] == np.inf
    assert error_db([-1.5])[0] == np.inf


def test_usable_span_interpolates_both_ends():
    from records import usable_span
    powers = np.arange(-40.0, -14.0, 1.0)
    bound = np.abs(powers + 25.0) / 10.0
    low, high = usable_span(powers, bound, 1.0)
    assert (low, high) == pytest.approx((-35.0, -15.0))
    tight = usable_span(powers, bound, 0.55)
    assert tight == pytest.approx((-30.5, -19.5))
    uneven = usable_span(powers, np.where(powers < -25.0, bound, 2 * bound), 1.0)
    assert uneven == pytest.approx((-35.0, -20.0))
    mirrored = usable_span(powers, np.where(powers > -25.0, bound, 2 * bound), 1.0)
    assert mirrored == pytest.approx((-30.0, -15.0))


def test_usable_span_stops_at_an_unbounded_point_and_at_the_sweep():
    from records import usable_span
    powers = np.arange(-40.0, -14.0, 1.0)
    bound = np.where(powers > -20.0, np.inf, 0.1)
    assert usable_span(powers, bound, 1.0) == pytest.approx((-40.0, -20.0))


@pytest.mark.parametrize("case", ["falling", "short", "nan", "anchor", "over"])
def test_a_bad_usable_span_fails(case):
    from records import usable_span
    powers = np.arange(-40.0, -14.0, 1.0)
    bound = np.full(powers.size, 0.1)
    if case == "falling":
        powers = powers[::-1]
    elif case == "short":
        bound = bound[:-1]
    elif case == "nan":
        bound[3] = np.nan
    elif case == "anchor":
        powers = powers - 30.0
    elif case == "over":
        bound[15] = 2.0
    with pytest.raises(ValueError):
        usable_span(powers, bound, 1.0)


def test_slot_reading_drops_the_residue():
    from records import die_draws, die_errors
    model = channel()
    power = float(dbm_to_watt(-30.0))
    sigmas = {"residue_mean_v": -3e-4, "residue_v": 0.0, "gain": 0.0, "ripple_v": 0.0}
    draws = die_draws(sigmas, np.random.default_rng(1))
    stored = die_errors(model, draws, flat_noise(), power, 100.0)
    slot = die_errors(model, draws, flat_noise(), power, 100.0, slot=True)
    drift = model.estimate_error(power, 100.0, calibration=(float(dbm_to_watt(-25.0)), 27.0))
    shift = model.detector_shift(power, 100.0)
    assert np.all(stored > drift) and np.all(stored - drift > 0.5 * 3e-4 / shift)
    assert slot == pytest.approx(np.full(slot.size, (1 + drift) * (1 - 1e-5 / shift) - 1), rel=1e-6)
    cold = die_errors(model, draws, flat_noise(), power, 0.0)
    assert np.all(cold < model.estimate_error(power, 0.0, calibration=(float(dbm_to_watt(-25.0)),
                                                                         27.0)))


def test_usable_range_without_a_span_says_none(monkeypatch):
    import records
    monkeypatch.setattr(records, "RANGE_TEMPS_C", (27.0,))
    monkeypatch.setattr(records, "RANGE_DBM", np.arange(-36.0, -19.9, 1.0))
    model = channel()
    quiet = {"residue_mean_v": 0.0, "residue_v": 0.0, "gain": 0.0, "ripple_v": 0.0}
    signal = model.readout.gain() * model.responsivity(float(dbm_to_watt(-25.0))) * 3.1623e-6
    stored, slot = records.usable_range(model, quiet, flat_noise(stored=0.2 * signal,
                                                                 slot=0.02 * signal),
                                        np.random.default_rng(5))
    assert stored[0] == "stored" and stored[2:4] == ("none", "none") and stored[6] > 1.0
    assert slot[0] == "slot" and slot[2] < -25.0 < slot[3] and slot[6] < 1.0


# ------------------------------------------------------------------------------
# DC map taken from the range sweep
# ------------------------------------------------------------------------------

def test_map_points_fall_on_the_range_sweep():
    import model_bench
    assert model_bench.map_points() == [0, 12, 24, 36]


def test_map_point_off_the_sweep_fails(monkeypatch):
    import model_bench
    monkeypatch.setattr(model_bench, "INJECT", (0.0, 0.31e-6))
    with pytest.raises(ValueError):
        model_bench.map_points()
    monkeypatch.setattr(model_bench, "INJECT", (0.0, 7e-6))
    with pytest.raises(ValueError):
        model_bench.map_points()
