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


def windowed(values_by_cycle, start, stop, other):
    """Value k from start to stop into cycle k and other elsewhere: a vector that is right only
    near the instant where a bench should read it."""
    values = np.asarray(values_by_cycle, dtype=float)

    def vector(time):
        index = np.floor(time / sampled.PERIOD).astype(int)
        phase = time - index * sampled.PERIOD
        value = values[np.clip(index, 0, len(values) - 1)]
        return np.where((phase >= start) & (phase < stop), value, other)
    return vector


def held_levels(firsts, cycles, level=10e-3):
    """Differential input by cycle: plus level for five cycles from each first cycle, then minus
    level for five, zero elsewhere."""
    levels = np.zeros(cycles)
    for first in firsts:
        levels[first:first + 5] = level
        levels[first + 5:first + 10] = -level
    return levels


def unsettled(firsts, cycles, size=0.05):
    """A disturbance on the first three cycles of each level and on the cycle after both levels,
    so that reading any samples but the last two of a level gives another answer."""
    disturbance = np.zeros(cycles)
    for first in firsts:
        for k in (0, 1, 2, 5, 6, 7, 10):
            if first + k < cycles:
                disturbance[first + k] = size * (1 + k)
    return disturbance


def input_vectors(levels):
    """inp and inn, right only late in phi1, where the input is sampled."""
    return {
        "v(inp)": windowed(0.6 + levels / 2, 8e-9, 12.5e-9, 0.6),
        "v(inn)": windowed(0.6 - levels / 2, 8e-9, 12.5e-9, 0.6),
    }


def output_vector(amplified):
    """An output that holds the result of amplifying in cycle k early in cycle k + 1, in the hold
    window of the SAR, and sits at the reset level elsewhere."""
    return windowed(0.6 + np.concatenate([[0.0], amplified]), 0.5e-9, 6e-9, 0.6)


def rail(frequency, start=0.33e-6, amplitude=20e-3):
    """The rail with ripple switched on at start."""
    def vector(time):
        on = time > start
        return 1.2 + amplitude * np.sin(2 * np.pi * frequency * (time - start)) * on
    return vector


def rail_by_cycle(vector, cycles):
    """The ripple of a rail vector where the benches read it, by cycle."""
    return vector(np.arange(cycles) * sampled.PERIOD + sampled.READ_IN) - 1.2


def test_tone_gives_peak_amplitude():
    n = 40
    x = 0.3 + 0.02 * np.sin(2 * np.pi * 3 * np.arange(n) / n + 0.4)
    assert abs(sampled.tone(x, 3)) == pytest.approx(0.02, rel=1e-9)


def test_sndr_of_tone_with_known_harmonic():
    n = 80
    k = np.arange(n)
    x = np.sin(2 * np.pi * 2 * k / n) + 0.01 * np.sin(2 * np.pi * 6 * k / n)
    assert sampled.sndr_db(x, 2) == pytest.approx(40.0, abs=1e-6)


def test_sample_reads_the_hold_instant(tmp_path):
    columns = write_samples(tmp_path, {"v(a)": lambda t: t}, 10)
    got = sampled.sample(columns, "v(a)", np.arange(3), sampled.READ_OUT)
    assert got == pytest.approx(np.arange(3) * sampled.PERIOD + 4e-9, abs=1e-15)


def test_settle_and_overshoot():
    error = 0.1 * (-0.5) ** np.arange(20)
    settle, overshoot = sampled.settle_cycles(error, 5e-3, 0.1)
    assert settle == 5
    assert overshoot == pytest.approx(50.0)


def test_settle_never_settled_gets_the_record_length():
    settle, _ = sampled.settle_cycles(0.1 * np.ones(20), 5e-3, 0.1)
    assert settle == 20


def test_settle_refuses_a_start_within_tolerance():
    with pytest.raises(sampled.MeasureError):
        sampled.settle_cycles(0.001 * np.ones(20), 5e-3, 0.1)


def test_missing_file_fails(tmp_path):
    assert sampled.main(["gain", "--dir", str(tmp_path)]) == 1


def test_garbled_file_fails():
    with pytest.raises(sampled.MeasureError):
        sampled.load(os.path.join(CASES, "garbled_samples.txt"))


def test_function_reads_the_settled_record(tmp_path):
    cycles = sampled.FUNCTION_RECORD[-1] + 2
    index = np.arange(cycles)
    position = index - (sampled.FUNCTION_RECORD[0] + 1)
    settled = position >= 0
    tone = 0.1 * np.sin(2 * np.pi * position / 40) + 0.001 * np.sin(2 * np.pi * 3 * position / 40)
    difference = np.where(settled, tone, 0.5 * (-1.0) ** index)
    common = np.where(settled, 0.62, 0.3)
    columns = write_samples(tmp_path, {
        "v(sarp)": held(common + difference / 2, 0.0),
        "v(sarn)": held(common - difference / 2, 0.0),
        "v(vcm)": lambda t: 0.6 + 0 * t,
        "v(vdd)": lambda t: 1.2 + 0 * t,
        "v(xdut.vbn)": lambda t: 0.4 + 0 * t,
        "v(xdut.vbp)": lambda t: 0.8 + 0 * t,
    }, cycles)
    figures = sampled.bench_function(columns)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["ocm_error_mv"] == pytest.approx(20.0, abs=1e-6)


