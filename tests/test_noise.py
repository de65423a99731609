"""Tests of the noise estimate."""
import math
import os
import stat
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise  # noqa: E402

KT = noise.BOLTZMANN * (27 + noise.KELVIN)


def write(path, text):
    path.write_text(text)
    return str(path)


def fake_ngspice(folder, monkeypatch, body):
    """Put an ngspice on the path that runs the given shell body instead."""
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


# integration onto the output
def test_white_current_over_a_fixed_time():
    density, duration, capacitance = 1e-22, 10e-9, 500e-15
    times = np.linspace(0, duration, 7)
    variance = noise.integrated_variance(times, np.full(7, density), capacitance)
    assert variance == pytest.approx(density * duration / (2 * capacitance ** 2), rel=1e-12)


def test_integration_follows_the_density_in_time():
    times = np.linspace(0, 10e-9, 101)
    variance = noise.integrated_variance(times, 1e-22 * (1 - times / 10e-9), 1e-12)
    assert variance == pytest.approx(1e-22 * 10e-9 / 4 / 1e-24, rel=1e-9)


def test_integration_needs_rising_instants():
    with pytest.raises(noise.NoiseError):
        noise.integrated_variance([0, 2e-9, 1e-9], [1e-22] * 3, 1e-12)


def test_window_weight_integrates_to_one():
    duration = 11.7e-9
    frequency = np.linspace(0, 1e11, 2_000_001)
    area = np.trapezoid(noise.window_weight(frequency, duration), frequency)
    tail = 1 / (np.pi ** 2 * duration * frequency[-1])
    assert area + tail == pytest.approx(1.0, rel=1e-4)


def test_white_spectrum_passes_the_window_unchanged():
    frequency = np.geomspace(noise.F_START, noise.F_STOP, 101)
    density = noise.effective_density(frequency, np.full(101, 3e-23), 11.7e-9)
    # only the part below the first point, 2 T f_start, is left out
    assert density == pytest.approx(3e-23 * (1 - 2 * 11.7e-9 * noise.F_START), rel=1e-3)


def test_flicker_adds_its_low_frequency_part():
    duration, corner = 11.7e-9, 1e6
    frequency = np.geomspace(noise.F_START, noise.F_STOP, 101)
    white = noise.effective_density(frequency, np.full(101, 1e-23), duration)
    pink = noise.effective_density(frequency, 1e-23 * (1 + corner / frequency), duration)
    # well below 1/T the weight is 2T, so the excess is about 2 T corner ln(1 / (pi T f_start))
    expected = 2 * duration * corner * math.log(1 / (np.pi * duration * noise.F_START))
    assert (pink - white) / 1e-23 == pytest.approx(expected, rel=0.1)


# sampled charge
def test_kt_over_c():
    assert noise.thermal_variance(1e-12, 27) == pytest.approx(4.1440e-9, rel=1e-4)
    assert math.sqrt(noise.thermal_variance(500e-15, 27)) * 1e6 == pytest.approx(91.04, abs=0.01)


def test_kt_over_c_refuses_a_negative_capacitance():
    with pytest.raises(noise.NoiseError):
        noise.thermal_variance(-1e-15, 27)


def symmetric_gates(capacitance=1.2e-12, coupling=1.0e-12, drive=10.0):
    gates = []
    for side, sign in (("a", 1), ("b", -1)):
        for _ in ("p", "n"):
            gates.append({"side": side, "sign": sign, "capacitance": capacitance,
                          "coupling": coupling, "common": coupling, "drive": drive,
                          "to_plate": {"xp": coupling if side == "a" else 0.0,
                                       "xn": coupling if side == "b" else 0.0}})
    return gates


def test_gate_charge_referred_to_the_input():
    gates = symmetric_gates()
    alpha = 1.0 / 1.2
    assert noise.gate_variance(gates, 27) == pytest.approx(KT / 1.2e-12 / alpha ** 2, rel=1e-12)


def test_gate_charge_does_not_depend_on_the_drive():
    assert noise.gate_variance(symmetric_gates(drive=3.0), 27) == pytest.approx(
        noise.gate_variance(symmetric_gates(drive=30.0), 27), rel=1e-12)


