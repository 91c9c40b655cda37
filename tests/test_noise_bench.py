import math
from pathlib import Path

import pytest

from licurve import noise
from licurve.noise import NOISE_HZ, density_at, main, noise_deck, read_noise
from licurve.spice import SimulationError
from licurve.trim import Bench, codes_deck, range_from_environment

REPO = Path(__file__).resolve().parent.parent


def dummy_bench(tmp_path, vdd=1.71):
    return Bench(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "licurve.spice",
                 tmp_path, vdd, "licurve test bench")


def power_law(freqs, level, exponent):
    return [level * (freq / 1e4) ** exponent for freq in freqs]


# SPOT DENSITY
def test_grid_point_is_read_exactly():
    assert density_at(NOISE_HZ, power_law(NOISE_HZ, 400e-9, -0.5)) == pytest.approx(400e-9, rel=1e-12)


@pytest.mark.parametrize("exponent", [-1.0, -0.5, 0.5])
def test_power_law_between_grid_points(exponent):
    # A power law is a straight line on log-log axes, so the interpolation is exact anywhere
    density = power_law(NOISE_HZ, 400e-9, exponent)
    assert density_at(NOISE_HZ, density, 1.2e4) == pytest.approx(400e-9 * 1.2 ** exponent, rel=1e-9)


def test_scaled_spectrum_scales_the_figure():
    density = power_law(NOISE_HZ, 400e-9, -0.5)
    assert density_at(NOISE_HZ, [2 * value for value in density]) == pytest.approx(800e-9, rel=1e-12)


def test_interpolation_is_logarithmic_not_linear():
    # Between 4 and 1 nV over a decade, the midpoint on log axes is 2 nV, where a linear one reads 2.5
    assert density_at([1e3, 1e5], [4e-9, 1e-9]) == pytest.approx(2e-9, rel=1e-12)
    assert density_at([1e3, 1e5], [1e-9, 4e-9]) == pytest.approx(2e-9, rel=1e-12)


@pytest.mark.parametrize("freqs, density, at_hz", [
    ([1e3, 1e4, 1e5], [1e-9, 2e-9], 1e4),
    ([1e4], [1e-9], 1e4),
    ([1e3, 1e5], [1e-9, 0.0], 1e4),
    ([1e3, 1e5], [1e-9, -1e-9], 1e4),
    ([1e3, 1e5], [1e-9, math.nan], 1e4),
    ([1e5, 1e3], [1e-9, 2e-9], 1e4),
    ([1e3, 1e3], [1e-9, 2e-9], 1e3),
    ([1e3, 5e3], [1e-9, 2e-9], 1e4),
])
def test_bad_spectrum_or_spot_fails(freqs, density, at_hz):
    with pytest.raises(ValueError):
        density_at(freqs, density, at_hz)


# RESULT FILES
def write_results(folder, a=0.52, imbalance=4e-5, vref=1.2005, density=None):
    values = {"core_a_noise": a, "core_ab_noise": imbalance, "vref_noise": vref}
    (folder / "state.txt").write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))
    density = power_law(NOISE_HZ, 430e-9, -0.3) if density is None else density
    lines = [" frequency onoise_spectrum"] + [f" {freq:.12e} {value:.12e}" for freq, value in zip(NOISE_HZ, density)]
    (folder / "noise.txt").write_text("\n".join(lines) + "\n")


def test_results_are_read(tmp_path):
    write_results(tmp_path)
    density = read_noise(tmp_path)
    assert len(density) == len(NOISE_HZ)
    assert density_at(NOISE_HZ, density) == pytest.approx(430e-9, rel=1e-9)


@pytest.mark.parametrize("changes", [{"a": 0.3}, {"imbalance": 0.02}, {"vref": 0.80}])
def test_wrong_state_fails(tmp_path, changes):
    write_results(tmp_path, **changes)
    with pytest.raises(SimulationError):
        read_noise(tmp_path)


