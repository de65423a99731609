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
START_OFFSET = (0.09, 0.11)   # the loop rows start the reservoir midpoint 100 mV from vdd/2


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


def gain_db(out, inp, bin_index):
    """Gain of a coherent tone; an inverted output fails, since godfia is non-inverting."""
    ratio = tone(out, bin_index) / tone(inp, bin_index)
    if ratio.real <= 0:
        raise MeasureError(f"output tone is inverted or shifted (ratio {ratio:.3g})")
    return 20 * np.log10(abs(ratio))


def differential(columns, cycles, offset, plus, minus):
    return sample(columns, plus, cycles, offset) - sample(columns, minus, cycles, offset)


def settle_cycles(error, tolerance):
    """Cycles until the error stays within tolerance, and the overshoot in percent of the start."""
    error = np.asarray(error, dtype=float)
    start = error[0]
    if abs(start) <= tolerance:
        raise MeasureError("the loop starts within tolerance, so nothing is measured")
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside[-1] == len(error) - 1:
        raise MeasureError("the loop has not settled within the record")
    overshoot = max(0.0, float(np.max(-error * np.sign(start)))) / abs(start) * 100
    return int(outside[-1] + 1), overshoot


# bench records: cycles of each part and the tone bins
def bench_function(columns):
    cycles = np.arange(70, 150)
    out = differential(columns, cycles + 1, READ_OUT, "v(sarp)", "v(sarn)")
    common = (sample(columns, "v(sarp)", cycles + 1, READ_OUT)
              + sample(columns, "v(sarn)", cycles + 1, READ_OUT)) / 2
    reset = sample(columns, "v(vcm)", cycles + 1, READ_OUT)
    return {
        "sndr_db": sndr_db(out, 2),
        "ocm_error_mv": float(np.max(np.abs(common - reset))) * 1e3,
    }


def bench_gain(columns):
    figures = {}
    for setting in range(5):
        cycles = np.arange(40 * setting, 40 * setting + 40)
        out = differential(columns, cycles + 1, READ_OUT, "v(sarp)", "v(sarn)")
        inp = differential(columns, cycles, READ_IN, "v(inp)", "v(inn)")
        figures[f"gain{setting}_db"] = gain_db(out, inp, 1)
    steps = np.diff([figures[f"gain{s}_db"] for s in range(5)])
    figures["step_min_db"] = float(np.min(steps))
    figures["step_max_db"] = float(np.max(steps))
    return figures


def supply_rejection(columns, tone_cycles, ripple_cycles, ripple_bin):
    out = differential(columns, tone_cycles + 1, READ_OUT, "v(sarp)", "v(sarn)")
    inp = differential(columns, tone_cycles, READ_IN, "v(inp)", "v(inn)")
    gain = abs(tone(out, 1) / tone(inp, 1))
    ripple_out = differential(columns, ripple_cycles + 1, READ_OUT, "v(sarp)", "v(sarn)")
    ripple = sample(columns, "v(vdd)", ripple_cycles, READ_IN)
    supply_gain = abs(tone(ripple_out, ripple_bin)) / abs(tone(ripple, ripple_bin))
    if supply_gain <= 0:
        raise MeasureError("no ripple reached the output record")
    return {
        "gain_db": 20 * np.log10(gain),
        "supply_gain_db": 20 * np.log10(supply_gain),
        "psrr_diff_db": 20 * np.log10(gain / supply_gain),
    }


def bench_psrr(columns):
    return supply_rejection(columns, np.arange(20, 60), np.arange(64, 144), 2)


def bench_psrr10(columns):
    return supply_rejection(columns, np.arange(20, 60), np.arange(64, 144), 20)


def single_ended_rejection(columns, output, tone_cycles, ripple_cycles):
    inp = differential(columns, tone_cycles, READ_IN, "v(inp)", "v(inn)")
    gain = abs(tone(sample(columns, output, tone_cycles + 1, READ_OUT), 1) / tone(inp, 1))
    ripple_out = sample(columns, output, ripple_cycles + 1, READ_OUT)
    ripple = sample(columns, "v(vdd)", ripple_cycles, READ_IN)
    supply_gain = abs(tone(ripple_out, 2)) / abs(tone(ripple, 2))
    return 20 * np.log10(gain / supply_gain)


def bench_se_psrr(columns):
    tone_cycles, ripple_cycles = np.arange(20, 60), np.arange(64, 144)
    figures = {}
    advantage = []
    for side in "pn":
        amplifier = single_ended_rejection(columns, f"v(sar{side})", tone_cycles, ripple_cycles)
        peer = single_ended_rejection(columns, f"v(peer_sar{side})", tone_cycles, ripple_cycles)
        figures[f"se_{side}_db"] = amplifier
        figures[f"peer_se_{side}_db"] = peer
        advantage.append(amplifier - peer)
    figures["advantage_db"] = min(advantage)
    return figures


def bench_cmloop(columns):
    cycles = np.arange(0, 80)
    midpoint = (sample(columns, "v(xdut.ctop)", cycles, READ_MID)
                + sample(columns, "v(xdut.cbot)", cycles, READ_MID)) / 2
    half_rail = sample(columns, "v(vdd)", cycles, READ_MID) / 2
    final = np.mean(midpoint[-10:])
    start_offset = midpoint[0] - half_rail[0]
    final_offset = final - np.mean(half_rail[-10:])
    print(f"sampled: midpoint starts {start_offset * 1e3:.1f} mV and ends "
          f"{final_offset * 1e3:.1f} mV from vdd/2", file=sys.stderr)
    if not START_OFFSET[0] <= abs(start_offset) <= START_OFFSET[1]:
        raise MeasureError(f"the midpoint starts {start_offset * 1e3:.1f} mV from vdd/2, "
                           "not the 100 mV that the loop rows start from")
    settle, overshoot = settle_cycles(midpoint - final, 5e-3)
    return {
        "start_offset_mv": start_offset * 1e3,
        "final_offset_mv": final_offset * 1e3,
        "settle_cycles": settle,
        "overshoot_pct": overshoot,
    }


BENCHES = {
    "se_psrr": bench_se_psrr,
    "cmloop": bench_cmloop,
    "function": bench_function,
    "gain": bench_gain,
    "psrr": bench_psrr,
    "psrr10": bench_psrr10,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    path = os.path.join(args.dir, "samples.txt")
    print(f"sampled: reading {path} for {args.bench}", file=sys.stderr)
    try:
        figures = BENCHES[args.bench](load(path))
    except MeasureError as err:
        print(f"sampled: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
