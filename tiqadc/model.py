"""Threshold model of the bank, from the device currents of each channel's first inverter.

A channel switches where its first inverter's pull-down and pull-up currents are equal with the
output at the second stage's trip level:

    I_n(V_k, V_trip) = I_p(V_k, V_trip)

Each current is that of one input device and its gating device in series, characterised at the
corner with the drain held at V_trip. The sizes below are the design's own and are not read from
the netlist, so a slip in the netlist shows up as a disagreement.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

from .measure import BOLTZMANN, CHANNELS, ZERO_CELSIUS, MeasureError

UM = 1e-6

# first-inverter input devices, channel 1 first: width, length, fingers
NMOS = [(3.07, 2, 1), (2.27, 2, 1), (1.92, 2, 1), (1.67, 2, 1), (1.46, 2, 1),
        (1.27, 2, 1), (1.11, 2, 1), (0.97, 2, 1), (0.84, 2, 1), (0.73, 2, 1),
        (0.64, 2, 1), (0.55, 2, 1), (0.5, 2, 1), (0.5, 2, 1), (0.5, 2, 1)]
PMOS = [(1.0, 1, 1), (1.0, 1, 1), (1.19, 1, 1), (1.44, 1, 1), (1.75, 1, 1),
        (2.11, 1, 1), (2.55, 1, 1), (3.08, 1, 1), (3.73, 1, 1), (4.55, 1, 1),
        (5.44, 1, 2), (6.78, 1, 2), (9.18, 1, 2), (13.74, 1, 3), (21.4, 1, 5)]

# devices that every channel shares
NMOS_GATE = (1.0, 0.3, 1)
PMOS_GATE = (2.0, 0.3, 1)
SECOND = {"nmos": (0.4, 0.13, 1), "pmos": (0.6, 0.13, 1)}
BOOSTER = {"nmos": (0.5, 0.13, 1), "pmos": (1.0, 0.13, 1)}
KEEPER = (0.15, 0.13, 1)

# gate step of the gating device, for its threshold's weight
GATE_STEP = 0.01
# currents below this are leakage and left out of the solution
CURRENT_FLOOR = 1e-12
# near-full-scale sine of the SNDR figure
SAMPLES = 4096
CYCLES = 67
AMPLITUDE_LSB = 7.8


class ModelError(MeasureError):
    """Raised when the model cannot be solved from the characterisation it was given."""


def _device(size):
    width, length, fingers = size
    return f"w={width}u l={length}u ng={fingers}"


@dataclass
class Stack:
    """Current of an input device and its gating device in series, against the input's gate voltage.

    shifted is the same current with the gating device's gate moved GATE_STEP towards off, which
    is what a threshold that much higher does to it.
    """
    vh: np.ndarray
    current: np.ndarray
    shifted: np.ndarray

    def __post_init__(self):
        self.vh = np.asarray(self.vh, dtype=float)
        self.current = np.asarray(self.current, dtype=float)
        self.shifted = np.asarray(self.shifted, dtype=float)
        if not (self.vh.ndim == 1 and self.vh.size >= 4 and self.vh.shape == self.current.shape == self.shifted.shape):
            raise ModelError("a stack needs equal sweeps of at least 4 points")
        if not (np.all(np.isfinite(self.current)) and np.all(np.isfinite(self.shifted))):
            raise ModelError("a stack current is not finite")
        if np.any(np.diff(self.vh) <= 0):
            raise ModelError("the gate sweep does not increase")

    def curve(self, values):
        usable = values > CURRENT_FLOOR
        if usable.sum() < 4:
            raise ModelError("a stack carries no current above the floor")
        return interpolate.PchipInterpolator(self.vh[usable], np.log(values[usable]), extrapolate=False)


@dataclass
class Channel:
    threshold: float
    gm_n: float
    gm_p: float
    current: float
    gate_n: float
    gate_p: float


def solve(pull_down, pull_up):
    """The gate voltage where the pull-down current equals the pull-up current, with its weights.

    pull_down rises with the gate voltage and pull_up falls, so ln(I_n / I_p) crosses zero once.
    """
    log_n, log_p = pull_down.curve(pull_down.current), pull_up.curve(pull_up.current)
    low = max(log_n.x[0], log_p.x[0])
    high = min(log_n.x[-1], log_p.x[-1])
    grid = pull_down.vh[(pull_down.vh >= low) & (pull_down.vh <= high)]
    if grid.size < 2:
        raise ModelError("the two stacks conduct over no common range")
    balance = log_n(grid) - log_p(grid)
    rising = np.flatnonzero((balance[:-1] < 0) & (balance[1:] >= 0))
    if rising.size != 1 or np.any((balance[:-1] >= 0) & (balance[1:] < 0)):
        raise ModelError("the pull-down and pull-up currents do not cross exactly once, "
                         "with the pull-down rising and the pull-up falling")
    index = rising[0]
    vm = optimize.brentq(lambda v: log_n(v) - log_p(v), grid[index], grid[index + 1], xtol=1e-9)

    current = float(np.exp(log_n(vm)))
    gm_n = current * float(log_n.derivative()(vm))
    gm_p = -current * float(log_p.derivative()(vm))
    gate_n = (current - float(np.exp(pull_down.curve(pull_down.shifted)(vm)))) / GATE_STEP
    gate_p = (current - float(np.exp(pull_up.curve(pull_up.shifted)(vm)))) / GATE_STEP
    if not gm_n > 0 or not gm_p > 0:
        raise ModelError(f"the stacks' slopes at {vm:.4f} V have the wrong sign")
    return Channel(vm, gm_n, gm_p, current, gate_n, gate_p)


# mismatch

KIT_MISMATCH = re.compile(r"^\s*\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*([-+0-9.eE]+)\s*$",
                          re.MULTILINE)


def kit_mismatch(path):
    """The kit's mismatch parameters of sg13_lv: {"nmos": {"delvto": .., "factuo": .., "dw": .., "dl": ..}, ...}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the kit's mismatch parameters: {error}") from None
    found = {"nmos": {}, "pmos": {}}
    for kind, name, value in KIT_MISMATCH.findall(text):
        found[kind][name] = float(value)
    for kind, values in found.items():
        missing = {"delvto", "factuo", "dw", "dl"} - set(values)
        if missing:
            raise ModelError(f"{path} lacks the {kind} mismatch parameters {sorted(missing)}")
    return found


