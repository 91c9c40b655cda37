import csv
from pathlib import Path

import numpy as np
import pytest

from licurve.model import OSDI, model_deck_text
from licurve.modelfit import ModelCard
from licurve.spice import parse_print_file, run_ngspice

REPO = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")
VDD = {"tt": 1.8, "slow_cold": 1.71, "fast_hot": 1.89}
# Half the largest trim step, 3.9 mV at fast_hot
TRIMMED_BAND_V = 2.0e-3


def summary():
    with (REPO / "doc" / "data" / "model_summary.csv").open() as handle:
        return {row["corner"]: row for row in csv.DictReader(line for line in handle if not line.startswith("#"))}


def committed_card(corner):
    lines = (REPO / "model" / f"licurve_{corner}.lib").read_text().splitlines()
    body = [line for line in lines if not line.startswith("*")]
    return ModelCard.from_spice(" ".join(line.lstrip("+ ") if line.startswith("+") else line for line in body))


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_card_gives_the_trimmed_level(corner, tmp_path):
    row = summary()[corner]
    assert row["status"] == "ok"
    code = int(row["code"])
    card = committed_card(corner)
    deck = tmp_path / "card.spice"
    control = ["op", "let vref_27 = v(vref)", "print vref_27 > card.txt"]
    deck.write_text(model_deck_text((REPO / OSDI).resolve(), card, VDD[corner], code, 27.0, control))
    run_ngspice(deck, tmp_path / "card.log")
    vref = parse_print_file(tmp_path / "card.txt", ["vref_27"])["vref_27"]
    assert abs(vref - 1.2) < TRIMMED_BAND_V
    # The deck's 10 ohm supply resistor moves VREF by a few uV through the line sensitivity
    assert vref == pytest.approx(float(card.vref(np.array([300.15]), code, 0.0)[0]), abs=1e-5)
