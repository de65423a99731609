#!/usr/bin/env python3
"""Sampled-output measurements for the godfia benches."""
import argparse
import os
import sys

import numpy as np

PERIOD = 25e-9
READ_OUT = 4e-9      # into the next reset phase: the SAR holds, before its return to vcm
READ_IN = 12.3e-9    # just before the fall of phi1, where the input is sampled
READ_MID = 24.8e-9   # end of amplification
START_OFFSET = 0.1      # the loop rows start the reservoir midpoint 100 mV from vdd/2
LOOP_RECORD = np.arange(6, 80)   # amplifications after the loop filter is released
LOOP_TOLERANCE = 5e-3

# held input levels, a high level then a low one
HOLD_CYCLES = 5
HOLD_READS = 2
GAIN_STEP = 30e-3         # differential input step from the high level to the low one
PSRR_STEP = 20e-3
HELD_TOLERANCE = 0.1
PSRR_HOLD = 3             # first cycle of the high level in the psrr and psrr10 records
GAIN_HOLD = 13            # first cycle of the high level of setting 0 in the gain record
SETTING_CYCLES = 10       # cycles of each setting in the gain record

# supply ripple, whole periods in a 40-cycle record
RIPPLE_RECORD = np.arange(16, 56)
RIPPLE = 20e-3
RIPPLE_TOLERANCE = 0.1
RIPPLE_SHARE = 0.99

# single-ended record, 1 MHz tone then 1 MHz ripple
# The peer is AC coupled, so both gains are read from a tone at the ripple's frequency.
SE_TONE_RECORD = np.arange(20, 60)
SE_RIPPLE_RECORD = np.arange(63, 103)
TONE = 10e-3
TONE_TOLERANCE = 0.1


# power-up: bias nodes within 1 mV, then 30 amplifications for the loop
READY_TOLERANCE = 1e-3
READY_AMPLIFICATIONS = 30
READY_NODES = ("v(xdut.vbn)", "v(xdut.vbp)", "v(vcm)")
FUNCTION_RECORD = np.arange(310, 350)

# idle-gain run: trk high, then one amplification in 11 cycles, then one in 101
IDLE_HOLD = 13               # first cycle of the high level while trk is high
IDLE_PAIRS = {11: (57, 68), 101: (169, 270)}   # amplified cycles, high level then low

# input common-mode steps: first sample after each step and the settled samples that follow
CM_STEPS = {"up": (20, np.arange(30, 35)), "down": (35, np.arange(45, 50)),
            "up_idle": (56, np.arange(66, 71)), "down_idle": (77, np.arange(87, 92))}
READ_BIAS = 12.0e-9   # the gates are released at the fall of phi1e

# track request: trk read in phi1, the phases in phi2
READ_TRK = 6e-9
READ_PHASE = 18.75e-9
SETTLED_RUN = 3           # amplified cycles in a row before a sample counts as settled

# mode change: the gain code and trk_req change through gain_ctrl at several instants
MODE_FIRST = 36              # first cycle read, once the gain has settled after the operating point
MODE_TOLERANCE_DB = 0.3
MODE_IDLE_LIMIT = 1e-3       # largest output of an idle cycle
MODE_RAIL = 0.1              # a logic level within this share of vdd from its rail
MODE_STIMULUS = ("v(code2)", "v(code1)", "v(code0)", "v(trk_req)")
MODE_LINES = ("v(g1)", "v(g2)", "v(g3)", "v(g4)", "v(trk)")

# clock pause: the function bench's tone, with the clock stopped and restarted on its grid
TONE_CYCLES = 40
PAUSE_TONE_TOLERANCE = 0.01   # share of the tone's output amplitude before the pause
PAUSE_CM_TOLERANCE = 2e-3
PAUSE_INPUT_MATCH = 0.01      # share of the input tone


class MeasureError(Exception):
    pass


