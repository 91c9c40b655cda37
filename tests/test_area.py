import pytest

from tools.area_estimate import AreaError, device_areas, estimate, factors

NETLIST = """.subckt sample a b vdd vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ w=99 in a comment
xr1 a b vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=20
xq1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends sample
"""


def test_each_kind_gets_its_own_area():
    areas = device_areas(NETLIST)
    assert areas["mos"] == pytest.approx(2 * 4 + 0.58 + 0.58)
    assert areas["resistor"] == pytest.approx(2.85 * 1.6)
    assert areas["mim"] == pytest.approx(600.0)
    assert areas["pnp"] == pytest.approx(3.4 * 3.4)


def test_device_without_its_size_fails():
    with pytest.raises(AreaError, match="lacks"):
        device_areas(NETLIST.replace(" l=1.6", ""))


def test_unknown_device_fails():
    with pytest.raises(AreaError, match="unknown device"):
        device_areas(NETLIST.replace("cap_mim_m3_1", "ind_spiral"))


def test_garbled_size_fails():
    with pytest.raises(ValueError):
        device_areas(NETLIST.replace("w=2 ", "w=two "))


def test_estimate_scales_by_the_drawn_cells():
    devices = {"licurve_rmatch": {"mos": 0.0, "resistor": 100.0, "mim": 0.0, "pnp": 0.0},
               "licurve_inpair": {"mos": 50.0, "resistor": 0.0, "mim": 0.0, "pnp": 0.0}}
    scale = factors({"licurve_rmatch": 400.0, "licurve_inpair": 100.0}, devices)
    assert scale["resistor"] == pytest.approx(4.0)
    assert scale["mos"] == pytest.approx(2.0)
    assert estimate({"mos": 10.0, "resistor": 10.0, "mim": 10.0, "pnp": 0.0}, scale) == pytest.approx(72.0)
