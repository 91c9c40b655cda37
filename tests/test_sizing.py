import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from licurve.resistor import LONG_UNIT, ROOM_K, SHORT_UNIT
from licurve.sizing import (FIGURES_TABLE, LAW_TABLE, RANGE_A_TEMPS_C, RANGE_B_TEMPS_C, SWEEP_TABLE, Bandgap,
                            BuiltCircuit, DividerLaw, circuit_digest, read_built, read_mirror, read_rmatch, read_trim,
                            size, size_range_b, solve_range_a)
from licurve.vbe import T0_K, fit_vbe, read_vbe_table

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gen_rmatch  # noqa: E402
import gen_trim  # noqa: E402

# A circuit and a divider law typed in from one schematic run at tt, so that these tests do not
# follow the blocks as they change.
TYPED_CIRCUIT = BuiltCircuit(r1_units=24, r2_units=44, r2_tail_um=30.0, rd_units=225, base_units=136,
                             base_tail_um=0.0, step_units=16, mirror_ratio=1.25, knob_share=0.0, q1_units=2,
                             q2_units=16, q3_units=2, digest="typed")
TYPED_LAW = DividerLaw((180, 225, 270), (0.11299, 0.0709914, 0.048587), (0.78224, 0.696799, 0.58348))


@pytest.fixture(scope="module")
def design():
    temps, volts, current = read_vbe_table(CASES / "vbe3_tt.csv")
    return Bandgap.as_built(fit_vbe(temps, volts, current), TYPED_LAW, TYPED_CIRCUIT)


@pytest.fixture(scope="module")
def range_a(design):
    return solve_range_a(design)


def slope_at(bandgap, temp_k, step=0.01):
    return float(bandgap.vref(temp_k + step) - bandgap.vref(temp_k - step)) / (2 * step)


# RANGE A
def test_range_a_is_flat_at_the_target(range_a):
    assert float(range_a.vref(T0_K)) == pytest.approx(1.2, abs=1e-6)
    assert abs(slope_at(range_a, T0_K)) < 1e-8
    assert abs(slope_at(range_a, T0_K + 20.0)) > 1e-7


def test_range_a_is_physical_and_flat_over_the_range(range_a):
    assert range_a.r2_ohm > 0 and range_a.r_base_ohm > 0
    assert TYPED_LAW.covers(range_a.rd_units)
    assert range_a.box_tc(RANGE_A_TEMPS_C) < 3.0


def test_range_a_follows_the_target(design):
    moved = solve_range_a(design, target=1.19)
    assert float(moved.vref(T0_K)) == pytest.approx(1.19, abs=1e-6)
    assert abs(slope_at(moved, T0_K)) < 1e-8


def test_steeper_r2_resistor_raises_r2(design, range_a):
    # A steeper R2 makes VBE1 / R2 fall faster with temperature, so the solve weakens that current.
    steeper = replace(design, built=replace(TYPED_CIRCUIT, long_unit=replace(LONG_UNIT, tc1=LONG_UNIT.tc1 * 1.1)))
    moved = solve_range_a(steeper)
    assert moved.r2_ohm > range_a.r2_ohm * 1.005
    assert abs(slope_at(moved, T0_K)) < 1e-8


def test_steeper_short_unit_asks_for_more_divider_current(design, range_a):
    # A steeper R1 takes PTAT slope from the core current and, through the law, from I_C as well,
    # so the solve lowers R_D for more I_C.
    steeper = replace(design, built=replace(TYPED_CIRCUIT, short_unit=replace(SHORT_UNIT, tc1=SHORT_UNIT.tc1 * 1.1)))
    moved = solve_range_a(steeper)
    assert float(moved.divider_current(T0_K)) > float(range_a.divider_current(T0_K)) * 1.003
    assert moved.rd_units < range_a.rd_units * 0.998
    assert moved.r_base_ohm != pytest.approx(range_a.r_base_ohm, rel=1e-3)
    assert abs(slope_at(moved, T0_K)) < 1e-8


