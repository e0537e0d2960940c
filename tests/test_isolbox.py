"""The isolbox bench's netlist edit: the followers' diodes go inside the core, once."""

import pytest

from benches.harness import BenchError
from benches.isolbox import DIODES, with_diodes

NETLIST = """* cells
.subckt tia vdd vss iin vref out ibias fb
X0 a b c d sg13_hv_nmos w=1u l=1u
.ends
.subckt filter_core vdd vss vin out it1 it2 it3 ib_buf1 ib_buf2 ib_buf3
X1 w1 z1 vdd w1 sg13_hv_nmos w=5u l=0.45u
.ends filter_core
.subckt dac vdd vss iref
.ends
"""


def test_diodes_go_inside_the_core_before_its_end():
    lines = with_diodes(NETLIST).splitlines()
    start = lines.index(".subckt filter_core vdd vss vin out it1 it2 it3 ib_buf1 ib_buf2 ib_buf3")
    end = lines.index(".ends filter_core")
    assert lines[end - len(DIODES):end] == DIODES
    assert all(line not in lines[:start] + lines[end:] for line in DIODES)


def test_no_core_fails():
    with pytest.raises(BenchError):
        with_diodes(NETLIST.replace("filter_core", "other_core"))


def test_a_core_with_an_isolbox_fails():
    with pytest.raises(BenchError):
        with_diodes(with_diodes(NETLIST))
