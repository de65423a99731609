#!/usr/bin/env python3
"""Input-referred noise estimate of godfia at maximum gain."""
import argparse
import concurrent.futures
import io
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import sampled  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
PERIOD = sampled.PERIOD

# transient record: +10 mV in cycles 26 to 30, -10 mV in cycles 31 to 35, then zero input
LEVEL_FIRST = 26
LEVEL_STEP = 20e-3
NOISE_CYCLE = 37
TRAN_STOP = 0.952e-6

# phase-2 instants as fractions of phi2, closer together where the current falls fast
FRACTIONS = (0.0, 0.03, 0.07, 0.12, 0.2, 0.3, 0.45, 0.65, 0.85, 1.0)

# noise band and probe frequency
F_START = 1e5
F_STOP = 1e10
POINTS_PER_DECADE = 20
PROBE_FREQUENCY = 10e6
DENSE_POINTS = 200001

PARALLEL = 2
RPPD_RANGE = (0.8, 1.25)
REFERENCE_RANGE = (0.99, 1.01)
PLAIN_RESISTOR = 10e3

INVERTER_NODES = ("gpa", "gna", "gpb", "gnb", "srct", "srcb", "ctop", "cbot", "xp", "xn")
GATES = {"gpa": ("a", "p"), "gna": ("a", "n"), "gpb": ("b", "p"), "gnb": ("b", "n")}
SIDES = {"a": "outp", "b": "outn"}
OWN_PLATE = {"a": "xp", "b": "xn"}
OTHER_PLATE = {"a": "xn", "b": "xp"}

RECORD = ["v(sarp)", "v(sarn)", "v(inp)", "v(inn)", "v(vdd)", "v(vcm)", "v(outp)", "v(outn)",
          "v(smp)", "v(phi1)", "v(xdut.phi1e)", "v(xdut.phi2)", "v(xdut.vbn)", "v(xdut.vbp)"]
RECORD += [f"v(xdut.{node})" for node in INVERTER_NODES]

# sizes as in benches/sar_load.spice, circuits/cm_detector.spice and circuits/boot_switch.spice
SAR_CAP_SIDE = "18.257u"
DETECTOR_CAP_SIDE = "4.082u"

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                        r"Timestep too small|no such vector|not available or has zero length|"
                        r"no such command|Unable to open|Undefined parameter|singular matrix",
                        re.M)


class NoiseError(Exception):
    pass


def report(message):
    print(f"noise: {message}", file=sys.stderr, flush=True)


# decks
def deck_head(title, header, netlist):
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}"]) + "\n"


def transient_deck(header, netlist):
    edges = [(LEVEL_FIRST - 1 + 5 * step) * PERIOD + 18e-9 for step in range(3)]
    levels = ["0 0"]
    for edge, before, after in zip(edges, ("0", "10m", "-10m"), ("10m", "-10m", "0")):
        levels += [f"{edge * 1e9:.1f}n {before}", f"{edge * 1e9 + 0.1:.1f}n {after}"]
    text = deck_head("godfia noise: zero-input cycles at maximum gain after held levels", header, netlist)
    text += f"""\
.include {ROOT}/circuits/godfia.spice
.include {ROOT}/benches/sar_load.spice

.param vin_amp=0 vin_f=1meg vin_stop=1 vin_cm={{vdd/2}}
.param rip_amp=0 rip_f=1meg rip_start=1 vdd_start={{vdd}} t_ramp=1n
.include {ROOT}/benches/harness.spice

* held input for the gain, changed 18 ns into the cycle before each level
vheld vin_held 0 pwl({' '.join(levels)})

* maximum gain, amplify every cycle
vg g_s 0 {{vdd}}
rg1 g_s g1 1k
rg2 g_s g2 1k
rg3 g_s g3 1k
rg4 g_s g4 1k
rtrk g_s trk 1k

xdut vdd 0 clk inp inn g1 g2 g3 g4 trk outp outn smp smpb phi1 vcm godfia

* phase generator in its phase 1 state
.nodeset v(phi1)={{vdd}} v(xdut.phi1e)={{vdd}} v(xdut.phi2b)={{vdd}} v(smpb)={{vdd}}
+ v(xdut.phi1b)=0 v(xdut.phi1eb)=0 v(xdut.phi2)=0 v(smp)=0

.option method=gear reltol=1e-4
.control
save {" ".join(RECORD)}
tran 1n {TRAN_STOP:.6g}
set wr_singlescale
set wr_vecnames
wrdata samples.txt {" ".join(RECORD)}
.endc
.end
"""
    return text