# KNOWN ANSWER
def flat_law(design, r2_ohm, rd_units, r_base_ohm):
    # Newton on a one-point law, which the solve's interpolation never touches, until slope and
    # curvature vanish at T0
    def residual(values):
        trial = replace(design, law=DividerLaw((rd_units,), (values[0],), (values[1],)), r2_ohm=r2_ohm,
                        rd_units=rd_units, r_base_ohm=r_base_ohm)
        _, slope, curvature = trial.derivatives(T0_K)
        return np.array([slope * 1e3, curvature * 1e5])

    values = np.array([0.08, 0.65])
    for _ in range(40):
        jacobian = np.column_stack([(residual(values + step) - residual(values - step)) / (2 * step.sum())
                                    for step in (np.array([1e-6, 0.0]), np.array([0.0, 1e-5]))])
        update = np.linalg.solve(jacobian, -residual(values))
        values = values + update
        if np.all(np.abs(update) < 1e-12):
            break
    assert np.all(np.abs(residual(values)) < 1e-9)
    return values


def power_law_family(rd_units, ratio, exponent):
    # ln ratio falls as 2 ln R_D and the exponent as 0.6 ln R_D, both exact under a quadratic in
    # ln R_D, and rd_units lies between the points
    points = (round(rd_units * 0.85), round(rd_units * 1.05), round(rd_units * 1.3))
    return DividerLaw(points, tuple(ratio * (rd_units / rd) ** 2 for rd in points),
                      tuple(exponent - 0.6 * np.log(rd / rd_units) for rd in points))


def test_law_follows_the_family_between_its_points():
    law = power_law_family(200, 0.08, 0.65)
    temps = np.array([233.15, ROOM_K, 398.15])
    for rd_units in (175, 200, 230):
        expected = 0.08 * (200 / rd_units) ** 2 * (temps / ROOM_K) ** (0.65 - 0.6 * np.log(rd_units / 200))
        assert law.at(rd_units).ratio(temps) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("r2_units, rd_units, base_units", [(54.0, 200, 137.0), (40.0, 240, 130.0)])
def test_solve_returns_a_known_answer(design, r2_units, rd_units, base_units):
    r2_ohm = r2_units * float(LONG_UNIT.ohm(ROOM_K))
    r_base_ohm = base_units * float(SHORT_UNIT.ohm(ROOM_K))
    ratio, exponent = flat_law(design, r2_ohm, rd_units, r_base_ohm)
    target = float(replace(design, law=DividerLaw((rd_units,), (ratio,), (exponent,)), r2_ohm=r2_ohm,
                           rd_units=rd_units, r_base_ohm=r_base_ohm).vref(T0_K))

    start = replace(design, law=power_law_family(rd_units, ratio, exponent), r2_ohm=r2_ohm * 0.85,
                    rd_units=rd_units * 1.08, r_base_ohm=r_base_ohm * 1.05)
    solved = solve_range_a(start, target=target)
    assert solved.r2_ohm == pytest.approx(r2_ohm, rel=1e-4)
    assert solved.rd_units == pytest.approx(rd_units, rel=1e-4)
    assert solved.r_base_ohm == pytest.approx(r_base_ohm, rel=1e-4)


def test_solve_refuses_an_answer_outside_the_law(design):
    points = [TYPED_LAW.at(rd) for rd in (215, 225, 235)]
    narrow = DividerLaw((215, 225, 235), tuple(point.ratio_27c for point in points),
                        tuple(point.exponent for point in points))
    with pytest.raises(RuntimeError, match="outside the measured law"):
        solve_range_a(replace(design, law=narrow))


# RANGE B
def test_range_b_step_improves_the_wide_range(range_a):
    range_b = size_range_b(range_a)
    assert range_b.range_step != 0.0
    assert range_b.box_tc(RANGE_B_TEMPS_C) < 0.5 * range_a.box_tc(RANGE_B_TEMPS_C)


