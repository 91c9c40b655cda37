import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = sorted((ROOT / "benches").glob("*.sp"))


def subckt_body(text, name):
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, flags=re.M | re.S | re.I)
    assert match, f"no subcircuit {name}"
    ports = match.group(1).split()
    lines = []
    for line in match.group(2).splitlines():
        line = line.split("$")[0].strip()
        if line and not line.startswith("*"):
            lines.append(" ".join(line.split()))
    return ports, lines


# LOOP BENCH COPIES
# Each loop bench holds a copy of the top cell with one net split at one instance.
PROBED_COPIES = [
    ("loop.sp", "licurve_probed", "pg", "pgo", "xamp"),
    ("divloop.sp", "licurve_divprobed", "tn", "tnc", "xcurv"),
    ("falsestate.sp", "licurve_offset", "a", "ain", "xinpair"),
]


@pytest.mark.parametrize("bench, cell, net, split, instance", PROBED_COPIES)
def test_loop_copy_matches_top_cell(bench, cell, net, split, instance):
    top_ports, top_lines = subckt_body((ROOT / "blocks" / "licurve.spice").read_text(), "licurve")
    probed_ports, probed_lines = subckt_body((ROOT / "benches" / bench).read_text(), cell)
    assert probed_ports == top_ports + [net, split]

    holders = [line for line in probed_lines if re.search(rf"\b{split}\b", line)]
    assert len(holders) == 1 and holders[0].startswith(f"{instance} ")
    restored = [re.sub(rf"\b{split}\b", net, line) for line in probed_lines]
    assert sorted(restored) == sorted(top_lines)


def test_loop_copy_check_sees_a_change():
    top_ports, top_lines = subckt_body((ROOT / "blocks" / "licurve.spice").read_text(), "licurve")
    changed = [line.replace("licurve_startup", "licurve_nostart") for line in top_lines]
    assert sorted(changed) != sorted(top_lines)


# COMMON BENCH RULES
# The drawn cells each have a bench of their own; every other bench runs the whole IP.
BLOCK_BENCHES = {"pnp.sp": "licurve_pnp", "rmatch.sp": "licurve_rmatch", "inpair.sp": "licurve_inpair"}


def test_every_bench_is_single_threaded():
    assert BENCHES, "no benches found"
    for bench in BENCHES:
        assert "set num_threads=1" in bench.read_text(), bench.name


def test_whole_ip_benches_are_loaded():
    for bench in BENCHES:
        if bench.name in BLOCK_BENCHES:
            continue
        text = bench.read_text()
        assert ".include blocks/licurve.spice" in text, bench.name
        assert re.search(r"^cload vref 0 5p$", text, flags=re.M), bench.name


@pytest.mark.parametrize("bench, cell", sorted(BLOCK_BENCHES.items()))
def test_block_bench_holds_its_cell_alone(bench, cell):
    text = (ROOT / "benches" / bench).read_text()
    assert f".include blocks/{cell}.spice" in text
    assert re.search(rf"^x\S+ .* {cell}$", text, flags=re.M)
    assert "blocks/licurve.spice" not in text