def held_deck(title, header, netlist, bias, prefix):
    """Extracted core with every port held, for the drain noise into each output, the
    transconductance and capacitance of each gate, and the output capacitance."""
    text = deck_head(title, header, netlist)
    text += "* Analysis aid only: ideal sources hold the core at one instant of the transient.\n"
    text += ".options sparse\n"
    text += f"vdd vdd 0 dc {bias['vdd']:.6f}\n"
    for node in INVERTER_NODES:
        text += f"v{node} {node} 0 dc {bias[node]:.6f} ac 0\n"
    for node in SIDES.values():
        text += f"v{node} {node} 0 dc {bias[node]:.6f} ac 0\n"
    text += """\
xcore vdd 0 xp xn outp outn gpa gna gpb gnb srct srcb ctop cbot vdd vdd vdd vdd fia_core
hsensep sensep 0 voutp 1
hsensen sensen 0 voutn 1
.control
set wr_singlescale
set wr_vecnames
"""
    currents = "i(voutp) i(voutn) i(vgpa) i(vgna) i(vgpb) i(vgnb) i(vxp) i(vxn)"
    for node in (*GATES, "xp"):
        text += f"alter @v{node}[acmag]=1\n"
        text += f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}\n"
        text += f"wrdata {prefix}_{node}.txt {currents}\n"
        text += f"alter @v{node}[acmag]=0\n"
    text += f"""\
alter @voutp[acmag]=1
alter @voutn[acmag]=1
alter @voutn[acphase]=180
ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}
wrdata {prefix}_out.txt {currents}
noise v(sensep) voutp dec {POINTS_PER_DECADE} {F_START:g} {F_STOP:g}
setplot previous
wrdata {prefix}_noise_outp.txt onoise_spectrum
noise v(sensen) voutn dec {POINTS_PER_DECADE} {F_START:g} {F_STOP:g}
setplot previous
wrdata {prefix}_noise_outn.txt onoise_spectrum
.endc
.end
"""
    return text


def load_deck(header, netlist, output, supply):
    """Output load outside the core: the SAR hold capacitor, the detector's sense capacitor, the
    SAR track switch (on) and the SAR return and output reset switches (off)."""
    text = deck_head("godfia noise: output load outside the core", header, netlist)
    text += "* Analysis aid only: each bootstrapped switch is its main device, gate held by an ideal source.\n"
    text += ".options sparse\n"
    probes = {"sar": f"xcsar nsar 0 cap_cmim w={SAR_CAP_SIDE} l={SAR_CAP_SIDE}",
              "detector": f"xcdet ndetector 0 cap_cmim w={DETECTOR_CAP_SIDE} l={DETECTOR_CAP_SIDE}",
              "track": ("xmtrack ntrack gtrack ntrack 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u\n"
                        f"vboot gtrack ntrack dc {supply:.6f}"),
              "sar_return": ("xmreturn nsar_return 0 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u\n"
                             "xmreturn5 nsar_return 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"),
              "reset": ("xmreset nreset 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
                        "xmreset5 nreset 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u")}
    for name, devices in probes.items():
        text += f"vprobe_{name} n{name} 0 dc {output:.6f} ac 1\n{devices}\n"
    currents = " ".join(f"i(vprobe_{name})" for name in probes)
    text += f"""\
.control
set wr_singlescale
set wr_vecnames
ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}
wrdata load.txt {currents}
.endc
.end
"""
    return text, list(probes)


def resistor_deck(header, netlist, supply):
    """One rppd resistor of the vcm divider with its share of the divider's voltage, and a plain
    resistor as a reference for the noise analysis itself."""
    text = deck_head("godfia noise: rppd noise against 4kTR", header, netlist)
    text += f"""\
.options sparse
vbias a 0 dc {supply / 4:.6f} ac 1
xr a b 0 rppd w=1u l=115u m=1 b=0
vsense b 0 0
hsense s 0 vsense 1
rplain c 0 {PLAIN_RESISTOR:g}
vplain c 0 dc 0 ac 1
hplain t 0 vplain 1
.control
set wr_singlescale
set wr_vecnames
op
let r_rppd = v(a)/i(vsense)
wrdata rppd_op.txt r_rppd
noise v(s) vbias dec 10 {F_START:g} 1e8
setplot previous
wrdata rppd_noise.txt onoise_spectrum
noise v(t) vplain dec 10 {F_START:g} 1e8
setplot previous
wrdata plain_noise.txt onoise_spectrum
.endc
.end
"""
    return text


