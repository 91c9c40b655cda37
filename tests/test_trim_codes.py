import math

import pytest

from licurve.trim import (CODES, Bench, code_bits, codes_deck, pick_code, set_code_lines, spans_mv,
                          trimmed_deck)


def rising_table(first=1.19, step=0.7e-3):
    return [(code, first + step * code) for code in CODES]


def analyses(deck):
    return [line for line in deck.splitlines() if line == "op" or line.startswith("dc ")]


def dummy_bench(tmp_path):
    return Bench(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "licurve.spice",
                 tmp_path, 1.8, "licurve test bench")


# PICK CODE
def test_nearest_code_is_picked():
    # 1.19 + 0.7 mV per code crosses 1.200 V at code 14.3
    assert pick_code(rising_table()) == 14
    assert pick_code(rising_table(first=1.21, step=-0.7e-3)) == 14


def test_nearest_of_unequal_values_in_both_orders():
    table = [(3, 1.2004), (7, 1.1997), (9, 1.2100)]
    assert pick_code(table) == 7
    assert pick_code(list(reversed(table))) == 7


def test_tie_goes_to_the_lower_code():
    # 2^-10 keeps both distances exact in binary
    table = [(20, 1.2 + 2**-10), (11, 1.2 - 2**-10)]
    assert pick_code(table) == 11
    assert pick_code(list(reversed(table))) == 11


def test_target_is_honoured():
    assert pick_code(rising_table(), target=1.19) == 0
    assert pick_code(rising_table(), target=1.3) == 31


@pytest.mark.parametrize("table", [
    [],
    [(3, 1.2), (3, 1.21)],
    [(3, 1.2), (4, math.nan)],
    [(3, 1.2), (4, math.inf)],
])
def test_bad_code_table_raises(table):
    with pytest.raises(ValueError):
        pick_code(table)


# SPANS
def test_spans_of_a_rising_table_are_positive():
    down, up = spans_mv(rising_table())
    assert down == pytest.approx(16 * 0.7, abs=1e-9)
    assert up == pytest.approx(15 * 0.7, abs=1e-9)


def test_spans_of_a_falling_table_are_negative():
    down, up = spans_mv(rising_table(first=1.21, step=-0.7e-3))
    assert down == pytest.approx(-11.2, abs=1e-9)
    assert up == pytest.approx(-10.5, abs=1e-9)


@pytest.mark.parametrize("missing", [0, 16, 31])
def test_spans_without_an_end_or_centre_code_raise(missing):
    with pytest.raises(ValueError):
        spans_mv([row for row in rising_table() if row[0] != missing])


# CODE LINES
def test_code_bits_are_least_significant_first():
    assert code_bits(0) == [0, 0, 0, 0, 0]
    assert code_bits(1) == [1, 0, 0, 0, 0]
    assert code_bits(16) == [0, 0, 0, 0, 1]
    assert code_bits(31) == [1, 1, 1, 1, 1]


@pytest.mark.parametrize("code", [-1, 32, 3.5])
def test_code_out_of_range_raises(code):
    with pytest.raises(ValueError):
        code_bits(code)


def test_set_code_lines_drive_the_pin_sources():
    assert set_code_lines(5, 1.8) == [
        "alter vtrim0 dc = 1.8",
        "alter vtrim1 dc = 0",
        "alter vtrim2 dc = 1.8",
        "alter vtrim3 dc = 0",
        "alter vtrim4 dc = 0",
    ]


# DECKS
def test_codes_deck_reads_every_tap_from_one_op(tmp_path):
    deck = codes_deck(dummy_bench(tmp_path))
    assert len(analyses(deck)) == 1
    assert "reset" not in deck.split()
    assert "set num_threads=1" in deck.splitlines()
    assert "let code_0 = v(xlicurve.base)" in deck.splitlines()
    assert "let code_5 = v(xlicurve.xtrim.tap5)" in deck.splitlines()
    assert "let code_31 = v(xlicurve.top)" in deck.splitlines()
    assert deck.count("print code_0 > codes.txt") == 1
    assert "print vref_16 >> codes.txt" in deck
    assert deck.index("alter vtrim4 dc = 1.8") < deck.index("\nop\n")


def test_trimmed_deck_runs_four_analyses(tmp_path):
    deck = trimmed_deck(dummy_bench(tmp_path), 14)
    assert len(analyses(deck)) == 4
    assert "dc temp 0 70 5" in deck.splitlines()
    assert "dc temp -40 125 5" in deck.splitlines()
    assert "alter vrange dc = 1.8" in deck.splitlines()
    assert "reset" not in deck.split()
