import dataclasses
import math

import numpy as np
import pytest

from licurve.modelfit import (CARD_NAME, TAP_STEPS, FitError, ModelCard, ParameterRuns, fit_model, fit_noise,
                              fit_supply_zero, noise_shape, output_pole_hz, relative_quadratic, supply_gain, worst_difference)
from licurve.resistor import ZERO_C_K
from licurve.vbe import T0_K

TEMPS_K = np.array([-40.0 + 15.0 * k for k in range(12)]) + ZERO_C_K
SMALL_SIGNAL_K = 300.15
C_LOAD = 5e-12

KNOWN = ModelCard(
    t0=T0_K, vdd_fit=1.8, vbe_ref=0.640, i_ref=10e-6, eta=3.4, eg_offset=0.012,
    r_base0=44.1e3, r_base_tc1=0.041, r_base_tc2=0.0009, r_step0=8.75e3, r_step_tc1=0.036, r_step_tc2=0.0011,
    i_core0=9.2e-6, core_p1=-0.021, core_p2=0.004,
    ratio_a0=0.043, ratio_a1=0.019, ratio_a2=0.0061, ratio_a3=-0.0008,
    ratio_b0=0.0436, ratio_b1=0.0182, ratio_b2=0.0057, ratio_b3=-0.0006,
    line=-2.5e-4, tau_supply=1.3e-5, idd0=49e-6, idd1=0.05, idd2=0.002, gdd=1.5e-6,
    r_out0=52e3, noise_white=1.2e-13, noise_flicker=4e-10, noise_rise=3e-24, c_fit=5e-12)
CODE = 17


def runs_from(card, code=CODE):
    r_base = relative_quadratic(card.r_base0, card.r_base_tc1, card.r_base_tc2, TEMPS_K, card.t0)
    r_string = TAP_STEPS * relative_quadratic(card.r_step0, card.r_step_tc1, card.r_step_tc2, TEMPS_K, card.t0)
    e3, base, top = {}, {}, {}
    for name, range_b in (("a", 0.0), ("b", 1.0)):
        i_core, i_c = card.currents(TEMPS_K, range_b)
        i2 = i_core + i_c
        e3[name] = card.vbe3(TEMPS_K, i2)
        base[name] = e3[name] + r_base * i2
        top[name] = base[name] + r_string * i_c
    step_at_small = relative_quadratic(card.r_step0, card.r_step_tc1, card.r_step_tc2, SMALL_SIGNAL_K, card.t0)
    z_out = card.r_out0 + code * float(step_at_small)
    freqs = np.array([1e3 * 10 ** (k / 10) for k in range(21)])
    powers = np.array([card.noise_white, card.noise_flicker, card.noise_rise])
    density = np.sqrt(noise_shape(freqs, output_pole_hz(z_out, C_LOAD)) @ powers)
    return ParameterRuns(
        ladder_temps_k=TEMPS_K, r_base=r_base, r_string=r_string, temps_k=TEMPS_K, e3=e3, base=base, top=top,
        idd=relative_quadratic(card.idd0, card.idd1, card.idd2, TEMPS_K, card.t0), code=code, vdd=card.vdd_fit,
        line=card.line, gdd=card.gdd, small_signal_temp_k=SMALL_SIGNAL_K, z_out=z_out,
        supply_gain_10k=float(supply_gain(card.line, card.tau_supply, 1e4, z_out, C_LOAD)),
        noise_freqs_hz=freqs, noise_density=density, c_load=C_LOAD)


# FIT RECOVERS A KNOWN CIRCUIT
def test_fit_recovers_every_coefficient():
    report = fit_model(runs_from(KNOWN))
    for field in dataclasses.fields(ModelCard):
        expected = getattr(KNOWN, field.name)
        assert getattr(report.card, field.name) == pytest.approx(expected, rel=1e-5, abs=1e-12), field.name
    assert report.vref_residual_v < 1e-9


def test_fit_follows_a_swapped_sign_and_a_doubled_term():
    changed = dataclasses.replace(KNOWN, ratio_a1=-KNOWN.ratio_a1, eta=2 * KNOWN.eta, core_p1=-KNOWN.core_p1)
    card = fit_model(runs_from(changed)).card
    assert card.ratio_a1 == pytest.approx(-KNOWN.ratio_a1, rel=1e-5)
    assert card.eta == pytest.approx(2 * KNOWN.eta, rel=1e-5)
    assert card.core_p1 == pytest.approx(-KNOWN.core_p1, rel=1e-5)


def test_vbe_curvature_of_the_bandgap_law_is_kept():
    # With eta and the EG offset both known, VBE3 at 125 C follows from the law alone
    temp = np.array([398.15])
    i_core, i_c = KNOWN.currents(temp, 0.0)
    scale = temp / KNOWN.t0
    vt = 8.617333262e-5 * temp
    eg = 1.1785 + KNOWN.eg_offset - 9.025e-5 * temp - 3.05e-7 * temp**2
    eg0 = 1.1785 + KNOWN.eg_offset - 9.025e-5 * KNOWN.t0 - 3.05e-7 * KNOWN.t0**2
    expected = (eg - scale * (eg0 - KNOWN.vbe_ref) - KNOWN.eta * vt * np.log(scale)
                + vt * np.log((i_core + i_c) / KNOWN.i_ref))
    assert KNOWN.vbe3(temp, i_core + i_c) == pytest.approx(expected, abs=1e-12)


