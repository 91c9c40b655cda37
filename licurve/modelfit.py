import math
from dataclasses import asdict, dataclass, fields

import numpy as np

from licurve.vbe import T0_K, VbeModel, fit_vbe

X_SCALE_K = 100.0  # polynomials run in x = (T - t0) / 100 K
CURRENT_REF_A = 10e-6
TAP_STEPS = 31
# A fit whose own points miss by more than these has failed: the model would carry the fit's error
# into every figure.
VREF_RESIDUAL_V = 0.3e-3
VBE_RESIDUAL_V = 0.5e-3
NOISE_RESIDUAL = 0.10
CARD_NAME = "licurve_fit"
MODULE = "licurve"


class FitError(ValueError):
    pass


# POLYNOMIALS IN x
def scaled(temps_k, t0=T0_K):
    return (np.asarray(temps_k, dtype=float) - t0) / X_SCALE_K


def _checked(temps_k, values, least):
    temps = np.asarray(temps_k, dtype=float)
    data = np.asarray(values, dtype=float)
    if temps.ndim != 1 or temps.shape != data.shape:
        raise FitError(f"{temps.size} temperatures against {data.size} values")
    if temps.size < least:
        raise FitError(f"fit needs at least {least} points, got {temps.size}")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(data))):
        raise FitError("fit input holds a value that is not a finite number")
    if np.any(np.diff(temps) <= 0):
        raise FitError("fit temperatures must be strictly increasing")
    return temps, data


def fit_polynomial(temps_k, values, degree, t0=T0_K):
    temps, data = _checked(temps_k, values, degree + 3)
    basis = np.vander(scaled(temps, t0), degree + 1, increasing=True)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, data, rcond=None)
    if rank < degree + 1:
        raise FitError("polynomial fit is rank deficient")
    return tuple(float(value) for value in coefficients)


def polynomial(coefficients, temps_k, t0=T0_K):
    x = scaled(temps_k, t0)
    total = np.zeros_like(x)
    for coefficient in reversed(coefficients):
        total = total * x + coefficient
    return total


def fit_relative_quadratic(temps_k, values, t0=T0_K):
    # value = v0 (1 + c1 x + c2 x^2)
    c0, c1, c2 = fit_polynomial(temps_k, values, 2, t0)
    if c0 <= 0:
        raise FitError(f"value at t0 fits to {c0:g}, not positive")
    return c0, c1 / c0, c2 / c0


def relative_quadratic(value0, c1, c2, temps_k, t0=T0_K):
    x = scaled(temps_k, t0)
    return value0 * (1.0 + c1 * x + c2 * x * x)


# NOISE
def output_pole_hz(r_out, c_load):
    return 1.0 / (2.0 * math.pi * r_out * c_load)


def noise_shape(freqs_hz, pole_hz):
    """Columns of the fit: white and 1/f power behind the output pole, f^2 power behind it twice."""
    freqs = np.asarray(freqs_hz, dtype=float)
    behind = 1.0 / (1.0 + (freqs / pole_hz) ** 2)
    return np.column_stack([behind, behind / freqs, behind**2 * freqs**2])


def fit_noise(freqs_hz, density, pole_hz):
    """Powers of S = (white + flicker / f) B + rise f^2 B^2 at VREF, with B = 1 / (1 + (f / pole)^2)."""
    freqs, volts = _checked(freqs_hz, density, 4)
    if np.any(freqs <= 0) or np.any(volts <= 0):
        raise FitError("noise fit needs positive frequencies and densities")
    power = volts**2
    # Relative least squares, so that each decade weighs the same
    basis = noise_shape(freqs, pole_hz) / power[:, None]

    # Every subset of the terms, keeping the best fit whose powers are all positive
    best = None
    for active in ((0, 1, 2), (0, 1), (0, 2), (1, 2), (0,), (1,), (2,)):
        columns = basis[:, active]
        scale = np.linalg.norm(columns, axis=0)
        solution, *_ = np.linalg.lstsq(columns / scale, np.ones_like(power), rcond=None)
        solution = solution / scale
        if np.any(solution < 0):
            continue
        powers = np.zeros(3)
        powers[list(active)] = solution
        worst = float(np.max(np.abs(np.sqrt(basis @ powers) - 1.0)))
        if best is None or worst < best[0]:
            best = (worst, powers)
    if best is None:
        raise FitError("noise fit gives a negative power")
    worst, powers = best
    if worst > NOISE_RESIDUAL:
        raise FitError(f"noise fit misses a point by {worst:.1%}")
    return tuple(float(value) for value in powers)


