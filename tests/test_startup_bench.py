import math

import pytest

from licurve import startup
from licurve.spice import SimulationError
from licurve.startup import (MAX_STEP_S, RAMP_S, STOP_S, main, max_step_from_environment, ramp_pins, read_startup,
                             settle_time_s, startup_deck)
from licurve.trim import Bench

FINAL_V = 1.2


def dummy_bench(tmp_path, vdd=1.89):
    return Bench(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "licurve.spice",
                 tmp_path, vdd, "licurve test bench")


def grid(step_s=20e-9):
    count = round(STOP_S / step_s)
    return [k * step_s for k in range(count + 1)]


def first_order(times, tau_s, start_s=RAMP_S, final_v=FINAL_V):
    # 0 V until start_s, then an exponential approach to final_v
    return [0.0 if t <= start_s else final_v * (1 - math.exp(-(t - start_s) / tau_s)) for t in times]


# SETTLING
def test_first_order_settles_at_tau_ln_100():
    times = grid()
    settle = settle_time_s(times, first_order(times, 2e-6), FINAL_V)
    assert settle == pytest.approx(2e-6 * math.log(100), abs=2e-9)


def test_doubled_time_constant_doubles_the_settling():
    times = grid()
    short = settle_time_s(times, first_order(times, 1e-6), FINAL_V)
    long = settle_time_s(times, first_order(times, 2e-6), FINAL_V)
    assert long == pytest.approx(2 * short, rel=1e-3)


def test_the_last_exit_counts_from_either_side():
    # Above the band until 15 us, then below it until 22 us, then in it; and the other way round
    times = grid()
    for first, second in ((1.25, 1.15), (1.15, 1.25)):
        vref = [first if t < 15e-6 else second if t < 22e-6 else FINAL_V for t in times]
        assert settle_time_s(times, vref, FINAL_V) == pytest.approx(12e-6, abs=25e-9)


def test_edge_is_interpolated_on_the_side_left():
    # A straight fall from 1.3 V at 20 us to 1.2 V at 30 us crosses 1.212 V at 28.8 us
    times = grid()
    vref = [1.3 if t <= 20e-6 else max(FINAL_V, 1.3 - 0.1 * (t - 20e-6) / 10e-6) for t in times]
    assert settle_time_s(times, vref, FINAL_V) == pytest.approx(18.8e-6, abs=1e-9)


def test_settled_during_the_ramp_reads_zero():
    times = grid()
    assert settle_time_s(times, first_order(times, 0.5e-6, start_s=2e-6), FINAL_V) == 0.0


def test_never_outside_reads_zero():
    times = grid()
    assert settle_time_s(times, [FINAL_V] * len(times), FINAL_V) == 0.0


@pytest.mark.parametrize("change", ["ends_outside", "short", "lengths", "nan", "falling_time", "final_zero",
                                    "stops_early"])
def test_bad_transient_fails(change):
    times = grid()
    vref = first_order(times, 1e-6)
    final = FINAL_V
    if change == "ends_outside":
        vref[-1] = 1.25
    elif change == "short":
        times, vref = times[-1:], vref[-1:]
    elif change == "lengths":
        vref = vref[:-1]
    elif change == "nan":
        vref[100] = math.nan
    elif change == "falling_time":
        times[100], times[101] = times[101], times[100]
    elif change == "final_zero":
        final = 0.0
    elif change == "stops_early":
        times, vref = times[:-100], vref[:-100]
    with pytest.raises(ValueError):
        settle_time_s(times, vref, final)


# RESULT FILES
def write_results(folder, tau_s=2e-6, a=0.52, imbalance=4e-5, vref=FINAL_V, a_end=0.52, imbalance_end=5e-5):
    values = {"core_a_op": a, "core_ab_op": imbalance, "vref_op": vref, "core_a_end": a_end,
              "core_ab_end": imbalance_end}
    (folder / "state.txt").write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))
    times = grid()
    lines = [" time v(vref) v(vdd)"] + [f" {t:.12e} {v:.12e} {min(1.89, 1.89 * t / RAMP_S):.12e}"
                                         for t, v in zip(times, first_order(times, tau_s))]
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")


