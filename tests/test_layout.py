import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import klayout.db as db  # noqa: E402
from divider_law import EXTRACTED_CELL  # noqa: E402
from layout import CELLS  # noqa: E402

DRAWN = tuple(CELLS)


def ports(cell):
    text = (ROOT / "blocks" / f"{cell}.spice").read_text()
    return re.search(rf"^\.subckt {cell} (.*)$", text, flags=re.M).group(1).split()


def labels(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    found = set()
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        for shape in shapes.each():
            if shape.is_text():
                found.add(shape.text.string)
    return found


# DRAWN CELLS
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    subprocess.run([sys.executable, str(ROOT / "tools" / "layout.py"), "--output-dir", str(folder)],
                   cwd=ROOT, check=True, capture_output=True)
    return folder


@pytest.mark.parametrize("cell", DRAWN)
def test_every_port_is_labelled_in_the_top_cell(drawn, cell):
    assert labels(drawn / f"{cell}.gds", cell) == set(ports(cell))


def test_unknown_cell_is_refused(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "layout.py"), "--output-dir", str(tmp_path),
                             "licurve_nocell"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "licurve_nocell" in result.stderr
    assert not list(tmp_path.iterdir())


# EXTRACTED NETLISTS IN THE CONFIGURATIONS
@pytest.mark.parametrize("config", ["licurve.toml", "crossed.toml"])
def test_whole_ip_runs_use_every_drawn_cell(config):
    text = (ROOT / "signoff" / config).read_text()
    assert sorted(match.group(1) for match in EXTRACTED_CELL.finditer(text)) == sorted(DRAWN)


def test_scratch_copy_drops_the_extracted_netlists():
    text = (ROOT / "signoff" / "licurve.toml").read_text()
    stripped = EXTRACTED_CELL.sub("", text)
    assert "build/extracted" not in stripped
    assert stripped.count("[[cell]]") == text.count("[[cell]]") - len(DRAWN)
