from pathlib import Path

import pytest

from licurve.spice import SimulationError
from licurve.trim import (CODES, RANGE_A_TEMPS_C, RANGE_B_TEMPS_C, at_temperature, check_temperatures, main, pick_code,
                          read_codes, read_state_sweep)

REPO = Path(__file__).resolve().parent.parent


def write_codes(path, mux_offset=0.0, core_a=0.62, core_ab=0.2e-3):
    volts = {code: 1.19 + 0.7e-3 * code for code in CODES}
    lines = [f"code_{code} = {value:.12e}" for code, value in volts.items()]
    lines += [f"vref_16 = {volts[16] + mux_offset:.12e}",
              f"core_a_search = {core_a:.12e}",
              f"core_ab_search = {core_ab:.12e}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_sweep(path, changes=None):
    rows = {temp: (1.2 + 1e-6 * (temp - 35.0), 0.1e-3) for temp in RANGE_A_TEMPS_C}
    rows.update(changes or {})
    lines = [" temp-sweep v(vref) v(xlicurve.a)-v(xlicurve.b)"]
    lines += [f" {temp:.12e} {vref:.12e} {imbalance:.12e}" for temp, (vref, imbalance) in rows.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


# CODE SEARCH RESULTS
def test_good_codes_file_gives_the_table(tmp_path):
    table = read_codes(write_codes(tmp_path / "codes.txt", mux_offset=0.5e-6))
    assert [code for code, _ in table] == list(CODES)
    assert table[16][1] == pytest.approx(1.2012, abs=1e-12)
    assert pick_code(table) == 14


@pytest.mark.parametrize("offset", [2e-6, -2e-6, 1e-3])
def test_vref_away_from_its_tap_raises(tmp_path, offset):
    with pytest.raises(SimulationError, match="tap 16"):
        read_codes(write_codes(tmp_path / "codes.txt", mux_offset=offset))


@pytest.mark.parametrize("core_a, core_ab", [(0.3, 0.2e-3), (0.62, 20e-3), (0.62, -20e-3)])
def test_core_out_of_state_raises(tmp_path, core_a, core_ab):
    with pytest.raises(SimulationError, match="1.2 V state"):
        read_codes(write_codes(tmp_path / "codes.txt", core_a=core_a, core_ab=core_ab))


def test_codes_file_without_vref_at_the_centre_raises(tmp_path):
    path = write_codes(tmp_path / "codes.txt")
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "vref_16" not in line))
    with pytest.raises(SimulationError, match="vref_16"):
        read_codes(path)


# SWEEP STATE
def test_good_sweep_gives_vref(tmp_path):
    vref = read_state_sweep(write_sweep(tmp_path / "sweep_a.txt"), RANGE_A_TEMPS_C)
    assert len(vref) == 15
    assert vref[7] == pytest.approx(1.2, abs=1e-12)


@pytest.mark.parametrize("as_text", [False, True])
def test_sweep_point_in_another_state_raises(tmp_path, as_text):
    path = write_sweep(tmp_path / "sweep_a.txt", {40.0: (0.85, 0.1e-3)})
    with pytest.raises(SimulationError, match="at 40 C"):
        read_state_sweep(str(path) if as_text else path, RANGE_A_TEMPS_C)


@pytest.mark.parametrize("imbalance", [10e-3, -10e-3])
def test_sweep_point_with_imbalance_raises(tmp_path, imbalance):
    path = write_sweep(tmp_path / "sweep_a.txt", {5.0: (1.2, imbalance)})
    with pytest.raises(SimulationError, match="at 5 C"):
        read_state_sweep(path, RANGE_A_TEMPS_C)


def test_grids_span_the_ranges():
    assert (RANGE_A_TEMPS_C[0], RANGE_A_TEMPS_C[-1]) == (0.0, 70.0)
    assert (RANGE_B_TEMPS_C[0], RANGE_B_TEMPS_C[-1]) == (-40.0, 125.0)


# VALUE AT THE TRIM TEMPERATURE
def test_value_between_grid_points_is_interpolated():
    temps = [25.0, 30.0, 35.0]
    assert at_temperature(temps, [1.0, 2.0, 5.0], 27.0) == pytest.approx(1.4, abs=1e-12)
    assert at_temperature(temps, [2.0, 1.0, 5.0], 27.0) == pytest.approx(1.6, abs=1e-12)
    assert at_temperature(temps, [1.0, 2.0, 5.0], 33.0) == pytest.approx(3.8, abs=1e-12)


def test_value_on_a_grid_point_is_exact():
    assert at_temperature(RANGE_B_TEMPS_C, [float(k) for k in range(34)], 25.0) == 13.0


@pytest.mark.parametrize("temp", [-0.5, 70.5])
def test_value_outside_the_sweep_raises(temp):
    with pytest.raises(ValueError, match="outside"):
        at_temperature(RANGE_A_TEMPS_C, [1.2] * len(RANGE_A_TEMPS_C), temp)


# TEMPERATURES
LOG_LINE = "Doing analysis at TEMP = {} and TNOM = 27.000000\n"


def test_temperatures_good():
    check_temperatures(LOG_LINE.format("27.000000") * 4, 4)


@pytest.mark.parametrize("temps, count", [
    (["27.000000"] * 3, 4),
    (["27.000000"] * 5, 4),
    ([], 1),
    (["27.000000", "-40.000000"], 2),
    (["27.000000", "35.000000", "27.000000"], 3),
])
def test_temperatures_wrong(temps, count):
    with pytest.raises(SimulationError):
        check_temperatures("".join(LOG_LINE.format(temp) for temp in temps), count)


# COMMAND
def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
               "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.8"}
    environ.update(changes)
    return {name: value for name, value in environ.items() if value is not None}


def test_main_without_header_fails(tmp_path, capsys):
    environ = environment(tmp_path, SIGNOFF_HEADER=None)
    assert main(argv=["--root", str(REPO)], environ=environ) != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


@pytest.mark.parametrize("vdd", ["1.8V", "", "nan", "-1.8", "0"])
def test_main_with_garbled_supply_fails(tmp_path, capsys, vdd):
    environ = environment(tmp_path, SIGNOFF_VDD=vdd)
    assert main(argv=["--root", str(REPO)], environ=environ) != 0
    assert "SIGNOFF_VDD" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_main_with_missing_netlist_fails(tmp_path, capsys):
    environ = environment(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    assert main(argv=["--root", str(REPO)], environ=environ) != 0
    assert "absent.spice" in capsys.readouterr().err


def test_main_without_top_cell_fails(tmp_path, capsys):
    assert main(argv=["--root", str(tmp_path)], environ=environment(tmp_path)) != 0
    assert "licurve.spice" in capsys.readouterr().err


def test_main_with_unusable_run_folder_fails(tmp_path, capsys):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    environ = environment(tmp_path, SIGNOFF_DIR=str(blocker / "run"))
    assert main(argv=["--root", str(REPO)], environ=environ) != 0
    assert "error:" in capsys.readouterr().err