# SUPPLY PATH
def fit_supply_zero(line, gain, freq_hz, r_out, c_load):
    """Time constant of the zero that gives |line (1 + s tau) / (1 + s r_out c_load)| = gain at freq_hz."""
    for name, value in (("line", line), ("gain", gain), ("frequency", freq_hz)):
        if not math.isfinite(value):
            raise FitError(f"supply fit: {name} is not a finite number")
    if line == 0 or gain <= 0 or freq_hz <= 0:
        raise FitError("supply fit needs a nonzero line sensitivity and a positive gain")
    omega = 2.0 * math.pi * freq_hz
    pole = math.hypot(1.0, omega * r_out * c_load)
    need = (gain * pole / abs(line)) ** 2 - 1.0
    if need < 0:
        raise FitError(f"supply gain {gain:.3g} at {freq_hz:g} Hz is below the DC line sensitivity "
                       f"{abs(line):.3g} behind the output pole, which a zero cannot fit")
    return math.sqrt(need) / omega


def supply_gain(line, tau, freq_hz, r_out, c_load):
    omega = 2.0 * math.pi * np.asarray(freq_hz, dtype=float)
    return abs(line) * np.hypot(1.0, omega * tau) / np.hypot(1.0, omega * r_out * c_load)


# MODEL CARD
@dataclass(frozen=True)
class ModelCard:
    t0: float
    vdd_fit: float
    vbe_ref: float
    i_ref: float
    eta: float
    eg_offset: float
    r_base0: float
    r_base_tc1: float
    r_base_tc2: float
    r_step0: float
    r_step_tc1: float
    r_step_tc2: float
    i_core0: float
    core_p1: float
    core_p2: float
    ratio_a0: float
    ratio_a1: float
    ratio_a2: float
    ratio_a3: float
    ratio_b0: float
    ratio_b1: float
    ratio_b2: float
    ratio_b3: float
    line: float
    tau_supply: float
    idd0: float
    idd1: float
    idd2: float
    gdd: float
    r_out0: float
    noise_white: float
    noise_flicker: float
    noise_rise: float
    c_fit: float

    def spice(self, name=CARD_NAME):
        values = " ".join(f"{key}={value:.12g}" for key, value in asdict(self).items())
        return f".model {name} {MODULE} {values}\n"

    @classmethod
    def from_spice(cls, text, name=CARD_NAME):
        fields_wanted = [field.name for field in fields(cls)]
        lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
        if len(lines) != 1:
            raise FitError(f"model card holds {len(lines)} lines, expected 1")
        words = lines[0].split()
        if words[:3] != [".model", name, MODULE]:
            raise FitError(f"model card starts {' '.join(words[:3])!r}, expected .model {name} {MODULE}")
        values = {}
        for word in words[3:]:
            key, sep, text_value = word.partition("=")
            if not sep or key not in fields_wanted or key in values:
                raise FitError(f"model card: unexpected entry {word!r}")
            try:
                value = float(text_value)
            except ValueError:
                raise FitError(f"model card: {key} = {text_value!r} is not a number") from None
            if not math.isfinite(value):
                raise FitError(f"model card: {key} is not finite")
            values[key] = value
        missing = [key for key in fields_wanted if key not in values]
        if missing:
            raise FitError(f"model card lacks {', '.join(missing)}")
        return cls(**values)

    # Same equations as model/licurve.va, for the fit's own check
    def ratio(self, temps_k, range_b):
        ratio_a = polynomial((self.ratio_a0, self.ratio_a1, self.ratio_a2, self.ratio_a3), temps_k, self.t0)
        ratio_b = polynomial((self.ratio_b0, self.ratio_b1, self.ratio_b2, self.ratio_b3), temps_k, self.t0)
        return ratio_a + range_b * (ratio_b - ratio_a)

    def currents(self, temps_k, range_b):
        temps = np.asarray(temps_k, dtype=float)
        i_core = relative_quadratic(self.i_core0, self.core_p1, self.core_p2, temps, self.t0) * temps / self.t0
        i_c = i_core * self.ratio(temps, range_b)
        return i_core, i_c

    def vbe3(self, temps_k, current):
        return VbeModel(self.vbe_ref, self.i_ref, self.eta, self.eg_offset, self.t0).vbe(temps_k, current)

    def vref(self, temps_k, code, range_b, vdd=None):
        temps = np.asarray(temps_k, dtype=float)
        i_core, i_c = self.currents(temps, range_b)
        i2 = i_core + i_c
        r_base = relative_quadratic(self.r_base0, self.r_base_tc1, self.r_base_tc2, temps, self.t0)
        r_step = relative_quadratic(self.r_step0, self.r_step_tc1, self.r_step_tc2, temps, self.t0)
        supply = 0.0 if vdd is None else self.line * (vdd - self.vdd_fit)
        return self.vbe3(temps, i2) + r_base * i2 + code * r_step * i_c + supply