def device_sigma(size, parameters):
    """Threshold and relative current-factor sigma of one device, as the kit's mismatch model draws them.

    The kit scales delvto and factuo with 1/sqrt(W L) in square microns and draws dw and dl as
    absolute spreads of the drawn width and length.
    """
    width, length, _ = size
    area = width * length
    sigma_vt = parameters["delvto"] / math.sqrt(area)
    sigma_beta = math.hypot(parameters["factuo"] / math.sqrt(area),
                            parameters["dw"] / (width * UM), parameters["dl"] / (length * UM))
    return sigma_vt, sigma_beta


def threshold_sigma(channel, nmos, pmos, parameters):
    """Sigma of a channel's threshold from the mismatch of its four first-inverter devices.

    A threshold step dVt of a device moves the balance as a gate step would, and a current
    factor (1 + e) scales that device's current, so with g = gm_n + gm_p

        dVm = (gm_n dVt_n + gm_p dVt_p + g_gn dVt_gn + g_gp dVt_gp + I (e_p - e_n)) / g

    The gating devices' current factor is left out, since in triode they take a small share of
    the stack's drop.
    """
    vt_n, beta_n = device_sigma(nmos, parameters["nmos"])
    vt_p, beta_p = device_sigma(pmos, parameters["pmos"])
    vt_gn, _ = device_sigma(NMOS_GATE, parameters["nmos"])
    vt_gp, _ = device_sigma(PMOS_GATE, parameters["pmos"])
    terms = [channel.gm_n * vt_n, channel.gm_p * vt_p, channel.gate_n * vt_gn, channel.gate_p * vt_gp,
             channel.current * beta_n, channel.current * beta_p]
    return math.sqrt(sum(term * term for term in terms)) / (channel.gm_n + channel.gm_p)


# noise

def input_noise_v(onoise_rms, gain, gain_floor=10.0):
    """The first stage's output noise referred to its input, in volts rms."""
    if not (np.isfinite(onoise_rms) and onoise_rms > 0):
        raise ModelError(f"output noise {onoise_rms!r} is not a positive number")
    if not (np.isfinite(gain) and gain >= gain_floor):
        raise ModelError(f"gain {gain!r} V/V is below the floor of {gain_floor:g} V/V")
    return onoise_rms / gain


def sampled_noise_v(c_hold, temp_c):
    return math.sqrt(BOLTZMANN * (temp_c + ZERO_CELSIUS) / c_hold)


# the converter on a sine

def _thresholds(values):
    values = np.asarray(values, dtype=float)
    if values.shape != (CHANNELS,) or not np.all(np.isfinite(values)):
        raise ModelError(f"expected {CHANNELS} finite thresholds")
    return values


def quantize(vin, thresholds, channel_noise=None):
    """Codes of the bank: the number of channels whose input is at or above their threshold.

    channel_noise, one row per sample and one column per channel, is added to each channel's input.
    """
    thresholds = _thresholds(thresholds)
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    inputs = vin[:, None] + (0.0 if channel_noise is None else channel_noise)
    return np.sum(inputs >= thresholds[None, :], axis=1)


def sine(thresholds, samples=SAMPLES, cycles=CYCLES, amplitude_lsb=AMPLITUDE_LSB):
    """A coherent near-full-scale sine about the middle of the thresholds."""
    thresholds = _thresholds(thresholds)
    lsb = (thresholds[-1] - thresholds[0]) / (CHANNELS - 1)
    centre = (thresholds[0] + thresholds[-1]) / 2
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return centre + amplitude_lsb * lsb * np.sin(phase + 0.1)


def sndr_db(codes, cycles=CYCLES):
    """Signal to noise and distortion of a coherent record: the fundamental's bin against all others but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8 or not 0 < cycles < codes.size // 2:
        raise ModelError("the record is too short for its number of cycles")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    rest = power.sum() - signal
    if signal <= 0 or rest <= 0:
        raise ModelError("the record holds no signal or no error")
    return 10 * math.log10(signal / rest)


def sine_sndr(thresholds, sigma_threshold, sigma_channel, sigma_sampled, seed):
    """SNDR of the sine with one mismatch draw of the thresholds and noise on every conversion."""
    rng = np.random.default_rng(seed)
    thresholds = _thresholds(thresholds)
    drawn = thresholds + rng.normal(0.0, 1.0, CHANNELS) * np.asarray(sigma_threshold, dtype=float)
    vin = sine(thresholds)
    vin = vin + rng.normal(0.0, sigma_sampled, vin.size)
    noise = rng.normal(0.0, 1.0, (vin.size, CHANNELS)) * np.asarray(sigma_channel, dtype=float)[None, :]
    return sndr_db(quantize(vin, drawn, noise))


def threshold_errors(model, transistors):
    """Each channel's difference, model less transistors, in LSB of the transistors' thresholds."""
    model, transistors = _thresholds(model), _thresholds(transistors)
    lsb = (transistors[-1] - transistors[0]) / (CHANNELS - 1)
    if lsb <= 0:
        raise ModelError("the transistors' thresholds span no positive range")
    return (model - transistors) / lsb