def test_fit_that_misses_its_points_fails():
    runs = runs_from(KNOWN)
    bent = dict(runs.top)
    bent["b"] = bent["b"] + 2e-3 * np.sin(np.arange(TEMPS_K.size))
    with pytest.raises(FitError, match="VREF fit misses"):
        fit_model(dataclasses.replace(runs, top=bent))


@pytest.mark.parametrize("field", ["e3", "base", "top"])
def test_fit_of_a_garbled_sweep_fails(field):
    runs = runs_from(KNOWN)
    garbled = {name: values.copy() for name, values in getattr(runs, field).items()}
    garbled["a"][3] = math.nan
    with pytest.raises(FitError):
        fit_model(dataclasses.replace(runs, **{field: garbled}))


def test_fit_of_a_short_sweep_fails():
    runs = runs_from(KNOWN)
    with pytest.raises(FitError):
        fit_model(dataclasses.replace(runs, ladder_temps_k=TEMPS_K[:3], r_base=runs.r_base[:3],
                                      r_string=runs.r_string[:3]))


# NOISE AND SUPPLY
FREQS = np.array([1e3 * 10 ** (k / 10) for k in range(21)])


@pytest.mark.parametrize("powers", [(2e-13, 3e-9, 5e-24), (2e-13, 3e-9, 0.0), (0.0, 3e-9, 5e-24)])
def test_noise_fit_recovers_each_term(powers):
    density = np.sqrt(noise_shape(FREQS, 150e3) @ np.array(powers))
    assert fit_noise(FREQS, density, 150e3) == pytest.approx(powers, rel=1e-6, abs=1e-30)


def test_noise_fit_weighs_the_pole():
    # The same spectrum read as if behind a pole a decade lower needs other powers
    density = np.sqrt(noise_shape(FREQS, 150e3) @ np.array([2e-13, 3e-9, 0.0]))
    assert fit_noise(FREQS, density, 15e6)[0] < 2e-13


def test_noise_fit_of_a_peaked_spectrum_fails():
    density = np.sqrt(2e-13 * (1.0 + 10.0 * np.exp(-((np.log10(FREQS) - 4.0) / 0.1) ** 2)))
    with pytest.raises(FitError, match="misses"):
        fit_noise(FREQS, density, 150e3)


def test_supply_zero_round_trip():
    gain = float(supply_gain(-3e-4, 2e-5, 1e4, 190e3, C_LOAD))
    assert fit_supply_zero(-3e-4, gain, 1e4, 190e3, C_LOAD) == pytest.approx(2e-5, rel=1e-9)
    assert 20 * math.log10(gain) == pytest.approx(20 * math.log10(3e-4 * math.hypot(1, 2 * math.pi * 1e4 * 2e-5)
                                                                  / math.hypot(1, 2 * math.pi * 1e4 * 190e3 * C_LOAD)))


def test_supply_gain_below_the_line_fails():
    with pytest.raises(FitError, match="below the DC line"):
        fit_supply_zero(1e-3, 1e-4, 1e4, 190e3, C_LOAD)


# WORST DIFFERENCE
@pytest.mark.parametrize("order", [1, -1])
def test_worst_difference_in_both_orders(order):
    temps = [-40.0, 0.0, 40.0, 125.0][::order]
    model = [1.2001, 1.2000, 1.1990, 1.2004][::order]
    circuit = [1.2000, 1.2003, 1.2000, 1.2000][::order]
    error, temp = worst_difference(temps, model, circuit)
    assert error == pytest.approx(1.0e-3, abs=1e-12)
    assert temp == 40.0


@pytest.mark.parametrize("model", [[1.2, 1.2], [1.2, math.nan, 1.2]])
def test_worst_difference_of_garbled_input_raises(model):
    with pytest.raises(ValueError):
        worst_difference([0.0, 1.0, 2.0], model, [1.2, 1.2, 1.2])


# MODEL CARD
def test_card_round_trip():
    assert ModelCard.from_spice(KNOWN.spice()) == KNOWN


@pytest.mark.parametrize("change", [
    lambda text: text.replace("eta=", "etta="),
    lambda text: text.replace(" line=", " line=abc "),
    lambda text: text.replace(f".model {CARD_NAME}", ".model other"),
    lambda text: text.replace(" gdd=", " gdd=nan gdd="),
    lambda text: text + text,
    lambda text: " ".join(word for word in text.split() if not word.startswith("r_out0=")),
])
def test_garbled_card_raises(change):
    with pytest.raises(FitError):
        ModelCard.from_spice(change(KNOWN.spice()))
