import bisect
import math

import pytest

from measure import model
from measure.model import (agreement_pct, deck_text, large_signal, linearity, parameters, read_steps, read_transfer,
                           run_model)
from measure.waveform import MeasurementError

STEP = 0.05


def quantizer(thresholds, first=-5.0, last=1030.0):
    """An even sweep through a transfer whose code k starts at thresholds[k - 1] (mV)."""
    pairs, count = [], int(round((last - first) / STEP)) + 1
    for index in range(count):
        signal = first + index * STEP
        code = bisect.bisect_right(thresholds, signal)
        pairs.append((signal, code))
    return pairs


def ideal(gain=1.0):
    return [(k - 0.5) / gain for k in range(1, 1024)]


def widened(wide, narrow):
    """Code `wide` two LSB wide and code `narrow` half an LSB wide, the rest one LSB."""
    thresholds, level = [], 0.5
    for k in range(1, 1024):
        thresholds.append(level)
        level += 2.0 if k == wide else 0.5 if k == narrow else 1.0
    return thresholds


def transfer_text(pairs, step=STEP):
    lines = [f"step_mv = {step}", f"conversions = {len(pairs)}"] + [f"{signal:.6f} {code}" for signal, code in pairs]
    return "\n".join(lines) + "\n"


# FULL-RAMP LINEARITY

def test_ideal_transfer_is_linear():
    result = linearity(quantizer(ideal()))
    assert result["gain_code_per_mv"] == pytest.approx(1.0, abs=1e-4)
    assert result["dnl_lsb"] < 0.06
    assert result["inl_lsb"] < 0.06


def test_gain_of_point_nine_reads_point_nine():
    result = linearity(quantizer(ideal(0.9), last=1150.0))
    assert result["gain_code_per_mv"] == pytest.approx(0.9, abs=1e-4)


def test_known_dnl_and_inl_in_both_orders():
    first = linearity(quantizer(widened(700, 300)))
    second = linearity(quantizer(widened(300, 700)))
    lsb = 1022.5 / 1022
    for result in (first, second):
        assert result["dnl_lsb"] == pytest.approx(2 / lsb - 1, abs=0.06)
        assert result["gain_code_per_mv"] == pytest.approx(1 / lsb, abs=1e-4)
    assert first["inl_lsb"] == pytest.approx(699 - 698.5 / lsb, abs=0.03)
    assert second["inl_lsb"] == pytest.approx(301 / lsb - 300, abs=0.03)


def test_missing_code_fails():
    thresholds = ideal()
    thresholds[400] = thresholds[399]
    with pytest.raises(MeasurementError, match="never occur"):
        linearity(quantizer(thresholds))


def test_falling_transfer_fails():
    pairs = quantizer(ideal())
    falling = [(signal, 1023 - code) for signal, code in pairs]
    with pytest.raises(MeasurementError, match="rise"):
        linearity(falling)


# TESTBENCH OUTPUT

def test_transfer_reads_back():
    pairs = quantizer(ideal())[:50]
    read = read_transfer(transfer_text(pairs))
    assert [code for _, code in read] == [code for _, code in pairs]
    assert [signal for signal, _ in read] == pytest.approx([signal for signal, _ in pairs], abs=1e-6)