# ngspice
def run_ngspice(folder, deck_name, text):
    """Write a deck, run it, and fail on any sign of a failed simulation."""
    deck = os.path.join(folder, deck_name)
    log = deck[:-3] + ".log"
    with open(deck, "w") as handle:
        handle.write(text)
    start = time.time()
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as err:
            raise NoiseError(f"cannot run ngspice: {err}") from err
    with open(log, errors="replace") as handle:
        output = handle.read()
    found = ERROR_LINE.search(output)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise NoiseError(f"ngspice failed on {deck_name} ({reason}); see {log}")
    report(f"{deck_name} done in {time.time() - start:.1f} s")
    return output


def run_all(folder, decks):
    """Run the decks, at most two ngspice processes at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = [pool.submit(run_ngspice, folder, name, text) for name, text in decks]
        return [job.result() for job in jobs]


def read_table(path):
    """A wrdata file as {vector: values}; a complex vector fills two columns of one name."""
    if not os.path.exists(path):
        raise NoiseError(f"ngspice wrote no {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = handle.read()
    if not rows.strip():
        raise NoiseError(f"ngspice output {path} holds no rows")
    try:
        data = np.loadtxt(io.StringIO(rows), ndmin=2)
    except ValueError as err:
        raise NoiseError(f"unreadable ngspice output {path}: {err}") from err
    if len(header) < 2 or data.shape[1] != len(header):
        raise NoiseError(f"ngspice output {path} has no usable columns")
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"ngspice output {path} holds non-finite values")
    table, column = {}, 0
    while column < len(header):
        name = header[column].lower()
        if column + 1 < len(header) and header[column + 1].lower() == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def vector(table, name, path=""):
    if name not in table:
        raise NoiseError(f"vector {name} missing from {path or 'ngspice output'}")
    return table[name]


def read_spectrum(path):
    """Frequencies and one-sided current density (A^2/Hz) of a noise run whose output is a 1 ohm
    transresistance."""
    table = read_table(path)
    frequency = np.real(vector(table, "frequency", path))
    density = np.real(vector(table, "onoise_spectrum", path)) ** 2
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path} holds no frequency sweep")
    if not np.all(density > 0):
        raise NoiseError(f"{path} holds a spectrum with no noise")
    return frequency, density


def admittance(table, name, path, drive=1.0):
    """Current into the circuit from a source over its own drive voltage."""
    return -complex(vector(table, f"i({name})", path)[0]) / drive


# integration onto the output
def window_weight(frequency, duration):
    """Weight of an integration over the duration: (2/T) (sin(pi f T) / (pi f))^2. It integrates
    to one over all frequencies, so a white density passes unchanged."""
    x = np.pi * np.asarray(frequency) * duration
    return 2 * duration * np.sinc(x / np.pi) ** 2


def effective_density(frequency, density, duration):
    """White density that gives the same integrated variance as the spectrum through the
    integration window. The spectrum is interpolated in log-log onto a dense grid, since the
    window ripples every 1/T, and held flat past its last point."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    dense = np.geomspace(frequency[0], frequency[-1], DENSE_POINTS)
    values = np.exp(np.interp(np.log(dense), np.log(frequency), np.log(density)))
    inside = np.trapezoid(values * window_weight(dense, duration), dense)
    tail = density[-1] / (np.pi ** 2 * duration * frequency[-1])
    return inside + tail