@pytest.mark.parametrize("name", ["state.txt", "noise.txt"])
def test_missing_result_file_fails(tmp_path, name):
    write_results(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(SimulationError, match="missing"):
        read_noise(tmp_path)


def test_garbled_spectrum_fails(tmp_path):
    write_results(tmp_path)
    path = tmp_path / "noise.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5] + " x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        read_noise(tmp_path)


def test_short_spectrum_fails(tmp_path):
    write_results(tmp_path)
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(SimulationError, match="points"):
        read_noise(tmp_path)


def test_zero_density_fails(tmp_path):
    density = power_law(NOISE_HZ, 430e-9, -0.3)
    density[NOISE_HZ.index(1e4)] = 0.0
    write_results(tmp_path, density=density)
    with pytest.raises(ValueError):
        density_at(NOISE_HZ, read_noise(tmp_path))


# DECKS
def test_spectrum_grid_holds_the_spot():
    assert 1e4 in NOISE_HZ
    assert NOISE_HZ[0] == 10.0 and NOISE_HZ[-1] == pytest.approx(1e7)


def test_noise_deck_sets_code_range_and_temperature(tmp_path):
    deck = noise_deck(dummy_bench(tmp_path, vdd=1.71), 18, 125.0, 1)
    lines = deck.splitlines()
    # code 18 is 10010 from trim4 down to trim0
    assert [f"alter vtrim{bit} dc = {level}" for bit, level in enumerate(["0", "1.71", "0", "0", "1.71"])] == \
        [line for line in lines if line.startswith("alter vtrim")]
    assert "alter vrange dc = 1.71" in lines
    assert ".temp 125" in lines
    assert "noise v(vref) vsup dec 20 10 1e+07" in lines
    assert lines.index("op") < lines.index("alter vsup acmag = 1") < lines.index("noise v(vref) vsup dec 20 10 1e+07")
    assert "klu" not in deck.lower()


def test_noise_deck_range_a(tmp_path):
    assert "alter vrange dc = 0" in noise_deck(dummy_bench(tmp_path), 16, 27.0, 0).splitlines()


def test_code_search_at_the_nominal_supply(tmp_path):
    lines = codes_deck(dummy_bench(tmp_path, vdd=1.71), supply_v=1.8).splitlines()
    assert lines.index("alter vsup dc = 1.8") < lines.index("op")
    assert "alter vtrim4 dc = 1.8" in lines and "alter vtrim4 dc = 1.71" not in lines
    assert ".temp 27" in lines


def test_code_search_at_the_bench_supply_is_unchanged(tmp_path):
    lines = codes_deck(dummy_bench(tmp_path, vdd=1.71)).splitlines()
    assert not [line for line in lines if line.startswith("alter vsup")]
    assert "alter vtrim4 dc = 1.71" in lines


# ENVIRONMENT
@pytest.mark.parametrize("text, expected", [(None, 0), ("0", 0), ("1", 1), ("1.0", 1), (" 0.0 ", 0)])
def test_range_is_read(text, expected):
    environ = {} if text is None else {"SIGNOFF_RANGE_B": text}
    assert range_from_environment(environ) == expected


@pytest.mark.parametrize("text", ["", "0.5", "2", "b", "nan"])
def test_bad_range_fails(text):
    with pytest.raises(SimulationError):
        range_from_environment({"SIGNOFF_RANGE_B": text})


def environment(tmp_path, **changes):
    environ = {"SIGNOFF_HEADER": str(REPO / "blocks" / "licurve.spice"),
               "SIGNOFF_NETLIST": str(REPO / "blocks" / "licurve.spice"),
               "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "125"}
    environ.update(changes)
    return {name: value for name, value in environ.items() if value is not None}


@pytest.mark.parametrize("changes", [{"SIGNOFF_TEMP": None}, {"SIGNOFF_TEMP": "hot"}, {"SIGNOFF_RANGE_B": "2"},
                                     {"SIGNOFF_VDD": None}, {"SIGNOFF_NETLIST": None}])
def test_bad_environment_fails_before_any_run(tmp_path, changes, monkeypatch):
    runs = []
    monkeypatch.setattr(noise.trim, "simulate", lambda *args, **kwargs: runs.append(args))
    assert main(["--root", str(REPO)], environment(tmp_path, **changes)) == 1
    assert not runs