# WHOLE FIT
@dataclass(frozen=True)
class ParameterRuns:
    ladder_temps_k: np.ndarray
    r_base: np.ndarray  # ohm
    r_string: np.ndarray  # ohm, all 31 steps
    temps_k: np.ndarray  # whole-circuit sweeps
    e3: dict  # range name ("a", "b") -> V(e3)
    base: dict
    top: dict
    idd: np.ndarray  # A, Range A
    code: int
    vdd: float
    line: float  # dVREF/dVDD
    gdd: float  # dIDD/dVDD
    small_signal_temp_k: float
    z_out: float  # ohm, at low frequency
    supply_gain_10k: float
    noise_freqs_hz: np.ndarray
    noise_density: np.ndarray  # V/rtHz
    c_load: float


@dataclass(frozen=True)
class FitReport:
    card: ModelCard
    vref_residual_v: float
    vbe_residual_v: float


def fit_model(runs, t0=T0_K):
    r_base0, r_base_tc1, r_base_tc2 = fit_relative_quadratic(runs.ladder_temps_k, runs.r_base, t0)
    r_string0, r_step_tc1, r_step_tc2 = fit_relative_quadratic(runs.ladder_temps_k, runs.r_string, t0)
    r_step0 = r_string0 / TAP_STEPS

    temps = np.asarray(runs.temps_k, dtype=float)
    r_base = relative_quadratic(r_base0, r_base_tc1, r_base_tc2, temps, t0)
    r_string = relative_quadratic(r_string0, r_step_tc1, r_step_tc2, temps, t0)

    # Currents from the ladder's own voltages
    i2, i_c = {}, {}
    for name in ("a", "b"):
        _checked(temps, runs.e3[name], 8)
        i2[name] = (np.asarray(runs.base[name]) - np.asarray(runs.e3[name])) / r_base
        i_c[name] = (np.asarray(runs.top[name]) - np.asarray(runs.base[name])) / r_string
        if np.any(i2[name] <= 0) or np.any(i_c[name] <= 0):
            raise FitError(f"Range {name.upper()}: a ladder current is not positive")
    share = i2["a"] - i_c["a"]
    if np.any(share <= 0):
        raise FitError("the core share through R_B is not positive")
    i_core0, core_p1, core_p2 = fit_relative_quadratic(temps, share / (temps / t0), t0)
    i_core = relative_quadratic(i_core0, core_p1, core_p2, temps, t0) * temps / t0
    ratio_a = fit_polynomial(temps, i_c["a"] / i_core, 3, t0)
    ratio_b = fit_polynomial(temps, i_c["b"] / i_core, 3, t0)

    vbe = fit_vbe(np.concatenate([temps, temps]), np.concatenate([runs.e3["a"], runs.e3["b"]]),
                  np.concatenate([i2["a"], i2["b"]]), t0, CURRENT_REF_A)
    idd0, idd1, idd2 = fit_relative_quadratic(temps, runs.idd, t0)

    # r_out = r_out0 + code R_step(T), so the taps above the base come out at the small-signal temperature
    taps = runs.code * relative_quadratic(r_step0, r_step_tc1, r_step_tc2, runs.small_signal_temp_k, t0)
    r_out0 = runs.z_out - float(taps)
    if r_out0 <= 0:
        raise FitError(f"output resistance {runs.z_out:g} ohm is below the taps' own {float(taps):g} ohm")
    tau = fit_supply_zero(runs.line, runs.supply_gain_10k, 1e4, runs.z_out, runs.c_load)
    # Noise whose gain rises as the core's loop gain falls needs the f^2 term near 100 kHz
    white, flicker, rise = fit_noise(runs.noise_freqs_hz, runs.noise_density, output_pole_hz(runs.z_out, runs.c_load))

    card = ModelCard(
        t0=t0, vdd_fit=runs.vdd, vbe_ref=vbe.vbe_ref, i_ref=vbe.current_ref, eta=vbe.eta, eg_offset=vbe.eg_offset,
        r_base0=r_base0, r_base_tc1=r_base_tc1, r_base_tc2=r_base_tc2,
        r_step0=r_step0, r_step_tc1=r_step_tc1, r_step_tc2=r_step_tc2,
        i_core0=i_core0, core_p1=core_p1, core_p2=core_p2,
        ratio_a0=ratio_a[0], ratio_a1=ratio_a[1], ratio_a2=ratio_a[2], ratio_a3=ratio_a[3],
        ratio_b0=ratio_b[0], ratio_b1=ratio_b[1], ratio_b2=ratio_b[2], ratio_b3=ratio_b[3],
        line=runs.line, tau_supply=tau, idd0=idd0, idd1=idd1, idd2=idd2, gdd=runs.gdd,
        r_out0=r_out0, noise_white=white, noise_flicker=flicker, noise_rise=rise, c_fit=runs.c_load)

    # The fit must give back its own points
    vbe_residual = 0.0
    vref_residual = 0.0
    for name, range_b in (("a", 0.0), ("b", 1.0)):
        model_i_core, model_i_c = card.currents(temps, range_b)
        vbe_residual = max(vbe_residual, float(np.max(np.abs(card.vbe3(temps, model_i_core + model_i_c)
                                                             - runs.e3[name]))))
        circuit = np.asarray(runs.base[name]) + runs.code / TAP_STEPS * (np.asarray(runs.top[name])
                                                                           - np.asarray(runs.base[name]))
        vref_residual = max(vref_residual, float(np.max(np.abs(card.vref(temps, runs.code, range_b) - circuit))))
    if vbe_residual > VBE_RESIDUAL_V:
        raise FitError(f"VBE3 fit misses a point by {vbe_residual * 1e3:.3f} mV")
    if vref_residual > VREF_RESIDUAL_V:
        raise FitError(f"VREF fit misses a point by {vref_residual * 1e3:.3f} mV")
    return FitReport(card, vref_residual, vbe_residual)


# COMPARISON
def worst_difference(temps, first, second):
    temps = np.asarray(temps, dtype=float)
    a = np.asarray(first, dtype=float)
    b = np.asarray(second, dtype=float)
    if not (temps.shape == a.shape == b.shape) or temps.ndim != 1 or temps.size == 0:
        raise ValueError("comparison needs three equal, non-empty lists")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("comparison input holds a value that is not a finite number")
    difference = np.abs(a - b)
    index = int(np.argmax(difference))
    return float(difference[index]), float(temps[index])