def test_signal_gain_of_the_model():
    # each of four gates moves half the input times its coupling and drives its side
    assert noise.signal_gain(symmetric_gates()) == pytest.approx(4 * 10.0 / 1.2 / 2, rel=1e-12)


def test_plates_cancel_between_matched_sides():
    assert noise.plate_variance(symmetric_gates(), [0.2e-12, 0.2e-12], 27) == pytest.approx(0.0, abs=1e-30)


def test_plates_reach_the_output_through_a_side_mismatch():
    gates = symmetric_gates()
    for gate in gates[:2]:
        gate["drive"] = 11.0
    variance = noise.plate_variance(gates, [0.2e-12, 0.2e-12], 27)
    output = 2 * 1.0 * (11.0 - 10.0) / 1.2
    gain = (2 * 11.0 + 2 * 10.0) / 1.2 / 2
    assert variance == pytest.approx(KT / 0.4e-12 * (output / gain) ** 2, rel=1e-12)


def test_floating_plate_takes_away_the_series_share():
    gates = [{"capacitance": 1.2e-12, "to_plate": {"xp": 1.0e-12, "xn": 0.0}}] * 2
    assert noise.floating_plate(2.1e-12, gates, "xp") == pytest.approx(2.1e-12 - 2 / 1.2e-12 * 1e-24)


# ngspice output
def test_missing_output_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(str(tmp_path / "absent.txt"))


def test_garbled_output_fails(tmp_path):
    path = write(tmp_path / "noise.txt", " frequency onoise_spectrum\n 1e5 2e-12\n 1e6 garbled\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


def test_output_with_only_a_header_fails(tmp_path):
    path = write(tmp_path / "noise.txt", " frequency onoise_spectrum\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


def test_non_finite_output_fails(tmp_path):
    path = write(tmp_path / "noise.txt", " frequency onoise_spectrum\n 1e5 nan\n 1e6 2e-12\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


def test_silent_spectrum_fails(tmp_path):
    path = write(tmp_path / "noise.txt", " frequency onoise_spectrum\n 1e5 0\n 1e6 0\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


def test_spectrum_is_squared(tmp_path):
    path = write(tmp_path / "noise.txt", " frequency onoise_spectrum\n 1e5 2e-12\n 1e6 3e-12\n")
    frequency, density = noise.read_spectrum(path)
    assert density == pytest.approx([4e-24, 9e-24])


def test_complex_columns_are_paired(tmp_path):
    path = write(tmp_path / "ac.txt", " frequency i(va) i(va) i(vb) i(vb)\n 1e7 1e-3 -2e-5 0 3e-5\n")
    table = noise.read_table(path)
    assert table["i(va)"][0] == pytest.approx(1e-3 - 2e-5j)
    assert noise.admittance(table, "vb", path, -1.0).imag == pytest.approx(3e-5)


def test_missing_vector_fails(tmp_path):
    path = write(tmp_path / "ac.txt", " frequency i(va) i(va)\n 1e7 1e-3 -2e-5\n")
    with pytest.raises(noise.NoiseError):
        noise.admittance(noise.read_table(path), "vb", path)


def test_ngspice_error_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", monkeypatch, "echo 'Error: no such vector onoise_spectrum'")
    with pytest.raises(noise.NoiseError):
        noise.run_ngspice(str(tmp_path), "deck.sp", "* deck\n.end\n")


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", monkeypatch, "exit 1")
    with pytest.raises(noise.NoiseError):
        noise.run_ngspice(str(tmp_path), "deck.sp", "* deck\n.end\n")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(noise.NoiseError):
        noise.run_ngspice(str(tmp_path), "deck.sp", "* deck\n.end\n")


def test_bench_without_ngspice_output_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", monkeypatch, "exit 0")
    monkeypatch.setenv("SIGNOFF_HEADER", write(tmp_path / "header.spice", "* header\n"))
    monkeypatch.setenv("SIGNOFF_NETLIST", write(tmp_path / "cells.spice", "* cells\n"))
    assert noise.main(["--dir", str(tmp_path)]) == 1


def test_bench_without_its_environment_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert noise.main(["--dir", str(tmp_path)]) == 1
