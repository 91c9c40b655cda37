import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_data  # noqa: E402
from datasheet_data import (checked_run, decimate, figures_of, read_noise, read_startup, read_transient,  # noqa: E402
                            run_folder, run_lines)
from licurve.spice import SimulationError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"
NOISE_SCALE = [10.0, 100.0, 1e3, 1e4]
NOISE_HEADER = " frequency onoise_spectrum\n"
STARTUP_HEADER = " time v(vref) v(vdd)\n"


@pytest.fixture
def short_noise_sweep(monkeypatch):
    monkeypatch.setattr(datasheet_data, "NOISE_HZ", NOISE_SCALE)


def copy_case(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return tmp_path


# NOISE
def test_noise_in_nv(short_noise_sweep):
    rows = read_noise(CASES)
    assert [freq for freq, _ in rows] == NOISE_SCALE
    assert rows[0][1] == pytest.approx(6441.8057187)
    assert rows[-1][1] == pytest.approx(378.45642711)


def test_noise_missing(short_noise_sweep, tmp_path):
    with pytest.raises(SimulationError, match="missing result file"):
        read_noise(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    NOISE_HEADER,
    " frequency v(vref)\n 10 1e-6\n 100 1e-6\n 1000 1e-6\n 10000 1e-6\n",
    NOISE_HEADER + " 10 1e-6\n 100 1e-6\n 1000 1e-6\n",
    NOISE_HEADER + " 10 1e-6\n 100 1e-6\n 1000 1e-6\n 10000\n",
    NOISE_HEADER + " 10 1e-6\n 100 1e-6\n 1000 1e-6 2e-6\n 10000 1e-6\n",
    NOISE_HEADER + " 10 1e-6\n 100 abc\n 1000 1e-6\n 10000 1e-6\n",
    NOISE_HEADER + " 10 1e-6\n 100 nan\n 1000 1e-6\n 10000 1e-6\n",
    NOISE_HEADER + " 10 1e-6\n 200 1e-6\n 1000 1e-6\n 10000 1e-6\n",
    NOISE_HEADER + " 10 1e-6\n 100 0\n 1000 1e-6\n 10000 1e-6\n",
])
def test_noise_garbled(short_noise_sweep, tmp_path, text):
    with pytest.raises(SimulationError):
        read_noise(copy_case(tmp_path, "noise.txt", text))


# START-UP
def test_startup_rows():
    rows = read_startup(CASES)
    assert len(rows) == 6
    assert rows[-1] == pytest.approx((60e-6, 1.1999673899, 1.7999509306))


def test_startup_missing(tmp_path):
    with pytest.raises(SimulationError, match="missing result file"):
        read_startup(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    " time v(vref)\n 0 0\n 6e-5 1.2\n",
    STARTUP_HEADER + " 6e-5 1.2 1.8\n",
    STARTUP_HEADER + " 0 0 0\n 3e-5 1.2\n 6e-5 1.2 1.8\n",
    STARTUP_HEADER + " 0 0 0\n 3e-5 1.2 1.8 0\n 6e-5 1.2 1.8\n",
    STARTUP_HEADER + " 0 0 0\n 3e-5 1.2 volts\n 6e-5 1.2 1.8\n",
    STARTUP_HEADER + " 0 0 0\n 3e-5 1.2 inf\n 6e-5 1.2 1.8\n",
    STARTUP_HEADER + " 0 0 0\n 3e-5 1.2 1.8\n 3e-5 1.2 1.8\n 6e-5 1.2 1.8\n",
    STARTUP_HEADER + " 0 0 0\n 3e-5 1.2 1.8\n 5e-5 1.2 1.8\n",
])
def test_startup_garbled(tmp_path, text):
    with pytest.raises(SimulationError):
        read_startup(copy_case(tmp_path, "startup.txt", text))


def test_transient_names_checked():
    with pytest.raises(SimulationError, match="columns"):
        read_transient(CASES / "startup.txt", ["time", "v(vref)", "v(vdd)", "v(a)"], 60e-6)


def test_decimate_keeps_ends_and_fast_steps():
    rows = read_startup(CASES)
    kept = decimate(rows, 0.25e-6, 0.01)
    assert [row[0] for row in kept] == pytest.approx([2e-10, 1e-6, 1.05e-6, 5e-6, 60e-6])


# SIGNOFF OUTPUT
OUTPUT = """startup tt range_b=0.0: settle_us=7.9207
startup tt range_b=1.0: ngspice: exit code 1; see build/datasheet/startup/spec/startup/tt_range_b_1.0/run.log
row startup, met on the schematic: 7.92069 us (at most 20) at tt range_b=0.0
"""


def test_run_lines():
    lines = run_lines(OUTPUT, "startup")
    assert set(lines) == {"tt range_b=0.0", "tt range_b=1.0"}
    assert figures_of(lines["tt range_b=0.0"]) == {"settle_us": 7.9207}
    assert figures_of(lines["tt range_b=1.0"]) is None


def test_run_folder():
    assert run_folder(Path("runs"), "startup", "tt range_b=0.0") == Path("runs/startup/spec/startup/tt_range_b_0.0")


def test_checked_run(tmp_path):
    lines = run_lines(OUTPUT, "startup")
    (tmp_path / "startup/spec/startup/tt_range_b_0.0").mkdir(parents=True)
    figures, folder = checked_run(lines, tmp_path, "startup", "tt range_b=0.0")
    assert figures == {"settle_us": 7.9207}
    assert folder == tmp_path / "startup/spec/startup/tt_range_b_0.0"
    with pytest.raises(SimulationError, match="exit code 1"):
        checked_run(lines, tmp_path, "startup", "tt range_b=1.0")
    with pytest.raises(SimulationError, match="no result"):
        checked_run(lines, tmp_path, "startup", "fast_hot range_b=0.0")


def test_checked_run_without_folder(tmp_path):
    with pytest.raises(SimulationError, match="no run folder"):
        checked_run(run_lines(OUTPUT, "startup"), tmp_path, "startup", "tt range_b=0.0")


def test_source_checked():
    datasheet_data.check_source("Not a sign-off. Schematic of licurve_amp, licurve_trim; runs in build/x/spec")
    with pytest.raises(SimulationError, match="licurve_pnp ran from the schematic"):
        datasheet_data.check_source("Not a sign-off. Schematic of licurve_amp, licurve_pnp; runs in build/x/spec")
    with pytest.raises(SimulationError, match="did not say"):
        datasheet_data.check_source("noise tt: vn_10k_nv=378.46\n")


def test_signoff_failures():
    good = "trim tt: vref_v=1.2, code=16\n"
    missed = good + "row tc_range_a, missed on the schematic: 26.79 ppm/C (at most 20) at fast_hot\n"
    assert datasheet_data.signoff_failures(missed, 1, "trim") == []
    assert datasheet_data.missed_rows(missed) == ["tc_range_a"]
    assert datasheet_data.signoff_failures(good, 1, "trim") == [
        "trim: signoff sim exited with status 1, though every run gave figures"]
    assert datasheet_data.signoff_failures(OUTPUT, 1, "startup") == [
        "startup tt range_b=1.0: ngspice: exit code 1; see build/datasheet/startup/spec/startup/tt_range_b_1.0/run.log"]