# CIRCUIT AS BUILT
def test_rmatch_and_trim_are_read_from_their_generator_lines(tmp_path):
    rmatch = tmp_path / "licurve_rmatch.spice"
    rmatch.write_text(gen_rmatch.netlist(24, 44, 225, r2_tail_um=30.0, r1_parallel=2))
    assert read_rmatch(rmatch) == (24, 44, 30.0, 225)
    trim = tmp_path / "licurve_trim.spice"
    trim.write_text(gen_trim.netlist(136, 16))
    assert read_trim(trim) == (136, 0.0, 16)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("--rd-units 225", "--rd-units 224"),
    lambda text: text.replace("xrd_225 ", "* xrd_225 "),
    lambda text: text.replace("l=50 $", "l=49 $", 1),
    lambda text: text.replace("* Generated by", "* Written by"),
    lambda text: text.replace("--rd-units 225", "--rd-units 2x5"),
])
def test_rmatch_that_disagrees_with_its_generator_line_raises(tmp_path, change):
    rmatch = tmp_path / "licurve_rmatch.spice"
    rmatch.write_text(change(gen_rmatch.netlist(24, 44, 225, r2_tail_um=30.0, r1_parallel=2)))
    with pytest.raises(ValueError):
        read_rmatch(rmatch)


def test_mirror_ratio_and_knob_share(tmp_path):
    unit = "sky130_fd_pr__pfet_01v8 w=40 l=4"
    cascode = "sky130_fd_pr__pfet_01v8_lvt w=48 l=1"
    lines = [".subckt licurve_mirror vdd vss pg a b top base"]
    lines += [f"xma{k} ma pg vdd vdd {unit}" for k in range(4)] + [f"xca a pc ma vdd {cascode}"]
    lines += [f"xmb{k} mb pg vdd vdd {unit}" for k in range(4)] + [f"xcb b pc mb vdd {cascode}"]
    lines += [f"xmo{k} tb pg vdd vdd {unit}" for k in range(4)] + [f"xcob base pc tb vdd {cascode}"]
    lines += [f"xmk tk pg vdd vdd {unit}", f"xcok top pc tk vdd {cascode}", ".ends licurve_mirror"]
    path = tmp_path / "licurve_mirror.spice"
    path.write_text("\n".join(lines) + "\n")
    assert read_mirror(path) == pytest.approx((1.25, 0.2), abs=1e-12)


def test_built_circuit_of_the_blocks():
    built = read_built()
    rmatch = (ROOT / "blocks" / "licurve_rmatch.spice").read_text().splitlines()[0]
    trim = (ROOT / "blocks" / "licurve_trim.spice").read_text().splitlines()[0]
    assert f"--r1-units {built.r1_units} --r2-units {built.r2_units} --rd-units {built.rd_units}" in rmatch
    assert f"--base-units {built.base_units} --step-units {built.step_units}" in trim
    assert built.q2_units == 8 * built.q1_units
    assert 0 < built.mirror_ratio and 0 <= built.knob_share < 1
    assert built.digest == circuit_digest()


# TABLES
def table_copies(tmp_path, which=None, change=None):
    paths = {}
    for name, source in (("law", LAW_TABLE), ("figures", FIGURES_TABLE), ("sweep", SWEEP_TABLE)):
        lines = source.read_text().splitlines()
        if name == which:
            lines = change(lines)
        paths[name] = tmp_path / source.name
        paths[name].write_text("\n".join(lines) + "\n")
    return paths


def size_from(paths):
    return size(law_table=paths["law"], figures_table=paths["figures"], sweep_table=paths["sweep"])


def test_missing_table_raises(tmp_path):
    paths = table_copies(tmp_path)
    paths["law"].unlink()
    with pytest.raises(OSError):
        size_from(paths)


def side_rd_units():
    built = read_built()
    rows = [line.split(",") for line in LAW_TABLE.read_text().splitlines() if line.startswith("tt,")]
    return next(int(fields[1]) for fields in rows if int(fields[1]) != built.rd_units)


