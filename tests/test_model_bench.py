from pathlib import Path

import numpy as np
import pytest

from licurve import model
from licurve.model import (COMPARE_TEMPS_C, LONG_A_TEMPS_C, MIDWAY_TEMPS_C, NOISE_FREQS_HZ, OSDI,
                           PARAMETER_TEMPS_C, main, model_deck_text, read_compare, read_model, read_small_signal)
from licurve.modelfit import ModelCard
from licurve.spice import SimulationError, parse_sweep_file, run_ngspice
from test_modelfit import KNOWN

REPO = Path(__file__).resolve().parent.parent


def write_table(path, scale, rows):
    lines = [" scale value"] + [" ".join(f"{value:.12e}" for value in (point, *row)) for point, row in zip(scale, rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_small(folder, z_out=1.9e5, gain=6e-3, vref=1.2):
    values = {"core_a_small": 0.71, "core_ab_small": 5e-5, "vref_mid": vref, "idd_mid": 49e-6,
              "vref_high": vref + 8e-5, "idd_high": 49.1e-6, "vref_low": vref - 8e-5, "idd_low": 48.9e-6,
              "supply_gain": gain, "z_out": z_out}
    (folder / "small.txt").write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))
    write_table(folder / "noise.txt", NOISE_FREQS_HZ, [[3.5e-7] for _ in NOISE_FREQS_HZ])


# TRANSISTOR RESULTS
def test_small_signal_results_are_read(tmp_path):
    write_small(tmp_path)
    values, density = read_small_signal(tmp_path)
    assert values["z_out"] == pytest.approx(1.9e5)
    assert density.shape == (len(NOISE_FREQS_HZ),)


@pytest.mark.parametrize("changes", [{"z_out": -1}, {"gain": -1}, {"vref": 0.82}])
def test_unmeasured_or_wrong_state_small_signal_fails(tmp_path, changes):
    write_small(tmp_path, **changes)
    with pytest.raises(SimulationError):
        read_small_signal(tmp_path)


@pytest.mark.parametrize("name", ["small.txt", "noise.txt"])
def test_missing_small_signal_file_fails(tmp_path, name):
    write_small(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(SimulationError, match="missing"):
        read_small_signal(tmp_path)


def test_garbled_noise_file_fails(tmp_path):
    write_small(tmp_path)
    path = tmp_path / "noise.txt"
    path.write_text(path.read_text().replace("3.500000000000e-07", "3.5e-07 x", 1))
    with pytest.raises(SimulationError):
        read_small_signal(tmp_path)


def circuit_columns(vref):
    rows = np.zeros((len(PARAMETER_TEMPS_C), 6))
    rows[:, 3] = vref
    return {"b": rows}


def test_comparison_merges_both_transistor_sweeps_in_order(tmp_path):
    write_table(tmp_path / "midway_b.txt", MIDWAY_TEMPS_C, [[1.1995, 1e-4] for _ in MIDWAY_TEMPS_C])
    volts = read_compare(tmp_path, circuit_columns(1.2005))
    assert len(volts) == len(COMPARE_TEMPS_C)
    assert volts[0] == pytest.approx(1.2005) and volts[1] == pytest.approx(1.1995)


def test_comparison_off_the_state_fails(tmp_path):
    rows = [[1.1995, 1e-4] for _ in MIDWAY_TEMPS_C]
    rows[4] = [0.82, 1e-4]
    write_table(tmp_path / "midway_b.txt", MIDWAY_TEMPS_C, rows)
    with pytest.raises(SimulationError, match="1.2 V state"):
        read_compare(tmp_path, circuit_columns(1.2))


def test_unmeasured_model_gain_fails(tmp_path):
    (tmp_path / "model.txt").write_text("idd_ua = 49.0\nmodel_gain = -1\n")
    with pytest.raises(SimulationError, match="model_gain"):
        read_model(tmp_path)


# BENCH
def test_missing_osdi_fails_before_any_run(tmp_path, capsys):
    environ = {"SIGNOFF_HEADER": str(REPO / "blocks" / "licurve.spice"),
               "SIGNOFF_NETLIST": str(REPO / "blocks" / "licurve.spice"),
               "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "licurve.spice").write_text((REPO / "blocks" / "licurve.spice").read_text())
    assert main(["--root", str(tmp_path)], environ) == 1
    assert "licurve.osdi not found" in capsys.readouterr().err
    assert not list((tmp_path / "run").glob("*.spice"))


@pytest.mark.parametrize("temp", ["", "hot", "nan"])
def test_bad_temperature_fails(tmp_path, temp):
    environ = {"SIGNOFF_HEADER": str(REPO / "blocks" / "licurve.spice"),
               "SIGNOFF_NETLIST": str(REPO / "blocks" / "licurve.spice"),
               "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": temp}
    assert main(["--root", str(REPO)], environ) == 1


# COMPILED MODEL
def test_compiled_model_follows_the_fit_equations(tmp_path):
    osdi = REPO / OSDI
    assert osdi.is_file(), "make model compiles build/licurve.osdi"
    control = [model.sweep_line(LONG_A_TEMPS_C[::100]), "wrdata vref_a.txt v(vref)",
               "alter vrange dc = 1.8", model.sweep_line(LONG_A_TEMPS_C[::100]), "wrdata vref_b.txt v(vref)"]
    deck = tmp_path / "model.spice"
    deck.write_text(model_deck_text(osdi.resolve(), KNOWN, 1.8, 21, 27.0, control))
    run_ngspice(deck, tmp_path / "model.log")
    temps = LONG_A_TEMPS_C[::100]
    for name, range_b in (("vref_a.txt", 0.0), ("vref_b.txt", 1.0)):
        simulated = np.array(parse_sweep_file(tmp_path / name, temps))[:, 0]
        expected = KNOWN.vref(np.asarray(temps) + 273.15, 21, range_b)
        assert simulated == pytest.approx(expected, abs=2e-6)


def test_card_written_by_the_bench_loads(tmp_path):
    assert ModelCard.from_spice(KNOWN.spice()).spice() == KNOWN.spice()


def test_compiled_model_noise_follows_the_fit_shape(tmp_path):
    from licurve.modelfit import noise_shape, output_pole_hz, relative_quadratic

    osdi = REPO / OSDI
    assert osdi.is_file(), "make model compiles build/licurve.osdi"
    code, temp_k = 21, 300.15
    control = ["noise v(vref) vsup dec 10 1k 100k", "setplot previous", "wrdata noise.txt onoise_spectrum"]
    deck = tmp_path / "noise.spice"
    deck.write_text(model_deck_text(osdi.resolve(), KNOWN, 1.8, code, 27.0, control))
    run_ngspice(deck, tmp_path / "noise.log")
    simulated = np.array(parse_sweep_file(tmp_path / "noise.txt", NOISE_FREQS_HZ))[:, 0]
    r_out = KNOWN.r_out0 + code * float(relative_quadratic(KNOWN.r_step0, KNOWN.r_step_tc1, KNOWN.r_step_tc2,
                                                           temp_k, KNOWN.t0))
    powers = np.array([KNOWN.noise_white, KNOWN.noise_flicker, KNOWN.noise_rise])
    expected = np.sqrt(noise_shape(NOISE_FREQS_HZ, output_pole_hz(r_out, 5e-12)) @ powers)
    assert simulated == pytest.approx(expected, rel=2e-3)
