import pytest

from measure.split import conversion_count, measure_split, span_deck
from measure.waveform import MeasurementError

DECK = """.include benches/interface.spice
.control
compose levels values 500 500 500 0
compose rows values 0 0 0 0
.endc
.include benches/conversion.ctl
"""


def test_conversion_count_drops_the_unused_entry():
    assert conversion_count(DECK) == 3
    assert conversion_count(DECK.replace("500 500 500 0", "0 0")) == 1


def test_deck_without_levels_fails():
    with pytest.raises(MeasurementError, match="levels"):
        conversion_count(DECK.replace("compose levels", "compose heights"))
    with pytest.raises(MeasurementError, match="no conversion"):
        conversion_count(DECK.replace("500 500 500 0", "0"))
    with pytest.raises(MeasurementError, match="exactly one"):
        conversion_count(DECK + "compose levels values 1 0\n")


def test_span_deck_runs_one_conversion_behind_the_header():
    environment = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice"}
    text = span_deck("ripple: test", DECK, environment, 2)
    lines = text.splitlines()
    assert lines[0] == "ripple: test (conversion 2)"
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert "set first_conversion = 2" in lines and "set last_conversion = 2" in lines
    assert text.index("set first_conversion") < text.index(".include benches/conversion.ctl")


def test_split_without_header_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        measure_split("ripple", tmp_path)
