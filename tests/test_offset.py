import pytest

from measure.offset import LOUD, QUIET, blocks_of, offset_lsb, quieted
from measure.waveform import MeasurementError

NETLIST = """* extracted
.subckt pixel3t VDDPIX RST SEL PD COL VSS
X0 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
.subckt colside VDDPIX VSS COL CIN
+ COL_EN IB_COL
X0 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
.subckt bias VDDA VSS IB_OTA IB_PRE IB_COL
.ends
.SUBCKT core VDDA VSS VSS_REF CIN RAMP
.ends
"""


def test_every_block_but_the_kept_one_is_quieted():
    text = quieted(NETLIST, "colside")
    lines = text.splitlines()
    assert text.count(QUIET) == 3 and text.count(LOUD) == 1
    assert lines[lines.index(".subckt pixel3t VDDPIX RST SEL PD COL VSS") + 1] == QUIET
    # the header's continuation stays with it, and the kept block is untouched
    assert lines[lines.index("+ COL_EN IB_COL") + 1] == LOUD
    assert lines[lines.index(".SUBCKT core VDDA VSS VSS_REF CIN RAMP") + 1] == QUIET


def test_a_missing_block_fails():
    with pytest.raises(MeasurementError, match="bias"):
        quieted(NETLIST.replace(".subckt bias", ".subckt biasx"), "core")


def test_offset_of_known_values_and_missing_value():
    assert offset_lsb({"trip_lsb": 41.5, "signal_mv": 3.0, "pedestal_mv": 32.0}) == pytest.approx(6.5)
    assert offset_lsb({"trip_lsb": 30.0, "signal_mv": 3.0, "pedestal_mv": 32.0}) == pytest.approx(-5.0)
    with pytest.raises(MeasurementError, match="signal_mv"):
        offset_lsb({"trip_lsb": 41.5, "pedestal_mv": 32.0})


def test_the_cores_own_blocks_count_where_the_schematic_has_them():
    schematic = NETLIST + ".subckt ota VDDA VSS\n.ends\n.subckt latch VDDA VSS\n.ends\n"
    assert blocks_of(NETLIST) == ("pixel3t", "colside", "bias", "core")
    assert blocks_of(schematic) == ("pixel3t", "colside", "bias", "core", "ota", "latch")
    text = quieted(schematic, "ota")
    lines = text.splitlines()
    assert lines[lines.index(".subckt ota VDDA VSS") + 1] == LOUD
    assert lines[lines.index(".SUBCKT core VDDA VSS VSS_REF CIN RAMP") + 1] == QUIET
