import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import merge  # noqa: E402

NETLIST = """\
* cell, extracted by Magic
.subckt cell A B G VDD
X0 A G B VDD sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=5u l=1u pre_layout=0
X1 B G A VDD sg13_hv_pmos ad=3p pd=12u as=1p ps=5u w=5u l=1u pre_layout=0
X2 A G B VDD sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=10u l=1u pre_layout=0
X3 A B VDD rppd l=10u w=1u
Cw0 A B 1e-15
.ends
"""


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_parallel_units_become_one_instance():
    lines = merge.merge(NETLIST.splitlines())
    x0, x2, x3 = devices(lines)
    assert x0.split()[:6] == ["X0", "A", "G", "B", "VDD", "sg13_hv_pmos"]
    assert "m=2" in x0.split()
    assert "m=1" in x2.split()
    assert x3.endswith("rppd l=10u w=1u")
    assert "Cw0 A B 1e-15" in lines


def test_swapped_unit_adds_its_diffusion_to_the_side_it_touches():
    params = dict(f.split("=") for f in devices(merge.merge(NETLIST.splitlines()))[0].split() if "=" in f)
    assert float(params["ad"]) == pytest.approx(1.5e-12)
    assert float(params["as"]) == pytest.approx(2e-12)
    assert float(params["pd"]) == pytest.approx(7.5e-6)
    assert float(params["ps"]) == pytest.approx(8.5e-6)
