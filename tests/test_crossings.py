import pytest

from licurve.crossings import (AT_CASE_SUPPLY, CONFIGS, Config, CrossingError, Result, Run, all_rows, limit_text,
                               load_config, note_text, parse_figure_line, plan_runs, read_output, row_applies,
                               sim_command, verdict)

CORNER = {"name": "slow_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"}
LOOP_LINE = "loop slow_cold range_b=1.0: t0_db=87.207, f_unity_khz=279.08, pm_deg=48.95"
STABILITY = {"name": "stability", "figure": "loop.pm_deg", "min": 50, "unit": "deg", "at": {"range_b": [0, 1]},
             "source": "signoff/licurve.limits.toml"}
HEADROOM = {"name": "tail_margin", "figure": "headroom.tail_mv", "min": 0, "unit": "mV",
            "corners": ["fast_hot_low_supply"], "source": "signoff/crossed.toml"}


def loop_run(range_b=1, config="signoff/licurve.toml"):
    return Run("loop", "slow_cold", {"range_b": range_b}, config, CORNER)


# PRINTED LINE
def test_figure_line_is_read():
    figures = parse_figure_line(LOOP_LINE, "loop", "slow_cold", {"range_b": 1})
    assert figures == [("t0_db", "87.207", 87.207), ("f_unity_khz", "279.08", 279.08), ("pm_deg", "48.95", 48.95)]


def test_line_without_points():
    figures = parse_figure_line("dc slow_cold: vref_v=1.1898, idd_ua=30.28, kick_na=9.3215e-13", "dc", "slow_cold", {})
    assert [value for _, _, value in figures] == [1.1898, 30.28, 9.3215e-13]


@pytest.mark.parametrize("line, at", [
    ("", {"range_b": 1}),
    ("loop slow_cold range_b=1.0: ngspice: exit code 1; see build/run.log", {"range_b": 1}),
    ("SIGNOFF ERROR: there is no bench loop", {"range_b": 1}),
    ("loop fast_hot range_b=1.0: pm_deg=48.95", {"range_b": 1}),
    ("dc slow_cold range_b=1.0: pm_deg=48.95", {"range_b": 1}),
    ("loop slow_cold range_b=0.0: pm_deg=48.95", {"range_b": 1}),
    ("loop slow_cold: pm_deg=48.95", {"range_b": 1}),
    ("loop slow_cold range_b=1.0: pm_deg=48.95,", {"range_b": 1}),
    ("loop slow_cold range_b=1.0: pm_deg=", {"range_b": 1}),
    ("loop slow_cold range_b=1.0: pm_deg=nan", {"range_b": 1}),
    ("loop slow_cold range_b=1.0: pm_deg=4x8", {"range_b": 1}),
    ("loop slow_cold range_b=1.0: pm_deg=48.95, pm_deg=48.95", {"range_b": 1}),
    ("loop slow_cold range_b=1.0 pm_deg=48.95", {"range_b": 1}),
])
def test_garbled_line_fails(line, at):
    with pytest.raises(CrossingError):
        parse_figure_line(line, "loop", "slow_cold", at)


def test_missing_figure_fails_the_run():
    result = read_output(loop_run(), 0, "loop slow_cold range_b=1.0: t0_db=87.207\n", "", [STABILITY])
    assert result.failed
    assert result.errors == ["pm_deg not printed"]


def test_missed_row_exit_keeps_the_figures():
    result = read_output(loop_run(), 1, LOOP_LINE + "\n", "", [STABILITY])
    assert not result.failed
    assert result.exit_status == 1


def test_error_exit_fails_the_run():
    result = read_output(loop_run(), 2, "SIGNOFF ERROR: there is no bench loop\n", "", [STABILITY])
    assert result.failed
    assert len(result.errors) == 2


# LIMITS
@pytest.mark.parametrize("row, value, expected", [
    ({"max": 20}, 19.5, "met"),
    ({"max": 20}, 20.5, "missed"),
    ({"min": 50}, 48.95, "missed"),
    ({"min": 50}, 54.2, "met"),
    ({"min": 1.17, "max": 1.23}, 1.165, "missed"),
    ({"min": 1.17, "max": 1.23}, 1.2, "met"),
    ({"min": 1.17, "max": 1.23}, 1.235, "missed"),
    ({"max": 1.23, "min": 1.17}, 1.165, "missed"),
    ({"max": 1.23, "min": 1.17}, 1.235, "missed"),
    ({"max": 8, "stretch": True}, 9.0, "missed (stretch)"),
])
def test_verdict(row, value, expected):
    assert verdict(row, value) == expected