def power_up(folder, vbn_settles, vbp_settles, cycles=120):
    """A 1 us supply ramp, vcm settled, and vbn and vbp 50 mV off until the given times."""
    return write_samples(folder, {
        "v(vdd)": lambda t: np.minimum(1.2, 1.2 * t / 1e-6),
        "v(vcm)": lambda t: 0.6 + 0 * t,
        "v(xdut.vbn)": lambda t: 0.4 - 0.05 * (t < vbn_settles),
        "v(xdut.vbp)": lambda t: 0.8 + 0.05 * (t < vbp_settles),
    }, cycles)


def test_ready_time_counts_from_the_ramp_end(tmp_path):
    ready, ramp_end = sampled.ready_time(power_up(str(tmp_path), 2e-6, 1.5e-6))
    assert ramp_end == pytest.approx(0.999e-6, abs=0.2e-9)
    # last unsettled read at cycle 79, settled from the read of cycle 80, then 30 cycles
    assert ready == pytest.approx(80 * 25e-9 + 24.8e-9 + 30 * 25e-9 - 0.999e-6, abs=0.2e-9)


def test_ready_time_takes_the_latest_node_in_either_order(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first, _ = sampled.ready_time(power_up(str(tmp_path / "a"), 2e-6, 1.5e-6))
    second, _ = sampled.ready_time(power_up(str(tmp_path / "b"), 1.5e-6, 2e-6))
    assert first == pytest.approx(second, abs=1e-12)


def test_ready_time_of_a_node_still_moving_fails(tmp_path):
    with pytest.raises(sampled.MeasureError):
        sampled.ready_time(power_up(str(tmp_path), 2.9e-6, 1e-6, cycles=120))


def test_ready_time_without_a_bias_node_fails(tmp_path):
    columns = power_up(str(tmp_path), 2e-6, 1.5e-6)
    del columns["v(xdut.vbp)"]
    with pytest.raises(sampled.MeasureError):
        sampled.ready_time(columns)


def test_missing_vector_fails(tmp_path):
    columns = write_samples(tmp_path, {"v(sarp)": lambda t: t}, 10)
    with pytest.raises(sampled.MeasureError):
        sampled.bench_function(columns)


def loop_record(folder, start_offset, offsets=None):
    cycles = 82
    release = sampled.LOOP_RECORD[0]
    if offsets is None:
        offsets = start_offset * 0.5 ** np.maximum(np.arange(cycles) - release, 0)
    midpoint = 0.6 + offsets
    return write_samples(folder, {
        "v(xdut.ctop)": held(midpoint + 0.5, 24.8e-9 - sampled.PERIOD + 1e-12),
        "v(xdut.cbot)": held(midpoint - 0.5, 24.8e-9 - sampled.PERIOD + 1e-12),
        "v(vdd)": lambda t: 1.2 + 0 * t,
        "v(sarp)": lambda t: 0.61 + 0 * t,
        "v(sarn)": lambda t: 0.61 + 0 * t,
        "v(vcm)": lambda t: 0.6 + 0 * t,
    }, cycles)


@pytest.mark.parametrize("sign", [1, -1])
def test_cmloop_from_100_mv(tmp_path, sign):
    figures = sampled.bench_cmloop(loop_record(tmp_path, sign * 0.101))
    assert figures["start_offset_mv"] == pytest.approx(sign * 101, abs=0.5)
    assert figures["settle_cycles"] == 5
    assert figures["overshoot_pct"] == pytest.approx(0.0)


def test_cmloop_small_start_gives_no_settling_figures(tmp_path):
    figures = sampled.bench_cmloop(loop_record(tmp_path, 0.03))
    assert "settle_cycles" not in figures and "overshoot_pct" not in figures
    assert figures["residual_mv"] == pytest.approx(10.0, abs=0.01)


def test_cmloop_counts_from_the_last_cycle_100_mv_off(tmp_path):
    release = sampled.LOOP_RECORD[0]
    offsets = np.zeros(82)
    offsets[:release + 7] = [0.15] * release + [0.15, 0.12, 0.101, 0.05, 0.02, 0.004, 0.0]
    figures = sampled.bench_cmloop(loop_record(tmp_path, 0, offsets))
    assert figures["start_offset_mv"] == pytest.approx(150, abs=0.5)
    assert figures["settle_cycles"] == 3


def test_cmloop_runaway_gets_the_record_length(tmp_path):
    offsets = -0.1 - 0.002 * np.arange(82)
    figures = sampled.bench_cmloop(loop_record(tmp_path, 0, offsets))
    assert figures["settle_cycles"] == len(sampled.LOOP_RECORD)


# held-level gain: the bench holds +15 mV and -15 mV for each setting s from cycle 13 + 10 s and
# runs 64 cycles
GAIN_CYCLES = 64
GAIN_FIRSTS = [13, 23, 33, 43, 53]
GAIN_LEVEL = 15e-3


def gain_record(folder, gains, offset=3e-3, memory=None):
    """The gain bench's record: setting s amplifies by gains[s] from its first cycle on. With
    memory, the first sample of the low level of setting s keeps the share memory[s] of the
    output step, in place of the disturbance that the other cycles carry."""
    levels = held_levels(GAIN_FIRSTS, GAIN_CYCLES, GAIN_LEVEL)
    gain_by_cycle = np.full(GAIN_CYCLES, gains[0])
    for setting, first in enumerate(GAIN_FIRSTS):
        gain_by_cycle[first:] = gains[setting]
    amplified = gain_by_cycle * levels + offset + unsettled(GAIN_FIRSTS, GAIN_CYCLES)
    if memory is not None:
        for setting, first in enumerate(GAIN_FIRSTS):
            low = -gains[setting] * GAIN_LEVEL + offset
            amplified[first + 5] = low + memory[setting] * 2 * gains[setting] * GAIN_LEVEL
    vectors = input_vectors(levels)
    vectors["v(sarp)"] = output_vector(amplified / 2)
    vectors["v(sarn)"] = output_vector(-amplified / 2)
    return write_samples(folder, vectors, GAIN_CYCLES)


@pytest.mark.parametrize("gains", [[0.3, 0.9, 2.0, 4.0, 7.0], [0.3, 0.5, 1.2, 3.5, 7.0]])
def test_gain_bench_settings_and_steps(tmp_path, gains):
    # the largest step comes first in one set and last in the other, the smallest the other way
    figures = sampled.bench_gain(gain_record(tmp_path, gains))
    expected = 20 * np.log10(gains)
    for setting in range(5):
        assert figures[f"gain{setting}_db"] == pytest.approx(expected[setting], abs=1e-6)
    assert figures["step_min_db"] == pytest.approx(np.min(np.diff(expected)), abs=1e-6)
    assert figures["step_max_db"] == pytest.approx(np.max(np.diff(expected)), abs=1e-6)


@pytest.mark.parametrize("shift", [-1, 1])
def test_gain_bench_reads_only_the_settled_samples(tmp_path, monkeypatch, shift):
    # the same record read one cycle early or late gives another answer or none
    columns = gain_record(tmp_path, [0.3, 0.9, 2.0, 4.0, 7.0])
    monkeypatch.setattr(sampled, "GAIN_HOLD", sampled.GAIN_HOLD + shift)
    try:
        figures = sampled.bench_gain(columns)
    except sampled.MeasureError:
        return
    assert abs(figures["gain4_db"] - 20 * np.log10(7.0)) > 0.1


@pytest.mark.parametrize("memory, worst", [
    ([0.001, 0.004, 0.002, 0.001, 0.0005], 0.4),
    ([0.0005, 0.001, 0.002, 0.001, 0.004], 0.4),
    ([0.001, -0.004, 0.002, 0.001, 0.0005], 0.4),
    ([0.33, 0.2, 0.1, 0.05, 0.02], 33.0),
])
def test_gain_bench_memory_takes_the_worst_setting(tmp_path, memory, worst):
    # the worst setting comes early in one set and last in the other; an overshoot counts too
    gains = [0.3, 0.9, 2.0, 4.0, 7.0]
    figures = sampled.bench_gain(gain_record(tmp_path, gains, memory=memory))
    assert figures["memory_pct"] == pytest.approx(worst, abs=1e-6)
    for setting in range(5):
        assert figures[f"gain{setting}_db"] == pytest.approx(20 * np.log10(gains[setting]),
                                                             abs=1e-6)


def test_gain_bench_memory_is_zero_without_memory(tmp_path):
    figures = sampled.bench_gain(gain_record(tmp_path, [0.3, 0.9, 2.0, 4.0, 7.0],
                                             memory=[0.0] * 5))
    assert figures["memory_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("shift", [-1, 1])
def test_gain_bench_memory_reads_the_first_sample_after_the_step(tmp_path, monkeypatch, shift):
    # the same record read one cycle early or late gives another answer or none
    columns = gain_record(tmp_path, [0.3, 0.9, 2.0, 4.0, 7.0], memory=[0.002] * 5)
    monkeypatch.setattr(sampled, "GAIN_HOLD", sampled.GAIN_HOLD + shift)
    try:
        figures = sampled.bench_gain(columns)
    except sampled.MeasureError:
        return
    assert abs(figures["memory_pct"] - 0.2) > 1


def test_gain_fails_on_a_20_mv_step(tmp_path):
    # the levels of the psrr benches are not the gain bench's
    levels = held_levels(GAIN_FIRSTS, GAIN_CYCLES, 10e-3)
    vectors = input_vectors(levels)
    vectors["v(sarp)"] = output_vector(7 * levels / 2)
    vectors["v(sarn)"] = output_vector(-7 * levels / 2)
    with pytest.raises(sampled.MeasureError):
        sampled.bench_gain(write_samples(tmp_path, vectors, GAIN_CYCLES))


def test_gain_fails_on_an_inverted_output(tmp_path):
    with pytest.raises(sampled.MeasureError):
        sampled.bench_gain(gain_record(tmp_path, [-0.3, -0.9, -2.0, -4.0, -7.0]))


def test_gain_fails_without_the_input_step(tmp_path):
    vectors = {
        "v(inp)": lambda t: 0.6 + 0 * t,
        "v(inn)": lambda t: 0.6 + 0 * t,
        "v(sarp)": lambda t: 0.6 + 0 * t,
        "v(sarn)": lambda t: 0.6 + 0 * t,
    }
    with pytest.raises(sampled.MeasureError):
        sampled.bench_gain(write_samples(tmp_path, vectors, GAIN_CYCLES))


def test_gain_fails_on_a_halved_input_step(tmp_path):
    # inputs of 3.75 mV each side in place of 7.5 mV
    levels = held_levels(GAIN_FIRSTS, GAIN_CYCLES, GAIN_LEVEL) / 2
    vectors = input_vectors(levels)
    vectors["v(sarp)"] = output_vector(7 * levels / 2)
    vectors["v(sarn)"] = output_vector(-7 * levels / 2)
    with pytest.raises(sampled.MeasureError):
        sampled.bench_gain(write_samples(tmp_path, vectors, GAIN_CYCLES))


# supply rejection: the benches hold the levels from cycle 3, start the ripple 0.33 us in, record
# it over cycles 16 to 55 and run 57 cycles
PSRR_CYCLES = 57
PSRR_FIRSTS = [3]
RECORD_START = 16


def output_pair(gain, supply_gain, ripple, offset=3e-3, balance=0.5):
    """Outputs for a differential gain and a differential supply gain; balance is the share of
    the differential output that outp carries."""
    levels = held_levels(PSRR_FIRSTS, PSRR_CYCLES)
    amplified = gain * levels + supply_gain * ripple + offset + unsettled(PSRR_FIRSTS, PSRR_CYCLES)
    # a start transient just before the record, which the record must leave out
    amplified[RECORD_START - 1] += 0.05
    return {
        "v(sarp)": output_vector(balance * amplified),
        "v(sarn)": output_vector((balance - 1) * amplified),
    }


def psrr_record(folder, frequency, gain=7.0, supply_gain=4e-3, vdd=None):
    vdd = vdd or rail(frequency)
    ripple = rail_by_cycle(vdd, PSRR_CYCLES)
    vectors = input_vectors(held_levels(PSRR_FIRSTS, PSRR_CYCLES))
    vectors.update(output_pair(gain, supply_gain, ripple))
    vectors["v(vdd)"] = vdd
    return write_samples(folder, vectors, PSRR_CYCLES)


@pytest.mark.parametrize("bench, frequency", [("psrr", 1e6), ("psrr10", 10e6)])
def test_psrr_known_answer(tmp_path, bench, frequency):
    figures = sampled.BENCHES[bench](psrr_record(tmp_path, frequency))
    assert figures["gain_db"] == pytest.approx(20 * np.log10(7.0), abs=1e-6)
    assert figures["supply_gain_db"] == pytest.approx(20 * np.log10(4e-3), abs=1e-4)
    assert figures["psrr_diff_db"] == pytest.approx(20 * np.log10(7.0 / 4e-3), abs=1e-4)
    # 3 mV at the output over a gain of 7
    assert figures["offset_mv"] == pytest.approx(3.0 / 7.0, abs=1e-6)


@pytest.mark.parametrize("shift", [-1, 1])
def test_psrr_reads_only_the_settled_samples(tmp_path, monkeypatch, shift):
    columns = psrr_record(tmp_path, 1e6)
    monkeypatch.setattr(sampled, "PSRR_HOLD", sampled.PSRR_HOLD + shift)
    try:
        figures = sampled.bench_psrr(columns)
    except sampled.MeasureError:
        return
    assert abs(figures["gain_db"] - 20 * np.log10(7.0)) > 0.1


@pytest.mark.parametrize("bench, frequency", [("psrr", 10e6), ("psrr10", 1e6)])
def test_psrr_fails_on_the_other_ripple(tmp_path, bench, frequency):
    # each bench finds no ripple in its bin when the rail carries the other bench's ripple
    with pytest.raises(sampled.MeasureError):
        sampled.BENCHES[bench](psrr_record(tmp_path, frequency))


def test_psrr_fails_without_ripple(tmp_path):
    with pytest.raises(sampled.MeasureError):
        sampled.bench_psrr(psrr_record(tmp_path, 1e6, vdd=rail(1e6, amplitude=0.0)))


def test_psrr_fails_on_a_ripple_that_starts_in_the_record(tmp_path):
    late = rail(1e6, start=55 * sampled.PERIOD)
    with pytest.raises(sampled.MeasureError):
        sampled.bench_psrr(psrr_record(tmp_path, 1e6, vdd=late))


def test_psrr_fails_on_a_rail_that_is_not_one_tone(tmp_path):
    # the right ripple in its bin, and as much again at 3 MHz
    def vdd(time):
        return rail(1e6)(time) + 20e-3 * np.sin(2 * np.pi * 3e6 * time)
    with pytest.raises(sampled.MeasureError):
        sampled.bench_psrr(psrr_record(tmp_path, 1e6, vdd=vdd))


def test_psrr_fails_on_an_inverted_output(tmp_path):
    with pytest.raises(sampled.MeasureError):
        sampled.bench_psrr(psrr_record(tmp_path, 1e6, gain=-7.0))


def test_psrr_fails_on_a_short_record(tmp_path):
    vdd = rail(1e6)
    ripple = rail_by_cycle(vdd, PSRR_CYCLES)
    vectors = input_vectors(held_levels(PSRR_FIRSTS, PSRR_CYCLES))
    vectors.update(output_pair(7.0, 4e-3, ripple))
    vectors["v(vdd)"] = vdd
    with pytest.raises(sampled.MeasureError):
        sampled.bench_psrr(write_samples(tmp_path, vectors, PSRR_CYCLES - 11))


def test_psrr_fails_without_the_rail(tmp_path):
    vectors = input_vectors(held_levels(PSRR_FIRSTS, PSRR_CYCLES))
    vectors.update(output_pair(7.0, 4e-3, np.zeros(PSRR_CYCLES)))
    with pytest.raises(sampled.MeasureError):
        sampled.bench_psrr(write_samples(tmp_path, vectors, PSRR_CYCLES))


# single-ended rejection against the peer: the bench records a 10 mV 1 MHz tone over cycles 20
# to 59, starts the ripple 1.5 us in, records it over cycles 63 to 102 and runs 104 cycles
SE_CYCLES = 104
SE_RIPPLE_START = 1.5e-6


def se_record(folder, amplifier, peer, tone_amplitude=10e-3):
    """amplifier and peer give, for each side, the single-ended gain and the supply gain."""
    index = np.arange(SE_CYCLES)
    signal = np.where(index < 60, tone_amplitude * np.sin(2 * np.pi * index / 40), 0.0)
    vdd = rail(1e6, start=SE_RIPPLE_START)
    ripple = rail_by_cycle(vdd, SE_CYCLES)
    vectors = input_vectors(signal)
    vectors["v(vdd)"] = vdd
    # disturbances just before each record, which the records must leave out
    disturbance = np.zeros(SE_CYCLES)
    disturbance[[19, 62]] = 0.05
    for prefix, sides in (("", amplifier), ("peer_", peer)):
        for side, (gain, supply_gain) in sides.items():
            out = gain * signal + supply_gain * ripple + disturbance
            vectors[f"v({prefix}sar{side})"] = output_vector(out)
    return write_samples(folder, vectors, SE_CYCLES)


@pytest.mark.parametrize("worse", ["p", "n"])
def test_single_ended_advantage_takes_the_worse_side(tmp_path, worse):
    # the amplifier's worse side is the other one, so only the difference at each side picks
    # the right answer: advantages of 15 dB at the worse side and 23 dB at the other
    other = "n" if worse == "p" else "p"
    amplifier_db = {worse: 30.0, other: 25.0}
    peer_db = {worse: 15.0, other: 2.0}
    sign = {"p": 1, "n": -1}
    amplifier = {s: (sign[s] * 3.5, sign[s] * 3.5 / 10 ** (amplifier_db[s] / 20)) for s in "pn"}
    peer = {s: (-sign[s] * 1.6, 1.6 / 10 ** (peer_db[s] / 20)) for s in "pn"}
    figures = sampled.bench_se_psrr(se_record(tmp_path, amplifier, peer))
    for s in "pn":
        assert figures[f"se_{s}_db"] == pytest.approx(amplifier_db[s], abs=1e-4)
        assert figures[f"peer_se_{s}_db"] == pytest.approx(peer_db[s], abs=1e-4)
    assert figures["advantage_db"] == pytest.approx(15.0, abs=1e-4)


@pytest.mark.parametrize("side", ["p", "n"])
def test_single_ended_sign_fails(tmp_path, side):
    # an amplifier output that follows the tone with the wrong sign
    amplifier = {"p": (3.5, 0.1), "n": (-3.5, 0.1)}
    gain, supply_gain = amplifier[side]
    amplifier[side] = (-gain, supply_gain)
    peer = {"p": (-1.6, 1.0), "n": (1.6, 1.0)}
    with pytest.raises(sampled.MeasureError):
        sampled.bench_se_psrr(se_record(tmp_path, amplifier, peer))


def test_single_ended_fails_on_a_halved_tone(tmp_path):
    amplifier = {"p": (3.5, 0.1), "n": (-3.5, 0.1)}
    peer = {"p": (-1.6, 1.0), "n": (1.6, 1.0)}
    with pytest.raises(sampled.MeasureError):
        sampled.bench_se_psrr(se_record(tmp_path, amplifier, peer, tone_amplitude=5e-3))


def test_single_ended_fails_without_the_peer(tmp_path):
    amplifier = {"p": (3.5, 0.1), "n": (-3.5, 0.1)}
    with pytest.raises(sampled.MeasureError):
        sampled.bench_se_psrr(se_record(tmp_path, amplifier, {}))


@pytest.mark.parametrize("bench", sorted(sampled.BENCHES))
def test_every_bench_fails_on_a_missing_file(tmp_path, bench):
    assert sampled.main([bench, "--dir", str(tmp_path)]) == 1


def test_truncated_file_fails():
    with pytest.raises(sampled.MeasureError):
        sampled.load(os.path.join(CASES, "truncated_samples.txt"))


# track request
def track_vectors(requested, phase_fault=None):
    """trk high in phi1 of each requested cycle, smp and phi2 high in phi2 of the same cycles,
    with an optional cycle whose phases disagree."""
    requested = np.asarray(requested, dtype=float)
    phases = requested.copy()
    if phase_fault is not None:
        phases[phase_fault] = 1 - phases[phase_fault]
    return {
        "v(vdd)": lambda time: np.full_like(time, 1.2),
        "v(trk)": windowed(1.2 * requested, 1e-9, 12e-9, 0.0),
        "v(smp)": windowed(1.2 * phases, 13e-9, 24e-9, 0.0),
        "v(xdut.phi2)": windowed(1.2 * requested, 13e-9, 24e-9, 0.0),
    }


def track_record(folder, first_gain_db, phase_fault=None):
    """Amplified cycles 0 to 9, 15 and 20 to 24; the first samples after the two idle runs are off
    by the given gains in dB."""
    cycles = 26
    requested = np.zeros(cycles)
    requested[[*range(10), 15, *range(20, 25)]] = 1
    amplified = 0.1 * requested
    for cycle, gain in zip((15, 20), first_gain_db):
        amplified[cycle] *= 10 ** (gain / 20)
    vectors = track_vectors(requested, phase_fault)
    vectors["v(sarp)"] = output_vector(amplified / 2)
    vectors["v(sarn)"] = output_vector(-amplified / 2)
    return write_samples(folder, vectors, cycles)


def test_track_reads_the_gain_error_after_idle_runs(tmp_path):
    figures = sampled.bench_track(track_record(str(tmp_path), (0.3, -0.1)))
    assert figures["phase_errors"] == 0
    assert figures["idle_gain_error_db"] == pytest.approx(0.3, abs=1e-3)


def test_track_picks_the_worst_idle_run_in_either_order(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = sampled.bench_track(track_record(str(tmp_path / "a"), (0.2, -0.4)))
    second = sampled.bench_track(track_record(str(tmp_path / "b"), (-0.4, 0.2)))
    assert first["idle_gain_error_db"] == pytest.approx(0.4, abs=1e-3)
    assert second["idle_gain_error_db"] == pytest.approx(0.4, abs=1e-3)


def test_track_counts_a_phase_in_an_idle_cycle(tmp_path):
    figures = sampled.bench_track(track_record(str(tmp_path), (0.0, 0.0), phase_fault=12))
    assert figures["phase_errors"] == 1


def test_track_without_trk_fails(tmp_path):
    columns = track_record(str(tmp_path), (0.0, 0.0))
    del columns["v(trk)"]
    with pytest.raises(sampled.MeasureError):
        sampled.bench_track(columns)


def test_track_with_an_inverted_sample_fails(tmp_path):
    columns = track_record(str(tmp_path), (0.0, 0.0))
    columns["v(sarp)"], columns["v(sarn)"] = columns["v(sarn)"], columns["v(sarp)"]
    with pytest.raises(sampled.MeasureError):
        sampled.bench_track(columns)


def test_function_record_before_ready_fails(tmp_path):
    columns = write_samples(tmp_path, {
        "v(sarp)": lambda t: 0.6 + 0 * t,
        "v(sarn)": lambda t: 0.6 + 0 * t,
        "v(vcm)": lambda t: 0.6 + 0 * t,
        "v(vdd)": lambda t: 1.2 + 0 * t,
        # vbn settles 0.3 us before the record, so the 30 amplifications after it run into the record
        "v(xdut.vbn)": lambda t: 0.4 - 0.05 * (t < sampled.FUNCTION_RECORD[0] * sampled.PERIOD - 0.3e-6),
        "v(xdut.vbp)": lambda t: 0.8 + 0 * t,
    }, sampled.FUNCTION_RECORD[-1] + 2)
    with pytest.raises(sampled.MeasureError):
        sampled.bench_function(columns)


# gate common-mode step at the fall of phi1
PHI1E_FALL = 12.8e-9
PHI2_RISE = 13.6e-9


def edge(at, rising, vdd=1.2, width=0.1e-9):
    """A phase that crosses vdd/2 at the given instant of every cycle, with a linear edge."""
    def vector(time):
        phase = time % sampled.PERIOD
        ramp = np.clip((phase - at) / width + 0.5, 0, 1)
        return vdd * (ramp if rising else 1 - ramp) * (phase < 24e-9)
    return vector


def gate(level, step, late):
    """A gate at level until phi1e falls, level plus step from then until 1 ns after phi2 rises,
    and level plus late afterwards, so that reading at another instant gives another answer."""
    def vector(time):
        phase = time % sampled.PERIOD
        value = np.full_like(time, level)
        value = np.where((phase > PHI1E_FALL + 0.2e-9) & (phase < PHI2_RISE + 1e-9), level + step, value)
        return np.where(phase >= PHI2_RISE + 1e-9, level + late, value)
    return vector


def gate_record(folder, nmos_step, pmos_step, differential=30e-3, cycles=64):
    """Gates whose pairs step by the given common-mode amounts, with a differential step that
    must cancel, and phases at fixed instants."""
    vectors = {
        "v(vdd)": lambda t: np.full_like(t, 1.2),
        "v(xdut.phi1e)": edge(PHI1E_FALL, False),
        # phi2 crosses a tenth of vdd 40 ps before its middle
        "v(xdut.phi2)": edge(PHI2_RISE + 0.04e-9, True),
        "v(xdut.gna)": gate(0.38, nmos_step + differential, 0.05),
        "v(xdut.gnb)": gate(0.38, nmos_step - differential, 0.05),
        "v(xdut.gpa)": gate(0.81, pmos_step - differential, -0.05),
        "v(xdut.gpb)": gate(0.81, pmos_step + differential, -0.05),
    }
    return write_samples(folder, vectors, cycles)


def test_gate_steps_are_signed_common_mode(tmp_path):
    steps = sampled.gate_steps(gate_record(tmp_path, -20e-3, 12e-3), sampled.GATE_CYCLES)
    assert steps["nmos"] == pytest.approx(np.full(3, -20e-3), abs=2e-4)
    assert steps["pmos"] == pytest.approx(np.full(3, 12e-3), abs=2e-4)


@pytest.mark.parametrize("nmos_step, pmos_step, worst", [
    (-20e-3, -12e-3, 20.0),
    (-12e-3, 25e-3, 25.0),
])
def test_gate_step_takes_the_worse_pair(tmp_path, nmos_step, pmos_step, worst):
    figures = sampled.bench_gate_step(gate_record(tmp_path, nmos_step, pmos_step))
    assert figures["gate_step_mv"] == pytest.approx(worst, abs=0.2)


def test_gate_step_fails_without_phi2(tmp_path):
    columns = gate_record(tmp_path, -20e-3, -12e-3)
    del columns["v(xdut.phi2)"]
    with pytest.raises(sampled.MeasureError):
        sampled.bench_gate_step(columns)


def test_gate_step_fails_when_phi2_never_rises(tmp_path):
    columns = gate_record(tmp_path, -20e-3, -12e-3)
    columns["v(xdut.phi2)"] = np.zeros_like(columns["time"])
    with pytest.raises(sampled.MeasureError):
        sampled.bench_gate_step(columns)


def test_gate_step_fails_on_a_short_record(tmp_path):
    with pytest.raises(sampled.MeasureError):
        sampled.bench_gate_step(gate_record(tmp_path, -20e-3, -12e-3, cycles=61))


def test_gain_fails_without_the_gate_record(tmp_path, monkeypatch):
    monkeypatch.setitem(sampled.BENCHES, "gain", lambda columns: {})
    (tmp_path / "samples.txt").write_text("time v(a)\n0 1\n1e-9 1\n")
    assert sampled.main(["gain", "--dir", str(tmp_path)]) == 1


def test_gain_fails_on_a_garbled_gate_record(tmp_path, monkeypatch):
    monkeypatch.setitem(sampled.BENCHES, "gain", lambda columns: {})
    (tmp_path / "samples.txt").write_text("time v(a)\n0 1\n1e-9 1\n")
    (tmp_path / "gates.txt").write_text("time v(xdut.gna)\n0 0.38\nnot a number\n")
    assert sampled.main(["gain", "--dir", str(tmp_path)]) == 1


# mode change
MODE_CYCLES = 30
MODE_FIRST = 4


def phase(enabled, start, stop, vdd=1.2, width=0.1e-9):
    """A phase high from start to stop of every enabled cycle, with linear edges."""
    enabled = np.asarray(enabled, dtype=float)

    def vector(time):
        index = np.clip(np.floor(time / sampled.PERIOD).astype(int), 0, len(enabled) - 1)
        instant = time - index * sampled.PERIOD
        rise = np.clip((instant - start) / width + 0.5, 0, 1)
        fall = np.clip((stop - instant) / width + 0.5, 0, 1)
        return vdd * enabled[index] * np.minimum(rise, fall)
    return vector


def mode_record(folder, late=False, fault=None):
    """Setting 2 to cycle 9, code 6 (setting 4) from 10, trk_req low in 18 to 21, code 1 from 22.
    Every change comes in phi2 of the cycle before; with late, the lines take the first one a
    cycle late. A fault corrupts the sample of one cycle."""
    count = MODE_CYCLES + 2
    cycles = np.arange(count)
    code = np.where(cycles < 10, 2, np.where(cycles < 22, 6, 1))
    request = ((cycles < 18) | (cycles >= 22)).astype(int)
    applied = np.minimum(code, 4)
    if late:
        applied[10] = 2
    amplified = request.astype(float)
    if fault == "partial_phase":
        amplified[19] = 0.5
    levels = np.where((cycles // 2) % 2, 15e-3, -15e-3)
    gains = 10 ** ((6 + 3.5 * applied) / 20)
    out = (gains * levels + 1e-3) * request
    if fault == "halved":
        out[12] /= 2
    elif fault == "inverted":
        out[12] = -out[12]
    elif fault == "back_to_old":
        out[12] = (10 ** ((6 + 3.5 * 2) / 20) * levels[12] + 1e-3)
    lines = {f"v(g{bit})": held(1.2 * (applied >= bit), 1.2e-9) for bit in range(1, 5)}
    if fault == "glitch":
        high = (applied >= 1).astype(float)
        lines["v(g1)"] = lambda t: (held(1.2 * high, 1.2e-9)(t)
                                    * (1 - phase(cycles == 25, 16e-9, 17e-9, vdd=1.0)(t) / 1.2))
    vectors = {
        "v(vdd)": lambda t: np.full_like(t, 1.2),
        "v(phi1)": phase(np.ones(count), 1e-9, 13e-9),
        "v(xdut.phi2)": phase(amplified, 14e-9, 24e-9),
        "v(smp)": phase(amplified, 14e-9, 24e-9),
        "v(trk)": held(1.2 * request, 1.2e-9),
        "v(code2)": held(1.2 * ((code >> 2) & 1), -7e-9),
        "v(code1)": held(1.2 * ((code >> 1) & 1), -7e-9),
        "v(code0)": held(1.2 * (code & 1), -7e-9),
        "v(trk_req)": held(1.2 * request, -7e-9),
        "v(sarp)": output_vector(out / 2),
        "v(sarn)": output_vector(-out / 2),
        **lines,
        **input_vectors(levels),
    }
    return write_samples(folder, vectors, MODE_CYCLES)


def test_mode_change_clean_record(tmp_path):
    figures = sampled.bench_mode_change(mode_record(tmp_path), first=MODE_FIRST)
    assert figures["corrupted"] == 0
    assert figures["changes"] == 3
    assert figures["late_changes"] == 0
    assert figures["samples"] == MODE_CYCLES - MODE_FIRST + 1
    assert figures["worst_error_db"] < 0.01


def test_mode_change_counts_a_late_change(tmp_path):
    figures = sampled.bench_mode_change(mode_record(tmp_path, late=True), first=MODE_FIRST)
    assert figures["corrupted"] == 0
    assert figures["late_changes"] == 1


@pytest.mark.parametrize("fault", ["halved", "inverted", "back_to_old", "glitch", "partial_phase"])
def test_mode_change_counts_a_corrupted_sample(tmp_path, fault):
    figures = sampled.bench_mode_change(mode_record(tmp_path, fault=fault), first=MODE_FIRST)
    assert figures["corrupted"] == 1


def test_mode_change_without_a_line_fails(tmp_path):
    columns = mode_record(tmp_path)
    del columns["v(g3)"]
    with pytest.raises(sampled.MeasureError):
        sampled.bench_mode_change(columns, first=MODE_FIRST)


def test_mode_change_without_a_change_fails(tmp_path):
    columns = mode_record(tmp_path)
    for name in ("v(code2)", "v(code1)", "v(code0)", "v(trk_req)"):
        columns[name] = np.full_like(columns["time"], 1.2)
    with pytest.raises(sampled.MeasureError):
        sampled.bench_mode_change(columns, first=MODE_FIRST)


# clock pause
PAUSE_RECORD = np.arange(40, 80)
PAUSE_LAST = 81


def pause_record(folder, pause=40, after_scale=1.0, gain=8.0, shift=0.0, cycles=200):
    """Amplified cycles to 81, a pause of the given length, then amplified cycles to the end. The
    samples after the restart are off by 5%, 2.5%, 1.25% ... of the tone and by 5, 2.5, 1.25 ... mV
    of common mode, and scaled by after_scale. A shift in cycles moves the tone after the restart,
    as a restart off the clock's grid would."""
    count = cycles + 2
    index = np.arange(count)
    restart = PAUSE_LAST + 1 + pause
    amplified = ((index <= PAUSE_LAST) | (index >= restart)).astype(float)
    after = index >= restart
    levels = sampled.TONE * np.sin(2 * np.pi * (index + shift * after) / sampled.TONE_CYCLES + 0.3)
    out = gain * levels
    common = np.zeros(count)
    decay = 0.5 ** (index - restart)
    out[after] = after_scale * (out[after] + 0.05 * gain * sampled.TONE * decay[after])
    common[after] = 5e-3 * decay[after]
    out *= amplified
    vectors = {
        "v(vdd)": lambda t: np.full_like(t, 1.2),
        "v(vcm)": lambda t: np.full_like(t, 0.6),
        "v(xdut.vbn)": lambda t: np.full_like(t, 0.4),
        "v(xdut.vbp)": lambda t: np.full_like(t, 0.8),
        "v(xdut.vctl)": lambda t: 0.3 + 0.1 * ((t > (PAUSE_LAST + 1) * sampled.PERIOD + 5e-9)
                                               & (t < restart * sampled.PERIOD + 13e-9)),
        "v(smp)": phase(amplified, 14e-9, 24e-9),
        "v(sarp)": output_vector(out / 2 + common),
        "v(sarn)": output_vector(-out / 2 + common),
        **input_vectors(levels),
    }
    return write_samples(folder, vectors, cycles)


def test_clock_pause_restart_time(tmp_path):
    figures = sampled.bench_clock_pause(pause_record(tmp_path), record=PAUSE_RECORD)
    assert figures["restart_cycles"] == 3
    assert figures["restart_us"] == pytest.approx(0.075)
    assert figures["first_error_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["first_cm_error_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["pause_us"] == pytest.approx(1.0)
    assert figures["vctl_drift_mv"] == pytest.approx(100.0, abs=0.1)
    assert abs(figures["settled_gain_error_db"]) < 0.01


def test_clock_pause_compares_the_record_before_the_pause(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    columns = pause_record(str(tmp_path / "a"))
    reference = pause_record(str(tmp_path / "b"), gain=8.0 * 1.02)
    figures = sampled.bench_clock_pause(columns, reference, record=PAUSE_RECORD)
    assert figures["before_difference_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["before_sndr_db"] > 100


@pytest.mark.parametrize("after_scale", [-1.0, 2.0, 1.02])
def test_clock_pause_never_back_fails(tmp_path, after_scale):
    with pytest.raises(sampled.MeasureError):
        sampled.bench_clock_pause(pause_record(tmp_path, after_scale=after_scale),
                                  record=PAUSE_RECORD)


def test_clock_pause_restart_off_the_grid_fails(tmp_path):
    with pytest.raises(sampled.MeasureError):
        sampled.bench_clock_pause(pause_record(tmp_path, shift=0.25), record=PAUSE_RECORD)


def test_clock_pause_without_a_pause_fails(tmp_path):
    with pytest.raises(sampled.MeasureError):
        sampled.bench_clock_pause(pause_record(tmp_path, pause=0), record=PAUSE_RECORD)


def test_clock_pause_without_vctl_fails(tmp_path):
    columns = pause_record(tmp_path)
    del columns["v(xdut.vctl)"]
    with pytest.raises(sampled.MeasureError):
        sampled.bench_clock_pause(columns, record=PAUSE_RECORD)


def test_only_clock_pause_takes_a_reference(tmp_path):
    (tmp_path / "samples.txt").write_text("time v(a)\n0 1\n1e-9 1\n")
    assert sampled.main(["gain", "--dir", str(tmp_path), "--reference", str(tmp_path)]) == 1
