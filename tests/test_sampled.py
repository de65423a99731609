"""Tests of the sampled-output measurements."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import sampled  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 0.1e-9


def write_samples(folder, vectors, cycles):
    """Write a wrdata-style file whose vectors are functions of time."""
    time = np.arange(0, (cycles + 2) * sampled.PERIOD, STEP)
    names = ["time"] + list(vectors)
    data = np.column_stack([time] + [vectors[name](time) for name in vectors])
    path = os.path.join(folder, "samples.txt")
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)
    return sampled.load(path)


def held(values_by_cycle, offset):
    """A staircase that holds value k from cycle k plus offset on."""
    def vector(time):
        index = np.floor((time - offset) / sampled.PERIOD).astype(int)
        return np.asarray(values_by_cycle)[np.clip(index, 0, len(values_by_cycle) - 1)]
    return vector


def test_tone_gives_peak_amplitude():
    n = 40
    x = 0.3 + 0.02 * np.sin(2 * np.pi * 3 * np.arange(n) / n + 0.4)
    assert abs(sampled.tone(x, 3)) == pytest.approx(0.02, rel=1e-9)


def test_sndr_of_tone_with_known_harmonic():
    n = 80
    k = np.arange(n)
    x = np.sin(2 * np.pi * 2 * k / n) + 0.01 * np.sin(2 * np.pi * 6 * k / n)
    assert sampled.sndr_db(x, 2) == pytest.approx(40.0, abs=1e-6)


def test_gain_and_inverted_output():
    n = 40
    x = 0.01 * np.sin(2 * np.pi * np.arange(n) / n)
    assert sampled.gain_db(5 * x, x, 1) == pytest.approx(20 * np.log10(5), abs=1e-9)
    with pytest.raises(sampled.MeasureError):
        sampled.gain_db(-5 * x, x, 1)


def test_sample_reads_the_hold_instant(tmp_path):
    columns = write_samples(tmp_path, {"v(a)": lambda t: t}, 10)
    got = sampled.sample(columns, "v(a)", np.arange(3), sampled.READ_OUT)
    assert got == pytest.approx(np.arange(3) * sampled.PERIOD + 4e-9, abs=1e-15)


def test_gain_bench_steps_and_order(tmp_path):
    cycles = 202
    input_values = 0.01 * np.sin(2 * np.pi * np.arange(cycles) / 40)
    gains = np.repeat([1.0, 2.0, 3.0, 5.0, 9.0], 40)
    gains = np.concatenate([gains, [9.0, 9.0]])
    output = gains[:-1] * input_values[:-1]
    output = np.concatenate([[0.0], output, [0.0]])
    columns = write_samples(tmp_path, {
        "v(sarp)": held(output / 2, 0.0),
        "v(sarn)": held(-output / 2, 0.0),
        "v(inp)": held(input_values / 2, -12.5e-9),
        "v(inn)": held(-input_values / 2, -12.5e-9),
    }, cycles)
    figures = sampled.bench_gain(columns)
    expected = 20 * np.log10([1.0, 2.0, 3.0, 5.0, 9.0])
    for setting in range(5):
        assert figures[f"gain{setting}_db"] == pytest.approx(expected[setting], abs=1e-6)
    assert figures["step_min_db"] == pytest.approx(np.min(np.diff(expected)), abs=1e-6)
    assert figures["step_max_db"] == pytest.approx(np.max(np.diff(expected)), abs=1e-6)


def test_settle_and_overshoot():
    error = 0.1 * (-0.5) ** np.arange(20)
    settle, overshoot = sampled.settle_cycles(error, 5e-3)
    assert settle == 5
    assert overshoot == pytest.approx(50.0)


def test_settle_fails_when_never_settled():
    with pytest.raises(sampled.MeasureError):
        sampled.settle_cycles(0.1 * np.ones(20), 5e-3)


@pytest.mark.parametrize("better", ["p", "n"])
def test_single_ended_advantage_takes_the_worse_side(tmp_path, better):
    cycles = 146
    index = np.arange(cycles)
    signal = np.where(index < 60, 0.01 * np.sin(2 * np.pi * index / 40), 0.0)
    ripple = np.where(index >= 60, 0.02 * np.sin(2 * np.pi * 2 * index / 80), 0.0)
    leak = {"p": 0.01 if better == "p" else 0.1, "n": 0.1 if better == "p" else 0.01}
    vectors = {
        "v(inp)": held(signal / 2, -12.5e-9),
        "v(inn)": held(-signal / 2, -12.5e-9),
        "v(vdd)": held(1.2 + ripple, -12.5e-9),
    }
    for side, sign in (("p", 1), ("n", -1)):
        out = sign * 2 * signal / 2 + leak[side] * ripple
        vectors[f"v(sar{side})"] = held(np.concatenate([[0.0], out]), 0.0)
        peer = sign * signal / 2 + 0.5 * ripple
        vectors[f"v(peer_sar{side})"] = held(np.concatenate([[0.0], peer]), 0.0)
    figures = sampled.bench_se_psrr(write_samples(tmp_path, vectors, cycles))
    worse = 20 * np.log10((1.0 / 0.1) / (0.5 / 0.5))
    assert figures["advantage_db"] == pytest.approx(worse, abs=0.05)


def test_missing_file_fails(tmp_path):
    assert sampled.main(["gain", "--dir", str(tmp_path)]) == 1


def test_garbled_file_fails():
    with pytest.raises(sampled.MeasureError):
        sampled.load(os.path.join(CASES, "garbled_samples.txt"))


def test_missing_vector_fails(tmp_path):
    columns = write_samples(tmp_path, {"v(sarp)": lambda t: t}, 10)
    with pytest.raises(sampled.MeasureError):
        sampled.bench_function(columns)


def loop_record(folder, start_offset):
    cycles = 82
    midpoint = 0.6 + start_offset * 0.5 ** np.arange(cycles)
    return write_samples(folder, {
        "v(xdut.ctop)": held(midpoint + 0.5, 24.8e-9 - sampled.PERIOD + 1e-12),
        "v(xdut.cbot)": held(midpoint - 0.5, 24.8e-9 - sampled.PERIOD + 1e-12),
        "v(vdd)": lambda t: 1.2 + 0 * t,
    }, cycles)


@pytest.mark.parametrize("sign", [1, -1])
def test_cmloop_from_100_mv(tmp_path, sign):
    figures = sampled.bench_cmloop(loop_record(tmp_path, sign * 0.1))
    assert figures["start_offset_mv"] == pytest.approx(sign * 100, abs=0.5)
    assert figures["settle_cycles"] == 5
    assert figures["overshoot_pct"] == pytest.approx(0.0)


def test_cmloop_refuses_a_small_start(tmp_path):
    with pytest.raises(sampled.MeasureError):
        sampled.bench_cmloop(loop_record(tmp_path, 0.03))
