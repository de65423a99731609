#!/usr/bin/env python3
"""godfia model bench"""
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import godfia  # noqa: E402
import sampled  # noqa: E402

DECK = os.path.join(ROOT, "benches", "model.sp")

# record of benches/model.sp
SETTING_FIRSTS = 13 + 6 * np.arange(godfia.SETTINGS)
LEVEL_CYCLES = 3
TRANSFER_FIRST = 43
TRANSFER_LEVELS = np.array([0, 10, 20, 30, -10, -20, -30]) * 1e-3
GAIN_LEVEL = 15e-3
THD_AMPLITUDE = 30e-3
LEVEL_TOLERANCE = 0.1


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise sampled.MeasureError(f"{name} is not set; run this bench through signoff")
    return value


def write_deck(folder, header, netlist):
    """The deck with the corner's header and the cells' netlist after its title line."""
    with open(DECK) as handle:
        lines = handle.read().replace("$ROOT", ROOT).splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    path = os.path.join(folder, "model_run.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path


def write_spiceinit(folder):
    kit = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    with open(kit) as handle:
        text = handle.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(text + "\nset num_threads=1\n")


def simulate(folder, deck):
    print(f"model: running ngspice on {deck}", flush=True)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(folder, "model_run.log"), "w") as log:
        run = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, env=env,
                             stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise sampled.MeasureError(f"ngspice stopped with code {run.returncode}; see model_run.log")
    return sampled.load(os.path.join(folder, "samples.txt"))


def held_input(columns, cycles):
    return sampled.differential(columns, np.asarray(cycles), sampled.READ_IN, "v(inp)", "v(inn)")


def setting_gains(columns):
    """Gain of each setting, in dB, from its +15 mV and -15 mV levels."""
    gains = []
    for first in SETTING_FIRSTS:
        high = np.arange(first + 1, first + LEVEL_CYCLES)
        low = high + LEVEL_CYCLES
        step_in = np.mean(held_input(columns, high)) - np.mean(held_input(columns, low))
        if not abs(step_in - 2 * GAIN_LEVEL) <= LEVEL_TOLERANCE * 2 * GAIN_LEVEL:
            raise sampled.MeasureError(f"input step of {step_in * 1e3:.3g} mV from cycle {first}")
        step_out = np.mean(sampled.held_output(columns, high)) - np.mean(sampled.held_output(columns, low))
        if step_out <= 0:
            raise sampled.MeasureError(f"inverted or no output step from cycle {first}")
        gains.append(20 * np.log10(step_out / step_in))
    return np.array(gains)


def transfer_points(columns):
    """Input and output of the transfer levels at maximum gain, with the maximum setting's own
    gain levels added."""
    cycles = TRANSFER_FIRST + 1 + 2 * np.arange(len(TRANSFER_LEVELS))
    inputs = held_input(columns, cycles)
    if not np.all(np.abs(inputs - TRANSFER_LEVELS) <= 1e-3):
        raise sampled.MeasureError(f"transfer levels read as {np.round(inputs * 1e3, 2)} mV")
    first = SETTING_FIRSTS[-1]
    gain_cycles = np.concatenate([np.arange(first + 1, first + LEVEL_CYCLES),
                                  np.arange(first + LEVEL_CYCLES + 1, first + 2 * LEVEL_CYCLES)])
    inputs = np.concatenate([inputs, held_input(columns, gain_cycles)])
    outputs = sampled.held_output(columns, np.concatenate([cycles, gain_cycles]))
    return inputs, outputs


def reservoir_swing(columns):
    """Drop of the reservoir voltage over the amplification of the last sample of each setting."""
    swing = []
    for first in SETTING_FIRSTS:
        cycle = [first + 2 * LEVEL_CYCLES - 1]
        start = sampled.sample(columns, "v(xdut.ctop)", cycle, sampled.READ_IN) \
            - sampled.sample(columns, "v(xdut.cbot)", cycle, sampled.READ_IN)
        end = sampled.sample(columns, "v(xdut.ctop)", cycle, sampled.READ_MID) \
            - sampled.sample(columns, "v(xdut.cbot)", cycle, sampled.READ_MID)
        swing.append(float(start[0] - end[0]))
    return np.array(swing)


def figures(columns):
    gains_db = setting_gains(columns)
    error_db, model_db, (scale, time_capacitance) = godfia.gain_error_db(gains_db)
    inputs, outputs = transfer_points(columns)
    coefficients = godfia.fit_transfer(inputs, outputs)
    swing = reservoir_swing(columns)
    print("model: reservoirs " + ", ".join(f"{c * 1e15:.1f}" for c in godfia.reservoirs()) + " fF, "
          f"scale {scale:.4g} /F, time capacitance {time_capacitance * 1e15:.1f} fF", file=sys.stderr)
    print("model: reservoir swing " + ", ".join(f"{s * 1e3:.1f}" for s in swing) + " mV", file=sys.stderr)
    result = {f"gain{setting}_db": value for setting, value in enumerate(gains_db)}
    result.update({f"model_gain{setting}_db": value for setting, value in enumerate(model_db)})
    result["gain_error_db"] = error_db
    result["thd_dbc"] = godfia.thd_dbc(coefficients, THD_AMPLITUDE)
    result["transfer_gain_db"] = 20 * np.log10(coefficients[1])
    return result


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}, runs in {folder}", flush=True)
    write_spiceinit(folder)
    columns = simulate(folder, write_deck(folder, header, netlist))
    for name, value in figures(columns).items():
        if not np.isfinite(value):
            raise sampled.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sampled.MeasureError, godfia.ModelError, OSError) as err:
        print(f"model: {err}", file=sys.stderr)
        sys.exit(1)