def replace_field(lines, prefix, column, text):
    index = next(i for i, line in enumerate(lines) if line.startswith(prefix))
    fields = lines[index].split(",")
    fields[column] = text
    return lines[:index] + [",".join(fields)] + lines[index + 1:]


@pytest.mark.parametrize("which, change", [
    ("law", lambda lines: lines[1:]),
    ("law", lambda lines: [lines[0], "# circuit 0123456789abcdef"] + lines[2:]),
    ("law", lambda lines: lines[:2] + [lines[2].replace("ratio_27c", "ratio")] + lines[3:]),
    ("law", lambda lines: replace_field(lines, "tt,", 3, "0.07x")),
    ("law", lambda lines: replace_field(lines, "tt,", 4, "nan")),
    ("law", lambda lines: replace_field(lines, "tt,", 1, "-5")),
    ("law", lambda lines: lines + [lines[3]]),
    ("law", lambda lines: [line for line in lines if not line.startswith(f"tt,{side_rd_units()},")]),
    ("law", lambda lines: lines[:3]),
    ("law", lambda lines: replace_field(lines, "tt,", 3, "0.08")),
    ("figures", lambda lines: [line for line in lines if not line.startswith("range_step_mv")]),
    ("figures", lambda lines: replace_field(lines, "range_step_mv", 1, "")),
    ("figures", lambda lines: replace_field(lines, "trim_code", 1, "21.5")),
    ("sweep", lambda lines: lines[:-1]),
    ("sweep", lambda lines: lines[:3] + [lines[3] + ",1"] + lines[4:]),
    ("sweep", lambda lines: replace_field(lines, lines[40].split(",")[0] + ",", 7, "-1e-6")),
])
def test_garbled_table_raises(tmp_path, which, change):
    with pytest.raises(ValueError):
        size_from(table_copies(tmp_path, which, change))


# AGREEMENT WITH THE CIRCUIT AS BUILT
@pytest.fixture(scope="module")
def sizing():
    return size()


def test_model_follows_the_circuit_sweep(sizing):
    level, slope, curvature = sizing.as_built.derivatives(T0_K)
    sweep_level, sweep_slope, sweep_curvature = sizing.sweep.vref_derivatives(T0_K)
    assert level == pytest.approx(sweep_level, abs=0.5e-3)
    assert slope == pytest.approx(sweep_slope, abs=5e-6)
    assert curvature == pytest.approx(sweep_curvature, abs=0.05e-6)


def test_model_follows_the_built_range_step(sizing):
    code = int(sizing.figures["trim_code"])
    assert sizing.built_step_mv(code) == pytest.approx(sizing.figures["range_step_mv"], abs=0.5)


def test_solved_r2_matches_the_circuit(sizing):
    assert sizing.range_a.r2_ohm == pytest.approx(sizing.as_built.r2_ohm, rel=0.10)


def test_solved_rd_matches_the_circuit(sizing):
    assert sizing.range_a.rd_units == pytest.approx(sizing.built.rd_units, rel=0.10)


def test_zero_tc_voltage_matches_the_circuit(sizing):
    assert sizing.range_a.zero_tc() == pytest.approx(sizing.sweep.zero_tc(), abs=2e-3)


def test_range_b_step_matches_the_circuit(sizing):
    assert sizing.step_mv == pytest.approx(sizing.figures["range_step_mv"], abs=0.5)


# CIRCUIT DIGEST
def test_digest_ignores_comments_but_not_devices(tmp_path):
    from licurve.sizing import circuit_digest
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    bench = tmp_path / "divider.sp"
    bench.write_text("Title\nvx a 0 1\n")
    cell = blocks / "licurve_x.spice"
    cell.write_text("* licurve_x\nxm1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=19 $ first reason\n")
    first = circuit_digest(blocks, bench)
    cell.write_text("* licurve_x, reworded\nxm1 d g s b  sky130_fd_pr__nfet_01v8 w=2 l=19 $ other reason\n")
    assert circuit_digest(blocks, bench) == first
    cell.write_text("* licurve_x\nxm1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=18 $ first reason\n")
    assert circuit_digest(blocks, bench) != first