def test_results_are_read(tmp_path):
    write_results(tmp_path)
    assert read_startup(tmp_path) == pytest.approx(2e-6 * math.log(100), abs=2e-9)


@pytest.mark.parametrize("changes", [{"a": 0.3}, {"imbalance": 0.02}, {"vref": 0.8}, {"a_end": 0.3},
                                     {"imbalance_end": 0.02}])
def test_wrong_state_fails(tmp_path, changes):
    write_results(tmp_path, **changes)
    with pytest.raises(SimulationError):
        read_startup(tmp_path)


def test_late_settling_fails(tmp_path):
    # Settled 32 us after the ramp, with 18 us of the run after it
    write_results(tmp_path, tau_s=32e-6 / math.log(100))
    with pytest.raises(SimulationError, match="too late"):
        read_startup(tmp_path)


@pytest.mark.parametrize("name", ["state.txt", "startup.txt"])
def test_missing_file_fails(tmp_path, name):
    write_results(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(SimulationError):
        read_startup(tmp_path)


@pytest.mark.parametrize("text", ["", " time v(vref)\n 0 0\n", " time v(vref) v(vdd)\n 0 0 x\n",
                                  " time v(vdd) v(vref)\n 0 0 0\n 6e-05 1.2 1.89\n"])
def test_garbled_transient_fails(tmp_path, text):
    write_results(tmp_path)
    (tmp_path / "startup.txt").write_text(text)
    with pytest.raises(SimulationError):
        read_startup(tmp_path)


# DECK
def test_pins_follow_the_code_and_ramp_with_the_supply():
    lines = ramp_pins(1.89, 1, 18)
    assert "vsup sup 0 dc 1.89 pwl(0 0 1e-05 1.89)" in lines
    assert "vrange range_drive 0 dc 1.89 pwl(0 0 1e-05 1.89)" in lines
    # 18 is bits 1 and 4
    levels = {bit: next(line for line in lines if line.startswith(f"vtrim{bit} ")).split()[4] for bit in range(5)}
    assert levels == {0: "0", 1: "1.89", 2: "0", 3: "0", 4: "1.89"}


def test_deck_runs_op_then_transient_from_zero(tmp_path):
    text = startup_deck(dummy_bench(tmp_path), 5, -40, 0)
    assert ".temp -40" in text
    assert text.index("\nop\n") < text.index(f"\ntran 2e-08 6e-05 0 {MAX_STEP_S:g} uic\n")
    assert "vrange range_drive 0 dc 0 pwl(0 0 1e-05 0)" in text
    assert "xlicurve vdd 0 vref range trim0 trim1 trim2 trim3 trim4 licurve" in text


@pytest.mark.parametrize("code", [-1, 32])
def test_deck_refuses_a_code_out_of_range(tmp_path, code):
    with pytest.raises(ValueError):
        startup_deck(dummy_bench(tmp_path), code, 27, 0)


# ENVIRONMENT
def test_step_defaults_and_halves():
    assert max_step_from_environment({}) == MAX_STEP_S
    assert max_step_from_environment({"SIGNOFF_MAX_STEP_NS": "5.0"}) == pytest.approx(5e-9)


@pytest.mark.parametrize("text", ["x", "nan", "0", "-5", "20"])
def test_bad_step_fails(text):
    with pytest.raises(SimulationError):
        max_step_from_environment({"SIGNOFF_MAX_STEP_NS": text})


def test_main_without_signoff_fails(tmp_path, capsys):
    assert main(["--root", str(tmp_path)], environ={}) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_main_reports_a_failed_simulation(tmp_path, monkeypatch, capsys):
    for name in ("header.spice", "netlist.spice"):
        (tmp_path / name).write_text("* empty\n")
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "licurve.spice").write_text("* empty\n")

    def fail(bench, temp_c, range_b, max_step_s):
        raise SimulationError("startup.spice: no convergence")

    monkeypatch.setattr(startup, "run", fail)
    environ = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"),
               "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.89", "SIGNOFF_TEMP": "-40",
               "SIGNOFF_RANGE_B": "0"}
    assert main(["--root", str(tmp_path)], environ=environ) == 1
    assert "no convergence" in capsys.readouterr().err
