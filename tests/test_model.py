"""Tests of the godfia model and its bench."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import godfia  # noqa: E402
import model as bench  # noqa: E402
import sampled  # noqa: E402
from test_sampled import input_vectors, output_vector, write_samples  # noqa: E402

ROOM = 300.0


# reservoir
def test_reservoir_from_drawn_sides():
    # 2 x (8.98^2 x 1.5 fF + 4 x 8.98 x 0.04 fF), and all segments added
    assert godfia.reservoir(0) == pytest.approx(244.795e-15, rel=1e-4)
    assert godfia.reservoir(4) == pytest.approx(2137.15e-15, rel=1e-4)


def test_reservoir_rejects_an_unknown_setting():
    with pytest.raises(godfia.ModelError):
        godfia.reservoir(5)


# gain
def test_gain_limits():
    assert godfia.gain(1e-12, 1e13, 1e-12) == pytest.approx(10 * (1 - np.exp(-1)), rel=1e-12)
    # all charge delivered for a small reservoir, time-limited for a large one
    assert godfia.gain(1e-15, 1e13, 1e-12) == pytest.approx(1e-2, rel=1e-9)
    assert godfia.gain(1e-9, 1e13, 1e-12) == pytest.approx(10, rel=1e-3)


def test_fit_recovers_the_parameters():
    gains_db = 20 * np.log10(godfia.gain(godfia.reservoirs(), 1.2e13, 1.4e-12))
    scale, time_capacitance = godfia.fit_gain(gains_db)
    assert scale == pytest.approx(1.2e13, rel=1e-5)
    assert time_capacitance == pytest.approx(1.4e-12, rel=1e-5)
    error, _, _ = godfia.gain_error_db(gains_db)
    assert error < 1e-6


@pytest.mark.parametrize("setting", [1, 3])
def test_gain_error_sees_one_setting_off(setting):
    gains_db = 20 * np.log10(godfia.gain(godfia.reservoirs(), 1.2e13, 1.4e-12))
    gains_db[setting] += 3.0
    error, _, _ = godfia.gain_error_db(gains_db)
    assert 1.0 < error < 3.0


@pytest.mark.parametrize("gains", [[8.0, 11.0, 14.0, 17.0], [8.0, 11.0, float("nan"), 17.0, 20.0]])
def test_fit_fails_on_missing_or_garbled_gains(gains):
    with pytest.raises(godfia.ModelError):
        godfia.fit_gain(gains)


# transfer curve
def test_thd_of_a_cubic():
    # HD3 = a3 A^2 / 4 over a fundamental of 1 + 3 a3 A^2 / 4
    amplitude, cubic = 30e-3, -10.0
    expected = 20 * np.log10(abs(cubic) * amplitude ** 2 / 4 / (1 + 0.75 * cubic * amplitude ** 2))
    assert godfia.thd_dbc([0, 1, 0, cubic], amplitude) == pytest.approx(expected, abs=1e-6)
    # twice the amplitude: 12 dB more third harmonic over a smaller fundamental
    doubled = 20 * np.log10(abs(cubic) * amplitude ** 2 / (1 + 3 * cubic * amplitude ** 2))
    assert godfia.thd_dbc([0, 1, 0, cubic], 2 * amplitude) == pytest.approx(doubled, abs=1e-6)


def test_thd_of_a_square_law():
    # HD2 = a2 A / 2
    assert godfia.thd_dbc([0.1, 2.0, 3.0], 20e-3) == pytest.approx(20 * np.log10(3.0 * 20e-3 / 2 / 2.0),
                                                                   abs=1e-6)


def test_fit_transfer_recovers_a_curve():
    inputs = np.linspace(-30e-3, 30e-3, 9)
    outputs = 2e-3 + 11.0 * inputs - 40.0 * inputs ** 3
    coefficients = godfia.fit_transfer(inputs, outputs, order=3)
    assert coefficients == pytest.approx([2e-3, 11.0, 0.0, -40.0], abs=1e-6)


@pytest.mark.parametrize("inputs, outputs", [
    ([0, 1e-2, 2e-2], [0, 0.1, 0.2]),
    ([0, 1e-2, 2e-2, 3e-2, -1e-2, -2e-2, float("nan")], [0, 0.1, 0.2, 0.3, -0.1, -0.2, -0.3]),
])
def test_fit_transfer_fails_on_too_few_or_garbled_levels(inputs, outputs):
    with pytest.raises(godfia.ModelError):
        godfia.fit_transfer(inputs, outputs)


# noise and SNDR
def test_ktc_and_integration_noise():
    assert np.sqrt(godfia.ktc(1e-12, ROOM)) == pytest.approx(64.36e-6, rel=1e-3)
    # 4q x 0.25 pC over (0.6 pF x 11)^2
    variance = godfia.integration_noise(0.25e-12, 0.6e-12, 11.0)
    assert np.sqrt(variance) == pytest.approx(60.66e-6, rel=1e-3)
    # twice the gain halves the input-referred noise
    assert np.sqrt(godfia.integration_noise(0.25e-12, 0.6e-12, 22.0)) == pytest.approx(30.33e-6, rel=1e-3)


def test_noise_terms():
    terms = godfia.noise_terms(ROOM, 1.084e-12, 0.93, 0.6e-12, 0.505e-12, 0.25e-12, 11.0)
    assert np.sqrt(terms["gate"]) == pytest.approx(66.47e-6, rel=1e-3)
    assert np.sqrt(terms["output_reset"]) == pytest.approx(10.682e-6, rel=1e-3)
    assert np.sqrt(terms["sar"]) == pytest.approx(11.643e-6, rel=1e-3)


def test_noise_sum_and_sndr():
    assert godfia.noise_uvrms({"a": 1e-10, "b": 4e-10}) == pytest.approx(22.3607, rel=1e-4)
    assert godfia.sndr_db(10e-3, -200.0, 70.71068e-6) == pytest.approx(40.0, abs=1e-4)
    assert godfia.sndr_db(10e-3, -40.0, 1e-9) == pytest.approx(40.0, abs=1e-4)
    with pytest.raises(godfia.ModelError):
        godfia.noise_uvrms({"a": float("nan")})


def test_psrr_from_mismatch():
    assert godfia.psrr_db(0.5, 0.01, 10.0) == pytest.approx(66.0206, abs=1e-4)
    with pytest.raises(godfia.ModelError):
        godfia.psrr_db(0.5, 0.0, 10.0)


# bench record
CYCLES = 58


def model_record(folder, gains_db, cubic=0.0):
    """Inputs and outputs of the model bench's record for the given setting gains."""
    levels = np.zeros(CYCLES)
    gain_by_cycle = np.full(CYCLES, 10 ** (gains_db[-1] / 20))
    for setting, first in enumerate(bench.SETTING_FIRSTS):
        levels[first:first + 3] = bench.GAIN_LEVEL
        levels[first + 3:first + 6] = -bench.GAIN_LEVEL
        gain_by_cycle[first:first + 6] = 10 ** (gains_db[setting] / 20)
    for index, level in enumerate(bench.TRANSFER_LEVELS):
        first = bench.TRANSFER_FIRST + 2 * index
        levels[first:first + 2] = level
    amplified = gain_by_cycle * levels + cubic * levels ** 3
    # the first sample of every level carries 5% of the one before
    amplified[1:] += 0.05 * np.diff(amplified) * (np.diff(levels) != 0)
    vectors = input_vectors(levels)
    vectors["v(sarp)"] = output_vector(amplified / 2)
    vectors["v(sarn)"] = output_vector(-amplified / 2)
    return write_samples(folder, vectors, CYCLES)


def test_bench_reads_the_setting_gains(tmp_path):
    gains_db = np.array([8.4, 11.7, 14.8, 17.8, 20.9])
    columns = model_record(tmp_path, gains_db)
    assert bench.setting_gains(columns) == pytest.approx(gains_db, abs=1e-9)


def test_bench_reads_the_transfer_levels(tmp_path):
    gains_db = np.array([8.4, 11.7, 14.8, 17.8, 20.9])
    columns = model_record(tmp_path, gains_db, cubic=-500.0)
    inputs, outputs = bench.transfer_points(columns)
    coefficients = godfia.fit_transfer(inputs, outputs)
    assert coefficients[1] == pytest.approx(10 ** (20.9 / 20), rel=1e-6)
    assert coefficients[3] == pytest.approx(-500.0, rel=1e-6)


def test_bench_fails_on_a_short_record(tmp_path):
    columns = model_record(tmp_path, np.array([8.4, 11.7, 14.8, 17.8, 20.9]))
    short = {name: values[: values.size // 2] for name, values in columns.items()}
    with pytest.raises(sampled.MeasureError):
        bench.transfer_points(short)


def test_bench_fails_without_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(sampled.MeasureError):
        bench.environment("SIGNOFF_DIR")