def load(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"no samples file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as err:
            raise MeasureError(f"unreadable samples file {path}: {err}") from err
    if len(header) < 2 or data.size == 0 or data.shape[1] != len(header):
        raise MeasureError(f"samples file {path} has no usable columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"samples file {path} holds non-finite values")
    columns = {name.lower(): data[:, i] for i, name in enumerate(header)}
    return columns


def column(columns, name):
    key = name.lower()
    if key not in columns:
        raise MeasureError(f"vector {name} missing from the samples file")
    return columns[key]


def sample(columns, name, cycles, offset):
    """Value of a vector at a fixed instant of each clock cycle."""
    time = column(columns, "time")
    instants = (np.asarray(cycles) * PERIOD) + offset
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise MeasureError(f"samples file ends at {time[-1]:.4g} s, before cycle {cycles[-1]}")
    return np.interp(instants, time, column(columns, name))


def tone(x, bin_index):
    """Complex amplitude of a coherent tone at a DFT bin, as peak value."""
    x = np.asarray(x, dtype=float)
    n = len(x)
    if n < 4 or not 0 < bin_index < n / 2:
        raise MeasureError(f"tone bin {bin_index} does not fit {n} samples")
    k = np.arange(n)
    return 2.0 / n * np.sum(x * np.exp(-2j * np.pi * bin_index * k / n))


def sndr_db(x, bin_index):
    """Tone power over everything else but DC, coherent record."""
    x = np.asarray(x, dtype=float)
    spectrum = np.fft.rfft(x - np.mean(x))
    power = np.abs(spectrum) ** 2
    signal = power[bin_index]
    rest = np.sum(power[1:]) - signal
    if signal <= 0:
        raise MeasureError("no tone in the record")
    if rest <= 0:
        return 200.0
    return 10 * np.log10(signal / rest)


def differential(columns, cycles, offset, plus, minus):
    return sample(columns, plus, cycles, offset) - sample(columns, minus, cycles, offset)


def settle_cycles(error, tolerance, start):
    """Cycles until the error stays within tolerance, and the overshoot in percent of the start
    error. A loop that never settles gets the length of the record."""
    error = np.asarray(error, dtype=float)
    if abs(error[0]) <= tolerance:
        raise MeasureError("the loop starts within tolerance, so nothing is measured")
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside[-1] == len(error) - 1:
        print(f"sampled: the loop has not settled within {len(error)} cycles", file=sys.stderr)
        return len(error), 0.0
    overshoot = max(0.0, float(np.max(-error * np.sign(error[0])))) / start * 100
    return int(outside[-1] + 1), overshoot


# bench records
def requested_cycles(columns):
    """Cycles whose registered trk is high, and the phase errors: cycles whose phi2 or smp
    disagrees with the request."""
    time = column(columns, "time")
    cycles = np.arange(int((time[-1] - READ_PHASE) // PERIOD) + 1)
    supply = sample(columns, "v(vdd)", cycles, READ_TRK)
    requested = sample(columns, "v(trk)", cycles, READ_TRK) > supply / 2
    errors = 0
    for name in ("v(smp)", "v(xdut.phi2)"):
        errors += int(np.sum((sample(columns, name, cycles, READ_PHASE) > supply / 2) != requested))
    return cycles[requested], errors


def idle_gain_errors(amplified, out):
    """Gain error in dB of each first sample after an idle run, against the median of the samples
    that follow an unbroken run of amplified cycles."""
    amplified = np.asarray(amplified)
    run = np.ones(len(amplified), dtype=int)
    for i in range(1, len(amplified)):
        if amplified[i] == amplified[i - 1] + 1:
            run[i] = run[i - 1] + 1
    settled = out[run > SETTLED_RUN]
    first = np.nonzero(np.diff(amplified) > 1)[0] + 1
    if len(settled) == 0 or len(first) == 0:
        raise MeasureError("the record holds no settled sample or no idle run")
    reference = np.median(settled)
    if reference <= 0 or np.any(out[first] <= 0):
        raise MeasureError("a sample of the held level has the wrong sign")
    return 20 * np.log10(out[first] / reference), amplified[first] - amplified[first - 1] - 1


def bench_track(columns):
    amplified, errors = requested_cycles(columns)
    out = differential(columns, amplified + 1, READ_OUT, "v(sarp)", "v(sarn)")
    error_db, idle = idle_gain_errors(amplified, out)
    for cycles, error in zip(idle, error_db):
        print(f"sampled: first sample after {cycles} idle cycles off by {error:+.3f} dB", file=sys.stderr)
    return {
        "phase_errors": errors,
        "idle_gain_error_db": float(np.max(np.abs(error_db))),
    }


def bench_track_idle(columns):
    """Gain of a pair of amplifications that each follow an idle run, against the gain with trk
    high, in dB."""
    reference = held_gain(columns, IDLE_HOLD, GAIN_STEP)
    figures = {"gain_db": 20 * np.log10(reference)}
    for period, cycles in IDLE_PAIRS.items():
        cycles = np.asarray(cycles)
        step_in = -np.diff(differential(columns, cycles, READ_IN, "v(inp)", "v(inn)"))[0]
        if not abs(step_in - GAIN_STEP) <= HELD_TOLERANCE * GAIN_STEP:
            raise MeasureError(f"input step of {step_in * 1e3:.3g} mV across cycles {cycles}")
        step_out = -np.diff(held_output(columns, cycles))[0]
        if step_out <= 0:
            raise MeasureError(f"no output step across cycles {cycles}")
        figures[f"error_{period}_db"] = 20 * np.log10(step_out / step_in / reference)
    return figures


def bench_cm_step(columns):
    """Error of the first sample after each input common-mode step against the settled samples
    that follow it, in percent, and how far vbn and vbp are from their settled values when the
    gates are released for that sample, in mV."""
    figures = {}
    for name, (first, settled) in CM_STEPS.items():
        cycles = np.concatenate(([first], settled))
        out = held_output(columns, cycles)
        reference = np.median(out[1:])
        if reference <= 0:
            raise MeasureError(f"no output from the held level after the {name} step")
        figures[f"{name}_error_pct"] = abs(out[0] - reference) / reference * 100
        for node in ("vbn", "vbp"):
            bias = sample(columns, f"v(xdut.{node})", cycles, READ_BIAS)
            figures[f"{name}_{node}_mv"] = abs(bias[0] - np.median(bias[1:])) * 1e3
    return figures


def ready_time(columns):
    """Time from the end of the supply ramp until every bias node stays within tolerance of its
    final value, plus the amplifications that the loop needs. Each node is read once a cycle, at
    the end of amplification, and its final value is the median of the last ten cycles."""
    time = column(columns, "time")
    supply = column(columns, "v(vdd)")
    ramp_end = time[np.argmax(supply >= 0.999 * supply[-1])]
    cycles = np.arange(int((time[-1] - READ_MID) // PERIOD) + 1)
    if len(cycles) < 20:
        raise MeasureError("the record is too short to find the ready time")
    settled = ramp_end
    for name in READY_NODES:
        values = sample(columns, name, cycles, READ_MID)
        final = np.median(values[-10:])
        outside = np.nonzero(np.abs(values - final) > READY_TOLERANCE)[0]
        if len(outside) and outside[-1] >= len(cycles) - 10:
            raise MeasureError(f"{name} has not settled by the end of the record")
        if len(outside):
            settled = max(settled, cycles[outside[-1] + 1] * PERIOD + READ_MID)
    return settled + READY_AMPLIFICATIONS * PERIOD - ramp_end, ramp_end


def bench_function(columns, cycles=FUNCTION_RECORD):
    ready, ramp_end = ready_time(columns)
    if ramp_end + ready > cycles[0] * PERIOD:
        raise MeasureError(f"the amplifier is ready only {ready * 1e6:.3g} us after the ramp, "
                           f"after the record starts at cycle {cycles[0]}")
    out = differential(columns, cycles + 1, READ_OUT, "v(sarp)", "v(sarn)")
    common_error = output_common_error(columns, cycles)
    return {
        "sndr_db": sndr_db(out, 1),
        "ocm_error_mv": float(np.max(np.abs(common_error))) * 1e3,
        "ready_us": ready * 1e6,
    }


def level_cycles(first):
    """Cycles read at the end of the high level that starts at cycle first and of the low level
    that follows it."""
    high = np.arange(first + HOLD_CYCLES - HOLD_READS, first + HOLD_CYCLES)
    return high, high + HOLD_CYCLES


def output_common_error(columns, cycles):
    """Common mode of the samples taken in the given cycles against vcm, read in the hold window
    of the next cycle."""
    cycles = np.asarray(cycles) + 1
    common = (sample(columns, "v(sarp)", cycles, READ_OUT) + sample(columns, "v(sarn)", cycles, READ_OUT)) / 2
    return common - sample(columns, "v(vcm)", cycles, READ_OUT)


def held_output(columns, cycles):
    """Differential output of the samples taken in the given cycles, read in the hold window of
    the next cycle."""
    return differential(columns, np.asarray(cycles) + 1, READ_OUT, "v(sarp)", "v(sarn)")


def held_step(columns, first, expected):
    """Differential output step and input step from the high held level to the low one, each the
    mean of the last samples of its level. The input is read where it is sampled and must step
    by the expected amount."""
    high, low = level_cycles(first)

    def inp(cycles):
        return differential(columns, cycles, READ_IN, "v(inp)", "v(inn)")

    step_in = np.mean(inp(high)) - np.mean(inp(low))
    if not abs(step_in - expected) <= HELD_TOLERANCE * expected:
        raise MeasureError(f"held input step of {step_in * 1e3:.3g} mV from cycle {first}, "
                           f"not {expected * 1e3:.3g} mV")
    out_high, out_low = held_output(columns, high), held_output(columns, low)
    step_out = np.mean(out_high) - np.mean(out_low)
    for cycles, values in ((high, out_high), (low, out_low)):
        if np.ptp(values) > 0.01 * abs(step_out):
            print(f"sampled: the output moves {np.ptp(values) * 1e3:.3g} mV between the samples "
                  f"of cycles {cycles[0]} to {cycles[-1]}", file=sys.stderr)
    return step_out, step_in


def held_gain(columns, first, expected):
    """Differential gain from held input levels; an inverted output fails, since godfia is
    non-inverting."""
    step_out, step_in = held_step(columns, first, expected)
    ratio = step_out / step_in
    if ratio <= 0:
        raise MeasureError(f"output step is inverted (gain {ratio:.3g})")
    return ratio


def step_memory(columns, first):
    """Error of the first sample of the low level against the settled low level, in percent of
    the settled output step. Whatever the amplifier and its load keep of the previous sample
    shows here, since the sample before it is the last of the high level."""
    high, low = level_cycles(first)
    settled = np.mean(held_output(columns, low))
    step_out = np.mean(held_output(columns, high)) - settled
    if step_out == 0:
        raise MeasureError(f"no output step from cycle {first}")
    first_low = held_output(columns, [first + HOLD_CYCLES])[0]
    return abs(first_low - settled) / abs(step_out) * 100


def ripple_on_rail(columns, bin_index, record=RIPPLE_RECORD):
    """Ripple tone on the rail over the record, as a peak amplitude. The record must hold the
    ripple, and hold it as whole periods with no start transient: nearly all of its power other
    than DC must sit in the tone's bin."""
    rail = sample(columns, "v(vdd)", record, READ_IN)
    amplitude = abs(tone(rail, bin_index))
    if not abs(amplitude - RIPPLE) <= RIPPLE_TOLERANCE * RIPPLE:
        raise MeasureError(f"ripple of {amplitude * 1e3:.3g} mV on the rail in bin {bin_index}, "
                           f"not {RIPPLE * 1e3:.3g} mV")
    share = len(rail) * amplitude ** 2 / 2 / np.sum((rail - np.mean(rail)) ** 2)
    if share < RIPPLE_SHARE:
        raise MeasureError(f"the rail record is not a coherent tone in bin {bin_index} "
                           f"({share * 100:.1f}% of its power)")
    return amplitude


def ripple_gain(columns, bin_index, plus, minus=None, record=RIPPLE_RECORD):
    """Gain from the rail ripple to an output (plus, or plus less minus) over the record."""
    if minus is None:
        out = sample(columns, plus, record + 1, READ_OUT)
    else:
        out = differential(columns, record + 1, READ_OUT, plus, minus)
    supply_gain = abs(tone(out, bin_index)) / ripple_on_rail(columns, bin_index, record)
    if supply_gain <= 0:
        raise MeasureError("no ripple reached the output record")
    return supply_gain


def bench_gain(columns):
    figures = {}
    memory = []
    for setting in range(5):
        first = GAIN_HOLD + SETTING_CYCLES * setting
        gain = held_gain(columns, first, GAIN_STEP)
        figures[f"gain{setting}_db"] = 20 * np.log10(gain)
        memory.append(step_memory(columns, first))
    steps = np.diff([figures[f"gain{s}_db"] for s in range(5)])
    figures["step_min_db"] = float(np.min(steps))
    figures["step_max_db"] = float(np.max(steps))
    print("sampled: memory by setting " + ", ".join(f"{m:.3g}%" for m in memory), file=sys.stderr)
    figures["memory_pct"] = float(np.max(memory))
    return figures


def supply_rejection(columns, ripple_bin):
    gain = held_gain(columns, PSRR_HOLD, PSRR_STEP)
    supply_gain = ripple_gain(columns, ripple_bin, "v(sarp)", "v(sarn)")
    # whole ripple periods average out, so the record's mean is the output offset
    offset = np.mean(differential(columns, RIPPLE_RECORD + 1, READ_OUT, "v(sarp)", "v(sarn)")) / gain
    return {
        "gain_db": 20 * np.log10(gain),
        "supply_gain_db": 20 * np.log10(supply_gain),
        "psrr_diff_db": 20 * np.log10(gain / supply_gain),
        "offset_mv": offset * 1e3,
    }


def bench_psrr(columns):
    return supply_rejection(columns, 1)


def bench_psrr10(columns):
    return supply_rejection(columns, 10)


def single_ended_rejection(columns, output, sign=None):
    """Single-ended gain of one output for the 1 MHz tone over its gain from the 1 MHz ripple, in
    dB. With a sign, the output must follow the tone in phase (1) or inverted (-1)."""
    inp = tone(differential(columns, SE_TONE_RECORD, READ_IN, "v(inp)", "v(inn)"), 1)
    if not abs(abs(inp) - TONE) <= TONE_TOLERANCE * TONE:
        raise MeasureError(f"input tone of {abs(inp) * 1e3:.3g} mV, not {TONE * 1e3:.3g} mV")
    ratio = tone(sample(columns, output, SE_TONE_RECORD + 1, READ_OUT), 1) / inp
    if sign is not None and ratio.real * sign <= 0:
        raise MeasureError(f"{output} does not follow the tone with its expected sign "
                           f"(ratio {ratio:.3g})")
    supply_gain = ripple_gain(columns, 1, output, record=SE_RIPPLE_RECORD)
    return 20 * np.log10(abs(ratio) / supply_gain)


def bench_se_psrr(columns):
    """Single-ended rejection of each output of the amplifier and of the peer; the advantage is
    the amplifier's rejection less the peer's at each output, at the output where it is smaller."""
    figures = {}
    advantage = []
    # the amplifier is non-inverting; the phase of the peer's gain is set by its coupling
    for side, sign in (("p", 1), ("n", -1)):
        amplifier = single_ended_rejection(columns, f"v(sar{side})", sign)
        peer = single_ended_rejection(columns, f"v(peer_sar{side})")
        figures[f"se_{side}_db"] = amplifier
        figures[f"peer_se_{side}_db"] = peer
        advantage.append(amplifier - peer)
    figures["advantage_db"] = min(advantage)
    return figures


def bench_cmloop(columns):
    """Settling from the last amplification at least 100 mV off vdd/2 to within 5 mV of the final
    midpoint, and the output common-mode error left at the end. A start further off is allowed,
    because the loop must pass 100 mV on its way. A start short of 100 mV gives no settling
    figures, so their rows fail."""
    cycles = LOOP_RECORD
    midpoint = (sample(columns, "v(xdut.ctop)", cycles, READ_MID)
                + sample(columns, "v(xdut.cbot)", cycles, READ_MID)) / 2
    offset = midpoint - sample(columns, "v(vdd)", cycles, READ_MID) / 2
    final = np.mean(midpoint[-10:])
    residual = np.mean(output_common_error(columns, cycles[-10:]))
    print(f"sampled: midpoint starts {offset[0] * 1e3:.1f} mV and ends "
          f"{np.mean(offset[-10:]) * 1e3:.1f} mV from vdd/2", file=sys.stderr)
    figures = {
        "start_offset_mv": offset[0] * 1e3,
        "final_offset_mv": np.mean(offset[-10:]) * 1e3,
        "residual_mv": abs(residual) * 1e3,
    }
    beyond = np.nonzero(np.abs(offset) >= START_OFFSET)[0]
    if not len(beyond) or beyond[0] != 0:
        print(f"sampled: the midpoint starts {offset[0] * 1e3:.1f} mV from vdd/2, less than the "
              "100 mV that the loop rows start from, so no settling figures", file=sys.stderr)
        return figures
    first = beyond[-1]
    if first >= len(cycles) - 10:
        print(f"sampled: the midpoint is still 100 mV off at cycle {cycles[first]}", file=sys.stderr)
        settle, overshoot = len(cycles), 0.0
    else:
        settle, overshoot = settle_cycles(midpoint[first:] - final, LOOP_TOLERANCE, START_OFFSET)
    figures.update(settle_cycles=settle, overshoot_pct=overshoot)
    return figures


# gate common-mode step at the fall of phi1
# The gates float from the fall of phi1e, so every charge that reaches them before phi2 rises
# stays for the whole amplification. Edges are found per cycle, because phi2 can rise before
# the instant at which phi1 falls at another corner.
GATE_RECORDS = {"gain": "gates.txt"}
GATE_CYCLES = np.arange(60, 63)      # maximum gain, seven cycles after the code change
GATE_LEAD = 0.3e-9                   # before the fall of phi1e, ahead of the precharge edge
PHASE_START = 0.1                    # phi2 has started to rise at a tenth of vdd


def crossing(columns, name, cycle, level, rising):
    """First time in the cycle at which a vector crosses level in the given direction."""
    time = column(columns, "time")
    window = (time >= cycle * PERIOD) & (time < (cycle + 1) * PERIOD)
    if not np.any(window) or time[-1] < (cycle + 1) * PERIOD:
        raise MeasureError(f"the record does not hold cycle {cycle}")
    t = time[window]
    y = column(columns, name)[window] - level
    if rising:
        found = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    else:
        found = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    if len(found) == 0:
        raise MeasureError(f"{name} does not {'rise' if rising else 'fall'} through "
                           f"{level:.3g} V in cycle {cycle}")
    i = found[0]
    return t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def gate_steps(columns, cycles):
    """Common-mode step of the nmos pair and of the pmos pair in each cycle, from just before
    phi1e falls to the start of the rise of phi2."""
    steps = {"nmos": [], "pmos": []}
    for cycle in cycles:
        supply = float(np.interp(cycle * PERIOD, column(columns, "time"), column(columns, "v(vdd)")))
        released = crossing(columns, "v(xdut.phi1e)", cycle, supply / 2, False)
        started = crossing(columns, "v(xdut.phi2)", cycle, PHASE_START * supply, True)
        if started <= released:
            raise MeasureError(f"phi2 rises before phi1e falls in cycle {cycle}")
        for pair, gates in (("nmos", ("gna", "gnb")), ("pmos", ("gpa", "gpb"))):
            level = [np.interp([released - GATE_LEAD, started], column(columns, "time"),
                               column(columns, f"v(xdut.{gate})")) for gate in gates]
            common = (level[0] + level[1]) / 2
            steps[pair].append(common[1] - common[0])
    return {pair: np.asarray(values) for pair, values in steps.items()}


def bench_gate_step(columns):
    steps = gate_steps(columns, GATE_CYCLES)
    for pair, values in steps.items():
        print(f"sampled: {pair} gates step " + ", ".join(f"{v * 1e3:+.2f}" for v in values)
              + f" mV in cycles {GATE_CYCLES[0]} to {GATE_CYCLES[-1]}", file=sys.stderr)
    worst = max(float(np.max(np.abs(values))) for values in steps.values())
    return {"gate_step_mv": worst * 1e3}


# mode change
def crossings(columns, name, level):
    """Every instant at which a vector crosses level, rising and falling, interpolated."""
    time = column(columns, "time")
    y = column(columns, name) - level
    found = np.nonzero(((y[:-1] < 0) & (y[1:] >= 0)) | ((y[:-1] > 0) & (y[1:] <= 0)))[0]
    instants = time[found] - y[found] * (time[found + 1] - time[found]) / (y[found + 1] - y[found])
    return instants, y[found] < 0


def requested_state(columns, instant, supply):
    """Gain setting (the code saturated at 4) and track request that the stimulus asks for."""
    bits = [float(np.interp(instant, column(columns, "time"), column(columns, name))) > supply / 2
            for name in MODE_STIMULUS]
    return min(4 * bits[0] + 2 * bits[1] + bits[2], 4), int(bits[3])


def mode_changes(columns, supply):
    """Instants at which the requested setting or track request changes, with the state before
    and after. Edges of several bits within 1 ns count as one change."""
    instants = np.sort(np.concatenate([crossings(columns, name, supply / 2)[0]
                                       for name in MODE_STIMULUS]))
    changes = []
    for instant in instants:
        if changes and instant - changes[-1][0] < 1e-9:
            continue
        changes.append((instant, requested_state(columns, instant - 0.5e-9, supply),
                        requested_state(columns, instant + 0.5e-9, supply)))
    if not changes:
        raise MeasureError("the record holds no change of the code or the track request")
    return changes


def mode_cycles(columns, supply, first):
    """Each cycle from first on: the rise of phi1, whether it amplified, the setting and trk that
    the lines applied, and whether the cycle is clean. A cycle is not clean when phi2 or smp is
    neither fully on nor fully off, when a line is not at a logic level in phi2, when the gain
    lines are not a thermometer code, when the phases disagree with trk, or when a line crosses
    while phi1 is low."""
    time = column(columns, "time")
    edges, rising = crossings(columns, "v(phi1)", supply / 2)
    rises, falls = edges[rising], edges[~rising]
    line_edges = np.concatenate([crossings(columns, name, supply / 2)[0] for name in MODE_LINES])
    cycles = []
    for start, end in zip(rises[:-1], rises[1:]):
        cycle = int(start // PERIOD)
        if cycle < first:
            continue
        fall = falls[(falls > start) & (falls < end)]
        if len(fall) != 1:
            raise MeasureError(f"phi1 does not fall once in cycle {cycle}")
        window = (time > fall[0]) & (time < end)
        peaks = [np.max(column(columns, name)[window]) / supply
                 for name in ("v(xdut.phi2)", "v(smp)")]
        amplified = all(peak > 1 - MODE_RAIL for peak in peaks)
        clean = amplified or all(peak < MODE_RAIL for peak in peaks)
        levels = np.array([np.interp(cycle * PERIOD + READ_PHASE, time, column(columns, name))
                           for name in MODE_LINES]) / supply
        clean &= bool(np.all((levels < MODE_RAIL) | (levels > 1 - MODE_RAIL)))
        high = levels > 0.5
        clean &= bool(np.all(high[:3] >= high[1:4])) and high[4] == amplified
        clean &= not np.any((line_edges > fall[0]) & (line_edges < end))
        cycles.append({"cycle": cycle, "rise": start, "amplified": amplified, "clean": clean,
                       "setting": int(np.sum(high[:4]))})
    if not cycles:
        raise MeasureError(f"the record holds no whole cycle from cycle {first}")
    return cycles


def bench_mode_change(columns, first=MODE_FIRST):
    """Sorts every sample from cycle first on into the old or the new setting of the change
    before it, or counts it as corrupted. An amplified sample belongs to a setting when its gain
    is within tolerance of that setting's settled gain at the same input sign and the lines
    applied that setting. An idle sample belongs to a setting with trk low when its output is
    within the idle limit. A sample back at the old setting after the new one is corrupted."""
    supply = float(np.median(column(columns, "v(vdd)")))
    changes = mode_changes(columns, supply)
    cycles = mode_cycles(columns, supply, first)
    numbers = np.array([c["cycle"] for c in cycles])
    inputs = differential(columns, numbers, READ_IN, "v(inp)", "v(inn)")
    gains = held_output(columns, numbers) / inputs

    # find the settled gain of each setting and input sign
    reference = {}
    for i in range(2, len(cycles)):
        run = cycles[i - 2:i + 1]
        if (all(c["clean"] and c["amplified"] for c in run)
                and len({c["setting"] for c in run}) == 1 and numbers[i] - numbers[i - 2] == 2):
            reference.setdefault((cycles[i]["setting"], inputs[i] > 0), []).append(gains[i])
    reference = {key: float(np.median(values)) for key, values in reference.items()}

    def gain_error(state, i):
        key = (state[0], inputs[i] > 0)
        if key not in reference:
            raise MeasureError(f"no settled sample of setting {key[0]} at that input sign "
                               f"for cycle {numbers[i]}")
        if gains[i] <= 0 or reference[key] <= 0:
            return np.inf
        return 20 * np.log10(gains[i] / reference[key])

    corrupted = 0
    worst = (0.0, -1)
    late = 0
    start = requested_state(columns, cycles[0]["rise"] - 1e-9, supply)
    before = (0.0, start, start)
    rises = np.array([c["rise"] for c in cycles])
    for index, (instant, old, new) in enumerate([before] + changes):
        later = changes[index][0] if index < len(changes) else np.inf
        members = [i for i, c in enumerate(cycles)
                   if instant <= c["rise"] + PERIOD / 2 and c["rise"] + PERIOD / 2 < later]
        labels = []
        for i in members:
            label = None
            if cycles[i]["clean"] and cycles[i]["amplified"]:
                for name, state in (("new", new), ("old", old)):
                    if state[1] and state[0] == cycles[i]["setting"]:
                        error = gain_error(state, i)
                        if abs(error) <= MODE_TOLERANCE_DB:
                            label = name
                            worst = max(worst, (abs(error), numbers[i]))
                            break
            elif cycles[i]["clean"] and abs(gains[i] * inputs[i]) <= MODE_IDLE_LIMIT:
                label = "new" if not new[1] else "old" if not old[1] else None
            if label == "old" and "new" in labels:
                label = None
            labels.append(label)
        bad = [numbers[i] for i, label in zip(members, labels) if label is None]
        corrupted += len(bad)
        if index == 0:
            continue
        nearest = rises[np.argmin(np.abs(rises - instant))]
        following = rises[rises > instant]
        taken = [numbers[i] for i, label in zip(members, labels) if label == "new"]
        if len(following) and taken and old != new:
            lag = int(taken[0] - following[0] // PERIOD)
            late += lag > 0
            taken_text = "taken at the next rise" if lag == 0 else f"taken {lag} rises late"
        else:
            taken_text = "no sample of the new state"
        print(f"sampled: change at {instant * 1e9:.3f} ns, {(instant - nearest) * 1e9:+.3f} ns "
              f"from the rise of phi1, setting {old[0]} to {new[0]}, trk {old[1]} to {new[1]}: "
              f"{taken_text}, {len(bad)} corrupted"
              + (f" (cycles {', '.join(str(b) for b in bad)})" if bad else ""), file=sys.stderr)
    for (setting, positive), value in sorted(reference.items()):
        print(f"sampled: setting {setting} settles at {20 * np.log10(value):.3f} dB "
              f"with {'+' if positive else '-'} input", file=sys.stderr)
    if worst[1] >= 0:
        print(f"sampled: largest gain error {worst[0]:.3f} dB in cycle {worst[1]}", file=sys.stderr)
    return {
        "corrupted": corrupted,
        "samples": len(cycles),
        "changes": len(changes),
        "late_changes": late,
        "worst_error_db": worst[0],
    }


# clock pause
def truncated(columns, end):
    keep = column(columns, "time") <= end
    return {name: values[keep] for name, values in columns.items()}


def pause_cycles(columns):
    """The last amplified cycle before the only pause in the record, and the amplified cycles
    after it, from the rises of smp."""
    supply = float(column(columns, "v(vdd)")[-1])
    edges, rising = crossings(columns, "v(smp)", supply / 2)
    cycles = (edges[rising] // PERIOD).astype(int)
    gaps = np.nonzero(np.diff(cycles) > 1)[0]
    if len(gaps) != 1:
        raise MeasureError(f"the record holds {len(gaps)} pauses of the clock, not one")
    time = column(columns, "time")
    after = cycles[gaps[0] + 1:]
    after = after[(after + 1) * PERIOD + READ_OUT <= time[-1]]
    if len(after) == 0 or np.any(np.diff(after) != 1):
        raise MeasureError("the clock does not run on after the restart")
    return int(cycles[gaps[0]]), after


def bench_clock_pause(columns, reference=None, record=FUNCTION_RECORD):
    """Samples after a clock pause against the samples before it with the same input. The tone
    has a whole number of periods in 40 cycles, so a sample matches the one before the pause
    whose cycle is a multiple of 40 cycles away. The restart takes as many cycles as there are
    samples after it up to the last one outside tolerance, either in the differential output (a
    share of the tone's amplitude) or in the output common mode. With a reference (the function
    bench's own record), the samples before the pause are compared with it."""
    last, after = pause_cycles(columns)
    if last < record[-1]:
        raise MeasureError(f"the clock stops in cycle {last}, inside the record")
    before = truncated(columns, (last + 1) * PERIOD + READ_OUT)
    figures = {f"before_{name}": value for name, value in bench_function(before, record).items()}
    matched = record[0] + (after - record[0]) % TONE_CYCLES

    # check that each matched sample saw the same input
    inputs = differential(columns, after, READ_IN, "v(inp)", "v(inn)")
    if np.max(np.abs(inputs - differential(columns, matched, READ_IN, "v(inp)", "v(inn)"))) > \
            PAUSE_INPUT_MATCH * TONE:
        raise MeasureError("the input after the restart does not repeat the input before the "
                           "pause, so the clock has not restarted on its own grid")

    # compare the outputs
    out = held_output(columns, after)
    out_before = held_output(columns, matched)
    amplitude = abs(tone(held_output(columns, record), 1))
    error = np.abs(out - out_before) / amplitude
    common = output_common_error(columns, after) - output_common_error(columns, matched)
    outside = np.nonzero((error > PAUSE_TONE_TOLERANCE) | (np.abs(common) > PAUSE_CM_TOLERANCE))[0]
    back = int(outside[-1] + 1) if len(outside) else 0
    if len(after) - back < TONE_CYCLES:
        raise MeasureError(f"the samples are not back within tolerance for a whole tone period "
                           f"by the end of the record, {len(after)} cycles after the restart")
    settled = held_output(columns, after[-TONE_CYCLES:])
    for index in range(min(back + 3, len(after))):
        print(f"sampled: sample {index} after the restart off by {error[index] * 100:.3f}% of the "
              f"tone and {common[index] * 1e3:+.3f} mV in common mode", file=sys.stderr)

    # read the loop filter across the pause
    time = column(columns, "time")
    vctl = column(columns, "v(xdut.vctl)")
    held = np.interp([(last + 1) * PERIOD, after[0] * PERIOD + READ_IN], time, vctl)
    print(f"sampled: vctl {held[0]:.4f} V at the stop and {held[1]:.4f} V at the restart",
          file=sys.stderr)

    figures.update({
        "pause_us": (after[0] - last - 1) * PERIOD * 1e6,
        "vctl_drift_mv": (held[1] - held[0]) * 1e3,
        "first_error_pct": error[0] * 100,
        "first_cm_error_mv": common[0] * 1e3,
        "restart_cycles": back,
        "restart_us": back * PERIOD * 1e6,
        "settled_gain_error_db": 20 * np.log10(abs(tone(settled, 1)) / amplitude),
    })
    if reference is not None:
        figures.update({f"reference_{name}": value
                        for name, value in bench_function(reference, record).items()})
        out_reference = held_output(reference, record)
        figures["before_difference_pct"] = \
            float(np.max(np.abs(held_output(columns, record) - out_reference))) / amplitude * 100
        figures["before_cm_difference_mv"] = float(np.max(np.abs(
            output_common_error(columns, record) - output_common_error(reference, record)))) * 1e3
    return figures


BENCHES = {
    "se_psrr": bench_se_psrr,
    "cmloop": bench_cmloop,
    "function": bench_function,
    "gain": bench_gain,
    "psrr": bench_psrr,
    "psrr10": bench_psrr10,
    "track": bench_track,
    "track_idle": bench_track_idle,
    "cm_step": bench_cm_step,
    "mode_change": bench_mode_change,
    "clock_pause": bench_clock_pause,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--reference", help="run folder of the function bench, for clock_pause")
    args = parser.parse_args(argv)
    path = os.path.join(args.dir, "samples.txt")
    print(f"sampled: reading {path} for {args.bench}", file=sys.stderr)
    try:
        if args.reference and args.bench != "clock_pause":
            raise MeasureError(f"{args.bench} takes no reference record")
        if args.reference:
            reference = os.path.join(args.reference, "samples.txt")
            print(f"sampled: reading {reference} as the reference", file=sys.stderr)
            figures = BENCHES[args.bench](load(path), load(reference))
        else:
            figures = BENCHES[args.bench](load(path))
        if args.bench in GATE_RECORDS:
            gates = os.path.join(args.dir, GATE_RECORDS[args.bench])
            print(f"sampled: reading {gates} for the gate step", file=sys.stderr)
            figures.update(bench_gate_step(load(gates)))
    except MeasureError as err:
        print(f"sampled: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
