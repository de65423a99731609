#!/usr/bin/env python3
"""Datasheet figures

    python3 scripts/datasheet_figures.py build/signoff/godfia/spec

Prints the figures that the datasheet derives from one sign-off run's folders: the untrimmed
offset over the mismatch samples, the model's noise terms and SNDR with noise, and the model's
distortion at the function bench's tone.
"""
import glob
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import godfia  # noqa: E402
import model as model_bench  # noqa: E402
import sampled  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FUNCTION_TONE = 10e-3      # differential amplitude of the function bench's tone
ROOM = 300.15


def printed(path, name):
    with open(path) as handle:
        found = re.findall(rf"^{re.escape(name)} = (\S+)$", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"datasheet_figures: {name} is not printed once in {path}")
    return float(found[0])


def swing(path):
    with open(path) as handle:
        found = re.findall(r"^model: reservoir swing (.*) mV$", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"datasheet_figures: no reservoir swing in {path}")
    return np.array([float(value) for value in found[0].split(",")]) * 1e-3


# untrimmed offset over the mismatch samples
def offsets(spec):
    for corner in CORNERS:
        runs = sorted(glob.glob(os.path.join(spec, "psrr", f"{corner}_sample_*")))
        if not runs:
            raise SystemExit(f"datasheet_figures: no psrr samples at {corner}")
        values = np.array([printed(os.path.join(run, "post.log"), "offset_mv") for run in runs])
        print(f"offset {corner}: {len(values)} samples, mean {np.mean(values):.3f} mV, "
              f"sigma {np.std(values, ddof=1):.3f} mV, largest {np.max(np.abs(values)):.3f} mV")


# model noise against the noise bench, and SNDR with noise
def noise_and_sndr(spec):
    noise_log = os.path.join(spec, "noise", "tt", "command.log")
    model_log = os.path.join(spec, "model", "tt", "command.log")
    bench = {name: printed(noise_log, name) for name in
             ("vn_gate_uvrms", "vn_integration_uvrms", "vn_output_reset_uvrms", "vn_sar_uvrms",
              "vn_in_uvrms", "gain_db", "load_ff", "sar_ff", "gate_ff")}
    gain = 10 ** (printed(model_log, "gain4_db") / 20)
    side_charge = godfia.reservoir(4) * swing(model_log)[-1] / 2
    coupling = godfia.cmim(godfia.INPUT_PLATE) / (bench["gate_ff"] * 1e-15)
    terms = godfia.noise_terms(ROOM, bench["gate_ff"] * 1e-15, coupling, bench["load_ff"] * 1e-15,
                               bench["sar_ff"] * 1e-15, side_charge, gain)
    for name, variance in terms.items():
        print(f"model noise {name}: {np.sqrt(variance) * 1e6:.1f} uVrms")
    total = godfia.noise_uvrms(terms)
    print(f"model noise total: {total:.1f} uVrms (bench {bench['vn_in_uvrms']:.1f}); "
          f"side charge {side_charge * 1e15:.0f} fC, coupling {coupling:.3f}")
    columns = sampled.load(os.path.join(spec, "model", "tt", "samples.txt"))
    coefficients = godfia.fit_transfer(*model_bench.transfer_points(columns))
    distortion = godfia.thd_dbc(coefficients, FUNCTION_TONE)
    print(f"model THD at {FUNCTION_TONE * 1e3:.0f} mV: {distortion:.1f} dBc")
    for label, noise in (("model noise", total * 1e-6), ("bench noise", bench["vn_in_uvrms"] * 1e-6)):
        print(f"SNDR with {label}, {FUNCTION_TONE * 1e3:.0f} mV tone at tt: "
              f"{godfia.sndr_db(FUNCTION_TONE, distortion, noise):.1f} dB")


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: datasheet_figures.py SPEC_FOLDER")
    spec = sys.argv[1]
    offsets(spec)
    noise_and_sndr(spec)


if __name__ == "__main__":
    main()