def test_row_scope():
    assert row_applies(STABILITY, "loop", "pm_deg", "slow_cold", {"range_b": 1})
    assert not row_applies(STABILITY, "loop", "pm_deg", "slow_cold", {"range_b": 2})
    assert not row_applies(STABILITY, "loop", "t0_db", "slow_cold", {"range_b": 1})
    assert row_applies(HEADROOM, "headroom", "tail_mv", "fast_hot_low_supply", {})
    assert not row_applies(HEADROOM, "headroom", "tail_mv", "ss_low_res", {})


def test_limit_text():
    assert limit_text(STABILITY) == "licurve.stability: at least 50 deg"


# PLAN AND NOTE
def test_bench_missing_from_every_holder_is_a_gap():
    config = Config("signoff/crossed.toml", {"slow_cold": CORNER}, ("trim",), ())
    runs = plan_runs([config], cases=["slow_cold"], sweeps={"trim": None, "loop": ({"range_b": 0},)})
    assert [(run.bench, run.at, run.config) for run in runs] == [
        ("trim", {"vdd": 1.71}, "signoff/crossed.toml"), ("loop", {"range_b": 0}, None)]


def test_noise_runs_at_the_case_supply_in_both_ranges():
    config = Config("signoff/crossed.toml", {"slow_cold": CORNER}, ("noise",), ())
    runs = plan_runs([config], cases=["slow_cold"], sweeps={"noise": ({"range_b": 0}, {"range_b": 1})})
    assert [run.at for run in runs] == [{"vdd": 1.71, "range_b": 0}, {"vdd": 1.71, "range_b": 1}]
    assert sim_command(runs[1])[8:12] == ["--at", "vdd=1.71", "--at", "range_b=1"]


def test_every_bench_with_a_supply_list_runs_at_the_case_supply():
    # A row with a list of supplies makes signoff sim run its bench at the first unless told
    configs = [load_config(path) for path in CONFIGS]
    listed = {row["figure"].split(".")[0] for row in all_rows(configs) if "vdd" in row.get("at", {})}
    assert listed and listed <= set(AT_CASE_SUPPLY)


def test_bench_outside_the_plan_fails():
    config = Config("signoff/licurve.toml", {"slow_cold": CORNER}, ("trim", "falsestate"), ())
    with pytest.raises(CrossingError, match="falsestate"):
        plan_runs([config], cases=["slow_cold"], sweeps={"trim": None})


def test_every_configured_bench_has_a_place_in_the_plan():
    configs = [load_config(path) for path in ("signoff/licurve.toml", "signoff/crossed.toml")]
    assert len(plan_runs(configs)) > 0


def test_configuration_reads_its_include(tmp_path):
    (tmp_path / "base.toml").write_text('[[corner]]\nname = "slow_cold"\nprocess = "ss"\nvdd = 1.71\ntemp = -40\n'
                                        '[[spec]]\nname = "psrr"\nfigure = "psrr.psrr_10k_db"\nmin = 40\n')
    (tmp_path / "top.toml").write_text('include = "base.toml"\n[[bench]]\nname = "psrr"\ndeck = "psrr.sp"\n')
    config = load_config("top.toml", root=tmp_path)
    assert list(config.corners) == ["slow_cold"]
    assert config.benches == ("psrr",)
    assert [row["source"] for row in config.rows] == ["base.toml"]


def test_note_shows_failures_and_verdicts():
    results = [
        read_output(loop_run(0), 1, "loop slow_cold range_b=0.0: t0_db=87.1, pm_deg=48.95\n", "", [STABILITY]),
        read_output(loop_run(1), 1, "loop slow_cold range_b=1.0: ngspice: exit code 1; see run.log\n", "", [STABILITY]),
        Result(loop_run(1, config=None), errors=["no configuration that has slow_cold lists loop"]),
    ]
    text = note_text(results, [STABILITY], "abc1234", [], 1.0)
    assert "``make crossings``" in text and "``abc1234``" in text and "a clean tree" in text
    assert "     - licurve.stability: at least 50 deg\n     - missed" in text
    assert "loop, range_b=1 failed: ``ngspice: exit code 1; see run.log``" in text
    assert text.count("     - failed") == 2
    assert "     - met" not in text
    assert "It was not run, because no configuration that has slow_cold lists loop." in text
    assert "   * - slow_cold\n     - 3\n     - 1\n     - 2\n     - 1\n" in text
