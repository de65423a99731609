# godfia model
import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# cap_cmim per square micrometre of plate and per micrometre of edge
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18

# drawn sides in micrometres
# Each reservoir part is two anti-parallel halves, so it counts twice.
RESERVOIR_BASE = 8.98
RESERVOIR_SEGMENTS = (6.16, 8.35, 12.04, 19.32)
INPUT_PLATE = 25.8
SAR_PLATE = 18.257
SETTINGS = 5


class ModelError(Exception):
    pass


def cmim(side_um):
    return CMIM_AREA * side_um ** 2 + CMIM_EDGE * 4 * side_um


def reservoir(setting):
    """Reservoir capacitance of a gain setting (0 to 4), as drawn."""
    if not 0 <= setting < SETTINGS:
        raise ModelError(f"no gain setting {setting}")
    sides = (RESERVOIR_BASE,) + RESERVOIR_SEGMENTS[:setting]
    return sum(2 * cmim(side) for side in sides)


def reservoirs():
    return np.array([reservoir(setting) for setting in range(SETTINGS)])


# gain from the reservoir's charge
def gain(capacitance, scale, time_capacitance):
    """Differential gain of an amplification that draws its charge from a reservoir.

    The inverters discharge the reservoir towards the voltage at which they turn off, with the
    time constant capacitance / conductance, so in the amplification time T it delivers
    Q = C * dV * (1 - exp(-T * conductance / C)). The differential output is
    (gm / Id) * Q * (share of the input that reaches the gates) / C_load. scale gathers
    (gm / Id) * dV * share / C_load and time_capacitance is T * conductance."""
    capacitance = np.asarray(capacitance, dtype=float)
    return scale * capacitance * -np.expm1(-time_capacitance / capacitance)


def fit_gain(gains_db, capacitances=None):
    """scale and time_capacitance that fit the measured gains of the settings, in dB."""
    gains_db = np.asarray(gains_db, dtype=float)
    capacitances = reservoirs() if capacitances is None else np.asarray(capacitances, dtype=float)
    if gains_db.shape != capacitances.shape or not np.all(np.isfinite(gains_db)):
        raise ModelError(f"need {len(capacitances)} finite gains, got {gains_db}")

    def misfit(log_parameters):
        scale, time_capacitance = np.exp(log_parameters)
        return 20 * np.log10(gain(capacitances, scale, time_capacitance)) - gains_db

    # start from the two limits: all charge delivered (small C), time-limited (large C)
    linear = 10 ** (gains_db[0] / 20) / capacitances[0]
    limited = 10 ** (gains_db[-1] / 20) / linear
    result = least_squares(misfit, np.log([linear, limited]))
    if not result.success:
        raise ModelError(f"gain fit failed: {result.message}")
    scale, time_capacitance = np.exp(result.x)
    return scale, time_capacitance


def gain_error_db(gains_db, capacitances=None):
    """Largest difference between the fitted model and the measured gains, in dB, with the
    model's gains and its fitted scale and time capacitance."""
    capacitances = reservoirs() if capacitances is None else np.asarray(capacitances, dtype=float)
    scale, time_capacitance = fit_gain(gains_db, capacitances)
    model_db = 20 * np.log10(gain(capacitances, scale, time_capacitance))
    error = float(np.max(np.abs(model_db - np.asarray(gains_db))))
    return error, model_db, (scale, time_capacitance)


# transfer curve
def fit_transfer(inputs, outputs, order=5):
    """Polynomial coefficients, lowest first, of the output against the differential input."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or len(inputs) <= order:
        raise ModelError(f"{len(inputs)} levels cannot fit order {order}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ModelError("transfer levels hold non-finite values")
    return np.polynomial.polynomial.polyfit(inputs, outputs, order)


def harmonics(coefficients, amplitude, count=5, points=256):
    """Peak amplitudes of the fundamental and harmonics 2 to count for a sine of the given
    amplitude through the transfer curve."""
    phase = 2 * np.pi * np.arange(points) / points
    output = np.polynomial.polynomial.polyval(amplitude * np.sin(phase), coefficients)
    spectrum = np.abs(np.fft.rfft(output)) * 2 / points
    return spectrum[1:count + 1]


def thd_dbc(coefficients, amplitude):
    tones = harmonics(coefficients, amplitude)
    if tones[0] <= 0:
        raise ModelError("no fundamental through the transfer curve")
    return float(10 * np.log10(np.sum(tones[1:] ** 2) / tones[0] ** 2))


# noise per sample, input-referred, as variances
def ktc(capacitance, temperature):
    return BOLTZMANN * temperature / capacitance


def integration_noise(side_charge, load_capacitance, gain):
    """Drain noise integrated onto the load over the amplification, referred to the input.

    In weak inversion each device's drain noise is the shot noise 2qI. A side carries the same
    current I in its nmos and its pmos, so 4qI acts on the load for the amplification time T,
    which leaves 2q * side_charge / C_load^2 at each output. Both sides add."""
    return 4 * ELECTRON * side_charge / (load_capacitance * gain) ** 2


def noise_terms(temperature, gate_capacitance, coupling, load_capacitance, sar_capacitance,
                side_charge, gain):
    """Input-referred variances of one differential sample: the gate charge frozen when the gates
    are released, the integration, and the output reset and SAR sampling at the output."""
    return {
        "gate": ktc(gate_capacitance, temperature) / coupling ** 2,
        "integration": integration_noise(side_charge, load_capacitance, gain),
        "output_reset": 2 * ktc(load_capacitance, temperature) / gain ** 2,
        "sar": 2 * ktc(sar_capacitance, temperature) / gain ** 2,
    }


def noise_uvrms(terms):
    """Root sum of the variances, in microvolts."""
    values = np.array(list(terms.values()), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ModelError(f"noise terms {terms}")
    return float(np.sqrt(np.sum(values)) * 1e6)


def sndr_db(signal_amplitude, distortion_dbc, noise_rms):
    """SNDR of a sine of the given input amplitude, with distortion and input-referred noise."""
    signal_power = signal_amplitude ** 2 / 2
    distortion_power = signal_power * 10 ** (distortion_dbc / 10)
    return float(10 * np.log10(signal_power / (distortion_power + noise_rms ** 2)))


# supply rejection
def psrr_db(common_gain, mismatch, differential_gain):
    """Differential PSRR when the supply reaches both outputs alike with common_gain and a
    relative mismatch of the two halves turns that into a differential output."""
    if common_gain <= 0 or mismatch <= 0:
        raise ModelError("common gain and mismatch must be positive")
    return float(20 * np.log10(differential_gain / (common_gain * mismatch)))