def integrated_variance(times, densities, capacitance):
    """Output variance of a drain-noise current of one-sided density S(t), integrated onto the
    capacitance over the record: the integral of S(t)/2 over time, over C^2."""
    times = np.asarray(times, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if len(times) < 2 or np.any(np.diff(times) <= 0):
        raise NoiseError("the instants must rise")
    return np.trapezoid(densities / 2, times) / capacitance ** 2


# sampled charge
def thermal_variance(capacitance, temperature):
    """kT/C in V^2."""
    if not capacitance > 0:
        raise NoiseError(f"capacitance of {capacitance:g} F")
    return BOLTZMANN * (temperature + KELVIN) / capacitance


def gate_variance(gates, temperature):
    """Input-referred variance of the charge that each gate keeps from the fall of phi1e. Each
    gate keeps kT times its own capacitance as charge, which reaches the side's output in proportion
    to its drive (the integral of gm over phi2, over the load), and the input reaches it through its
    coupling (the difference of its capacitance to its own plate and to the other plate)."""
    kt = BOLTZMANN * (temperature + KELVIN)
    output = sum(gate["drive"] ** 2 * kt / gate["capacitance"] for gate in gates)
    gain = signal_gain(gates)
    return output / gain ** 2


def signal_gain(gates):
    """Differential output per differential input of the small-signal model: each side's gates
    move by half the input times their coupling."""
    gain = sum(gate["drive"] * gate["coupling"] / gate["capacitance"] / 2 for gate in gates)
    if not gain > 0:
        raise NoiseError(f"the small-signal model gives a gain of {gain:g}")
    return gain


def plate_variance(gates, plate_capacitances, temperature):
    """Input-referred variance of the plate charge left at the fall of phi1. Once xsh shorts the
    plates, that charge moves both plates alike, so it reaches the differential output only
    through the difference between the sides."""
    kt = BOLTZMANN * (temperature + KELVIN)
    common = kt / sum(plate_capacitances)
    output = sum(gate["sign"] * gate["drive"] * gate["common"] / gate["capacitance"] for gate in gates)
    return common * output ** 2 / signal_gain(gates) ** 2


def floating_plate(plate_total, gates, plate):
    """Capacitance of a plate with the gates floating: each gate's own capacitance takes away
    what its coupling to the plate shares with it."""
    return plate_total - sum(gate["to_plate"][plate] ** 2 / gate["capacitance"] for gate in gates)


# transient
def noise_window(columns):
    """Release of the gates, fall of phi1, and the window from the rise of phi2 to the fall of
    smp, when the SAR takes its sample, in the noise cycle."""
    supply = float(np.interp(NOISE_CYCLE * PERIOD, sampled.column(columns, "time"),
                             sampled.column(columns, "v(vdd)")))
    try:
        release = sampled.crossing(columns, "v(xdut.phi1e)", NOISE_CYCLE, supply / 2, False)
        sample = sampled.crossing(columns, "v(phi1)", NOISE_CYCLE, supply / 2, False)
        start = sampled.crossing(columns, "v(xdut.phi2)", NOISE_CYCLE, supply / 2, True)
    except sampled.MeasureError as err:
        raise NoiseError(str(err)) from err
    stop = falling_after(columns, "v(smp)", start, supply / 2)
    if not release < sample < start < stop:
        raise NoiseError(f"phases out of order in cycle {NOISE_CYCLE}")
    return supply, release, sample, start, stop


def falling_after(columns, name, start, level):
    time_axis = sampled.column(columns, "time")
    values = sampled.column(columns, name) - level
    found = np.nonzero((time_axis[:-1] > start) & (values[:-1] > 0) & (values[1:] <= 0))[0]
    if len(found) == 0:
        raise NoiseError(f"{name} does not fall after {start * 1e9:.2f} ns")
    i = found[0]
    return time_axis[i] - values[i] * (time_axis[i + 1] - time_axis[i]) / (values[i + 1] - values[i])


def bias_at(columns, instant):
    time_axis = sampled.column(columns, "time")
    bias = {node: float(np.interp(instant, time_axis, sampled.column(columns, f"v(xdut.{node})")))
            for node in INVERTER_NODES}
    for node in ("vdd", "outp", "outn", "vcm"):
        bias[node] = float(np.interp(instant, time_axis, sampled.column(columns, f"v({node})")))
    return bias


# held decks
def read_held(folder, prefix):
    """Gate capacitances and couplings, transconductances, output capacitances and drain-noise
    spectra of one held deck."""
    omega = 2 * np.pi * PROBE_FREQUENCY
    point = {"gates": {}}
    for gate, (side, _) in GATES.items():
        path = os.path.join(folder, f"{prefix}_{gate}.txt")
        table = read_table(path)
        point["gates"][gate] = {
            "capacitance": admittance(table, f"v{gate}", path).imag / omega,
            "to_plate": {plate: complex(vector(table, f"i(v{plate})", path)[0]).imag / omega
                         for plate in ("xp", "xn")},
            "gm": abs(complex(vector(table, f"i(v{SIDES[side]})", path)[0]).real),
        }
    path = os.path.join(folder, f"{prefix}_xp.txt")
    point["plate"] = admittance(read_table(path), "vxp", path).imag / omega
    path = os.path.join(folder, f"{prefix}_out.txt")
    table = read_table(path)
    point["output"] = {"a": admittance(table, "voutp", path, 1.0).imag / omega,
                       "b": admittance(table, "voutn", path, -1.0).imag / omega}
    point["spectrum"] = {side: read_spectrum(os.path.join(folder, f"{prefix}_noise_{node}.txt"))
                         for side, node in SIDES.items()}
    for name, value in [(g, v["capacitance"]) for g, v in point["gates"].items()] + \
            [("plate", point["plate"])] + list(point["output"].items()):
        if not value > 0:
            raise NoiseError(f"{prefix}: capacitance of {name} is {value:g} F")
    return point


def read_load(folder, names):
    omega = 2 * np.pi * PROBE_FREQUENCY
    path = os.path.join(folder, "load.txt")
    table = read_table(path)
    load = {name: admittance(table, f"vprobe_{name}", path).imag / omega for name in names}
    for name, value in load.items():
        if not value > 0:
            raise NoiseError(f"output load part {name} is {value:g} F")
    return load


def read_resistor(folder, temperature):
    """Noise of the rppd resistor and of the plain one over 4kT/R, above the flicker corner."""
    kt4 = 4 * BOLTZMANN * (temperature + KELVIN)
    resistance = float(np.real(vector(read_table(os.path.join(folder, "rppd_op.txt")), "r_rppd")[0]))
    if not resistance > 0:
        raise NoiseError(f"rppd reads {resistance:g} ohm")
    ratios = []
    for name, value in (("rppd_noise.txt", resistance), ("plain_noise.txt", PLAIN_RESISTOR)):
        frequency, density = read_spectrum(os.path.join(folder, name))
        ratios.append(float(np.median(density[frequency >= 1e7])) / (kt4 / value))
    return resistance, ratios[0], ratios[1]


# the estimate
def estimate(folder, header, netlist, temperature):
    report(f"transient to {TRAN_STOP * 1e6:g} us and the rppd check, in {folder}")
    run_all(folder, [("tran.sp", transient_deck(header, netlist)),
                     ("rppd.sp", resistor_deck(header, netlist, float(os.environ.get("SIGNOFF_VDD", "1.2"))))])

    resistance, rppd_ratio, plain_ratio = read_resistor(folder, temperature)
    report(f"rppd of {resistance / 1e3:.2f} kohm gives {rppd_ratio:.4f} of 4kT/R, a plain resistor {plain_ratio:.4f}")
    if not REFERENCE_RANGE[0] <= plain_ratio <= REFERENCE_RANGE[1]:
        raise NoiseError(f"a plain resistor gives {plain_ratio:.4g} of 4kT/R, so the noise analysis is wrong")
    if not RPPD_RANGE[0] <= rppd_ratio <= RPPD_RANGE[1]:
        raise NoiseError(f"the rppd resistor gives {rppd_ratio:.4g} of 4kT/R")

    figures = held_estimate(folder, header, netlist, temperature)
    figures["rppd_noise_ratio"] = rppd_ratio
    return figures


def held_estimate(folder, header, netlist, temperature):
    """Every term from the transient record and the held decks."""
    try:
        columns = sampled.load(os.path.join(folder, "samples.txt"))
        gain = sampled.held_gain(columns, LEVEL_FIRST, LEVEL_STEP)
    except sampled.MeasureError as err:
        raise NoiseError(str(err)) from err
    supply, release, sample, start, stop = noise_window(columns)
    duration = stop - start
    cycle_start = NOISE_CYCLE * PERIOD
    report(f"gain {gain:.3f} V/V ({20 * math.log10(gain):.2f} dB); in cycle {NOISE_CYCLE} phi1e falls at "
           f"{(release - cycle_start) * 1e9:.2f} ns, phi2 rises at {(start - cycle_start) * 1e9:.2f} ns "
           f"and smp falls at {(stop - cycle_start) * 1e9:.2f} ns")

    # held decks: the release of the gates, the instants of phi2 and the load outside the core
    instants = start + np.asarray(FRACTIONS) * duration
    decks = [("release.sp", held_deck("godfia noise: core held at the release of the gates", header,
                                      netlist, bias_at(columns, release), "release"))]
    for index, instant in enumerate(instants):
        title = f"godfia noise: core held {(instant - cycle_start) * 1e9:.3f} ns into cycle {NOISE_CYCLE}"
        decks.append((f"held{index}.sp", held_deck(title, header, netlist, bias_at(columns, instant), f"held{index}")))
    output_level = bias_at(columns, start)["vcm"]
    load_text, load_names = load_deck(header, netlist, output_level, supply)
    decks.append(("load.sp", load_text))
    report(f"{len(decks)} small-signal decks")
    run_all(folder, decks)
    released = read_held(folder, "release")
    points = [read_held(folder, f"held{index}") for index in range(len(instants))]
    load = read_load(folder, load_names)

    # output load per side
    core = {side: float(np.trapezoid([p["output"][side] for p in points], instants)) / duration
            for side in SIDES}
    totals = {side: core[side] + sum(load.values()) for side in SIDES}
    sar = load["sar"] + load["sar_return"]
    report("output load per side: core " + " and ".join(f"{core[s] * 1e15:.1f}" for s in SIDES)
           + " fF, " + ", ".join(f"{n} {v * 1e15:.1f}" for n, v in load.items()) + " fF")

    # drain noise integrated onto the load
    variance = 0.0
    for side, node in SIDES.items():
        densities = [effective_density(*p["spectrum"][side], duration) for p in points]
        variance += integrated_variance(instants, densities, totals[side])
        white = [float(np.median(p["spectrum"][side][1][-20:])) for p in points]
        report(f"{node}: drain-noise density through the window from {min(densities):.3g} to "
               f"{max(densities):.3g} A^2/Hz, {np.mean(densities) / np.mean(white):.2f} times its white level")
    integration = math.sqrt(variance)

    # charge on each gate from the release
    gates = []
    for gate, (side, _) in GATES.items():
        held = released["gates"][gate]
        charge = float(np.trapezoid([p["gates"][gate]["gm"] for p in points], instants))
        gates.append({
            "side": side,
            "sign": 1 if side == "a" else -1,
            "capacitance": held["capacitance"],
            "coupling": held["to_plate"][OWN_PLATE[side]] - held["to_plate"][OTHER_PLATE[side]],
            "common": held["to_plate"]["xp"] + held["to_plate"]["xn"],
            "to_plate": held["to_plate"],
            "drive": charge / totals[side],
        })
        report(f"{gate}: {held['capacitance'] * 1e15:.1f} fF, coupling "
               f"{gates[-1]['coupling'] / held['capacitance']:.3f}, mean gm {charge / duration * 1e3:.3f} mS")
    gate_in = math.sqrt(gate_variance(gates, temperature))
    model_gain = signal_gain(gates)
    report(f"the held decks integrate to a gain of {model_gain:.2f} V/V against {gain:.2f} V/V measured")

    # plates, output reset and SAR sampling
    plates = [floating_plate(released["plate"], [g for g in gates if g["side"] == side], OWN_PLATE[side])
              for side in SIDES]
    plate_in = math.sqrt(plate_variance(gates, plates, temperature))
    reset_out = math.sqrt(sum(thermal_variance(totals[side], temperature) for side in SIDES))
    sar_out = math.sqrt(2 * thermal_variance(sar, temperature))
    report(f"at the output: integration {integration * 1e6:.1f} uV, reset {reset_out * 1e6:.1f} uV, "
           f"SAR {sar_out * 1e6:.1f} uV")

    terms = {
        "vn_gate_uvrms": gate_in,
        "vn_integration_uvrms": integration / gain,
        "vn_output_reset_uvrms": reset_out / gain,
        "vn_sar_uvrms": sar_out / gain,
        "vn_input_switch_uvrms": plate_in,
    }
    terms = {name: value * 1e6 for name, value in terms.items()}
    figures = dict(terms)
    figures["vn_reset_sar_uvrms"] = math.hypot(terms["vn_output_reset_uvrms"], terms["vn_sar_uvrms"])
    figures["vn_in_uvrms"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    figures["gain_db"] = 20 * math.log10(gain)
    figures["model_gain_db"] = 20 * math.log10(model_gain)
    figures["load_ff"] = float(np.mean(list(totals.values()))) * 1e15
    figures["sar_ff"] = sar * 1e15
    figures["gate_ff"] = float(np.mean([g["capacitance"] for g in gates])) * 1e15
    figures["plate_ff"] = float(np.mean(plates)) * 1e15
    figures["window_ns"] = duration * 1e9
    for name, value in figures.items():
        if not math.isfinite(value):
            raise NoiseError(f"{name} is not finite")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    try:
        if not (args.dir and header and netlist):
            raise NoiseError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        for path in (args.dir, header, netlist):
            if not os.path.exists(path):
                raise NoiseError(f"{path} does not exist")
        figures = estimate(args.dir, header, netlist, float(os.environ.get("SIGNOFF_TEMP", "27")))
    except (NoiseError, sampled.MeasureError) as err:
        report(f"failed: {err}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("The noise figures are an estimate from held phase-2 operating points and sampled kT/C "
          "terms, since ngspice has no periodic noise analysis.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