def test_garbled_transfer_fails():
    pairs = quantizer(ideal())[:50]
    text = transfer_text(pairs)
    with pytest.raises(MeasurementError, match="not a signal"):
        read_transfer(text.replace(" 0\n", " zero\n", 1))
    with pytest.raises(MeasurementError, match="converted"):
        read_transfer(text.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(MeasurementError, match="conversions"):
        read_transfer(text.replace(f"conversions = {len(pairs)}\n", ""))
    with pytest.raises(MeasurementError, match="steps"):
        read_transfer(transfer_text(pairs, step=0.1))


# PARAMETERS AND AGREEMENT

BLOCK = {"gain_signal": 0.5, "gain_ramp": 0.99, "supply_to_comparator": 0.002, "pedestal_v": 0.032,
         "ota_offset_v": 0.001, "hold_corner_hz": 100}
LATCH = {"comparator_offset_mv": 2.0, "delay_ns": 0.6}
NOISE = {"readout_uv": 450.0}
STEPS = {"ratio": 0.5, "intercept_mv": 29.0}


def test_parameters_of_known_block_values():
    """The signal's gain follows the step run's ratio, not the .ac gain from CIN."""
    values = parameters(BLOCK, LATCH, NOISE, dict(STEPS, ratio=0.98))
    assert values["GAIN_SIGNAL"] == pytest.approx(0.98 * 0.99)
    assert values["GAIN_RAMP"] == 0.99
    assert values["OFFSET_MV"] == pytest.approx(29.0 / 0.98)
    assert values["SUPPLY_GAIN"] == pytest.approx(0.002 / (0.98 * 0.99))
    assert values["NOISE_UV"] == 450.0
    assert values["DELAY_NS"] == 0.6


def test_missing_or_wrong_block_value_fails():
    with pytest.raises(MeasurementError, match="lacks"):
        parameters({key: value for key, value in BLOCK.items() if key != "gain_ramp"}, LATCH, NOISE, STEPS)
    with pytest.raises(MeasurementError, match="lacks"):
        parameters(BLOCK, LATCH, NOISE, {"ratio": 0.5})
    with pytest.raises(MeasurementError, match="positive"):
        parameters(dict(BLOCK, gain_signal=-0.5), LATCH, NOISE, STEPS)
    with pytest.raises(MeasurementError, match="positive"):
        parameters(dict(BLOCK, gain_ramp=-0.99), LATCH, NOISE, STEPS)
    with pytest.raises(MeasurementError, match="ratio"):
        parameters(BLOCK, LATCH, NOISE, dict(STEPS, ratio=-0.5))
    with pytest.raises(MeasurementError, match="delay"):
        parameters(BLOCK, dict(LATCH, delay_ns=12.0), NOISE, STEPS)


def test_large_signal_ratio_in_both_orders():
    """A fall of 0.99 mV per mV of CIN and 38 mV at zero, the levels given low first and high first."""
    pairs = [(150.0, 38.0 + 0.99 * 150.0), (850.0, 38.0 + 0.99 * 850.0)]
    for order in (pairs, pairs[::-1]):
        found = large_signal(order)
        assert found["ratio"] == pytest.approx(0.99)
        assert found["intercept_mv"] == pytest.approx(38.0)


def test_step_run_too_narrow_or_no_conversion_fails():
    with pytest.raises(MeasurementError, match="apart"):
        large_signal([(150.0, 180.0), (400.0, 430.0)])
    with pytest.raises(MeasurementError, match="no conversion"):
        large_signal([(150.0, 180.0), (850.0, 170.0)])


def test_step_table_reads_back_and_garbled_fails(tmp_path):
    table = tmp_path / "steps_values"
    table.write_text("cin_mv fall_mv\n141.2 178.8\n800.1 832.2\n")
    assert read_steps(table) == [(141.2, 178.8), (800.1, 832.2)]
    table.write_text("cin_mv fall_mv\n141.2 178.8\n")
    with pytest.raises(MeasurementError, match="not 2"):
        read_steps(table)
    for garbled in ("141.2 nan?", "141.2 nan", "141.2"):
        table.write_text(f"cin_mv fall_mv\n{garbled}\n800.1 832.2\n")
        with pytest.raises(MeasurementError, match="pair of numbers"):
            read_steps(table)
    with pytest.raises(MeasurementError, match="missing"):
        read_steps(tmp_path / "absent")


def test_agreement_in_both_orders():
    assert agreement_pct(1.02, 1.0) == pytest.approx(2.0)
    assert agreement_pct(0.98, 1.0) == pytest.approx(2.0)
    assert agreement_pct(1.0, 0.5) == pytest.approx(100.0)
    with pytest.raises(MeasurementError):
        agreement_pct(1.0, -1.0)


def test_deck_takes_header_netlist_and_root(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("title\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n.model m x=\"$ROOT/a\"\n")
    text = deck_text(source, {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "ROOT": "/project"})
    assert text == "title\n.include /h.spice\n.include /n.spice\n.model m x=\"/project/a\"\n"
    with pytest.raises(MeasurementError, match="missing"):
        deck_text(tmp_path / "absent.sp", {})


def test_bench_without_header_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main(["--dir", str(tmp_path)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# MODEL IN ICARUS

HALF_GAIN = {"GAIN_SIGNAL": 0.5, "GAIN_RAMP": 1.0, "OFFSET_MV": 32.0, "NOISE_UV": 0.0, "SUPPLY_GAIN": 0.0,
             "RIPPLE_MV": 0.0, "RIPPLE_PHASE_DEG": 0.0, "DELAY_NS": 1.0, "SEED": 1}


def test_model_codes_of_known_signals(tmp_path, monkeypatch):
    """Gain 0.5, a 32 mV offset and CIN 10 mV above the column: the code is the first clock edge, 0.005 mV
    into each period, past the trip. The noise would move codes, and the sweep must leave it out."""
    monkeypatch.setattr(model, "STEP_MV", 5.0)
    values = dict(HALF_GAIN, NOISE_UV=3000.0)
    table = tmp_path / "sampling_values"
    table.write_text("column_mv sampled_mv\n-100 -90\n2100 2110\n")
    pairs = run_model(tmp_path, values, table)
    for signal, code in pairs:
        expected = max(0, math.ceil(0.5 * (signal + 10.0 + 32.0) - 0.005))
        assert code == min(expected, 1023), signal
    assert pairs[0][1] == 0 and pairs[-1][1] == 1023


def test_sweep_starts_at_the_sampling_table(tmp_path, monkeypatch):
    """A table that starts at -12 mV: the sweep starts there, inside code 15, and the linearity from code 16."""
    monkeypatch.setattr(model, "STEP_MV", 0.5)
    values = dict(HALF_GAIN)
    table = tmp_path / "sampling_values"
    table.write_text("column_mv sampled_mv\n-12 -2\n2100 2110\n")
    pairs = run_model(tmp_path, values, table)
    assert pairs[0][0] == pytest.approx(-12.0) and pairs[0][1] == 15
    result = linearity(pairs)
    assert result["first_code"] == 16
    assert result["gain_code_per_mv"] == pytest.approx(0.5, abs=1e-3)
    assert result["inl_lsb"] < 0.06


def test_signal_outside_the_sampling_table_stops_the_model(tmp_path, monkeypatch):
    """The sweep of gain 0.5 reaches 2030 mV, past a table that ends at 1000 mV."""
    monkeypatch.setattr(model, "STEP_MV", 5.0)
    values = dict(HALF_GAIN)
    table = tmp_path / "sampling_values"
    table.write_text("column_mv sampled_mv\n-100 -90\n1000 1010\n")
    with pytest.raises(MeasurementError, match="outside the sampling table"):
        run_model(tmp_path, values, table)


def test_ngspice_error_fails_the_bench(tmp_path):
    deck = "error test\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"error: no crossing\"\n.endc\n.end\n"
    with pytest.raises(MeasurementError, match="error: no crossing"):
        model.ngspice(deck, tmp_path / "run")
    model.ngspice(deck.replace("error: no crossing", "crossing found"), tmp_path / "clean")


# SAMPLING TABLE AND GAIN BETWEEN TWO SIGNALS

def test_sampling_table_reads_back(tmp_path):
    table = tmp_path / "sampling_values"
    rows = [(-20.0 + 110 * k, -23.0 + 110 * k - 0.2 * k) for k in range(11)]
    table.write_text("column_mv sampled_mv\n" + "".join(f"{c} {s}\n" for c, s in rows))
    assert model.read_sampling(table) == rows


@pytest.mark.parametrize("body", ["15 14\n120 oops\n", "", "500 499\n100 99\n" * 5, "0 0\n100 150\n" * 5,
                                  "".join(f"{10 + 100 * k} {8 + 100 * k}\n" for k in range(11))])
def test_garbled_or_short_sampling_table_fails(tmp_path, body):
    table = tmp_path / "sampling_values"
    table.write_text("column_mv sampled_mv\n" + body)
    with pytest.raises(MeasurementError):
        model.read_sampling(table)


def test_missing_sampling_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        model.read_sampling(tmp_path / "sampling_values")


def test_gain_between_two_signals_of_a_bent_transfer():
    """Codes 1 mV wide up to 400 mV and 0.5 mV wide above: the gain is 1 below, 2 above, and in between
    it is the mean over the span."""
    thresholds = [k - 0.5 for k in range(400)] + [399.5 + 0.5 * k for k in range(1, 624)]
    pairs = quantizer(thresholds, first=-5.0, last=720.0)
    assert model.gain_between(pairs, 100.0, 300.0) == pytest.approx(1.0, abs=2e-3)
    assert model.gain_between(pairs, 500.0, 700.0) == pytest.approx(2.0, abs=2e-3)
    assert model.gain_between(pairs, 300.0, 500.0) == pytest.approx(1.5, abs=5e-3)
