import pytest

from measure.bounce import (code_errors, count_from_zero, deciding_edge, header_options, pass_control, peak_to_peak,
                            window_times)
from measure.conversion import Setup
from measure.waveform import MeasurementError, Waveform

VDD = 1.8
PERIOD = 10e-9
RAMP_START = 6.2e-6


def setup(preset):
    return Setup(vdd=VDD, vddpix=3.3, ramp_start=RAMP_START, period=PERIOD, preset=preset, pedestal_mv=32)


def counting(decision_code, counter_stop=None, steps_per_period=40):
    """Clock from 3 periods before code 0, LOAD over the first four edges, DEC after the deciding edge."""
    edge = lambda k: RAMP_START + k * PERIOD
    start, end = edge(-3) - 2e-9, edge(decision_code + 4)
    step = PERIOD / steps_per_period
    columns = {name: [] for name in ("time", "clk", "load", "dec", "done", "vdda") + tuple(f"c{bit}" for bit in range(10))}
    count = int((end - start) / step)
    for index in range(count):
        t = start + index * step
        phase = (t - RAMP_START) % PERIOD
        clk = VDD if 0 <= phase < PERIOD / 2 else 0.0
        counted = max(0, min(decision_code, int((t - edge(1)) // PERIOD)))
        stopped = t >= edge(decision_code + 1) + 1e-9
        code = (decision_code if counter_stop is None else counter_stop) if stopped else counted
        columns["time"].append(t)
        columns["clk"].append(clk)
        columns["load"].append(VDD if t < edge(0) + 7e-9 else 0.0)
        columns["dec"].append(VDD if t >= edge(decision_code) + 2e-9 else 0.0)
        columns["done"].append(VDD if stopped else 0.0)
        columns["vdda"].append(VDD + (0.02 if index == count // 2 else 0.0) - (0.01 if index == count // 3 else 0.0))
        for bit in range(10):
            columns[f"c{bit}"].append(float((code >> bit) & 1))
    return Waveform(columns)


def test_window_follows_the_control_script():
    times = window_times(setup(516))
    assert times["clock"] == pytest.approx(RAMP_START + 513 * PERIOD - 50e-12)
    assert times["load_on"] == pytest.approx(times["clock"] - 5e-9)
    assert times["load_off"] == pytest.approx(RAMP_START + 516 * PERIOD + 7e-9)
    assert times["stop"] == pytest.approx(RAMP_START + 551 * PERIOD)


def test_shorter_lead_starts_the_clock_later():
    times = window_times(setup(526), lead=1)
    assert times["clock"] == pytest.approx(RAMP_START + 525 * PERIOD - 50e-12)
    assert times["load_off"] == pytest.approx(RAMP_START + 526 * PERIOD + 7e-9)


def test_peak_to_peak_of_a_known_bump_and_dip():
    wave = counting(40)
    assert peak_to_peak(wave, "vdda", wave.time[0], wave.time[-1]) == pytest.approx(0.03)
    assert peak_to_peak(wave, "vdda", wave.time[0], wave.time[len(wave.time) // 4]) == pytest.approx(0.0)


def test_count_from_zero_reads_the_edges():
    code, decision = count_from_zero(counting(40), setup(0))
    assert code == 40
    assert decision == pytest.approx(RAMP_START + 41 * PERIOD, abs=PERIOD / 10)


def test_deciding_edge_is_one_clock_before_the_decision():
    wave = counting(40)
    _, decision = count_from_zero(wave, setup(0))
    assert decision - deciding_edge(wave, decision, PERIOD, VDD / 2) == pytest.approx(PERIOD, abs=PERIOD / 10)


@pytest.mark.parametrize("wrong", [39, 41, 20])
def test_counter_from_zero_that_miscounts_is_refused(wrong):
    with pytest.raises(MeasurementError):
        count_from_zero(counting(40, counter_stop=wrong), setup(0))


def test_code_errors_follow_each_conversions_own_signal():
    error, reference_error, shift = code_errors(533, 500.16, 531, 498.36, 32)
    assert error == pytest.approx(0.84)
    assert reference_error == pytest.approx(0.64)
    assert shift == pytest.approx(0.2)


def test_code_error_shift_in_both_orders_and_signs():
    assert code_errors(531, 498.36, 533, 500.16, 32)[2] == pytest.approx(0.2)
    assert code_errors(531, 500.36, 531, 498.36, 32)[2] == pytest.approx(2.0)
    assert code_errors(529, 498.36, 531, 498.36, 32)[:2] == pytest.approx((-1.36, 0.64))


@pytest.mark.parametrize("signal", [None, float("nan")])
def test_code_errors_refuse_a_missing_signal(signal):
    with pytest.raises(MeasurementError):
        code_errors(531, signal, 531, 498.36, 32)


def test_header_options_are_read_and_defaulted(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1 reltol=1e-4\n.temp 27\n")
    assert header_options(header) == {"reltol": 1e-4, "chgtol": 1e-14}
    header.write_text(".options RELTOL=1e-5 abstol=1e-13 chgtol=1e-15\n")
    assert header_options(header) == {"reltol": 1e-5, "chgtol": 1e-15}


def test_garbled_or_missing_header_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option reltol=tight\n")
    with pytest.raises(MeasurementError):
        header_options(header)
    with pytest.raises(MeasurementError):
        header_options(tmp_path / "absent.spice")


def test_sampling_runs_ten_times_tighter_than_counting():
    times = window_times(setup(526))
    control = pass_control(setup(526), 2e-9, times, 12, 12, 11.5e-6, {"reltol": 1e-4, "chgtol": 1e-14})
    lines = control.splitlines()
    assert "set sampling_reltol = 1.000e-05" in lines and "set signoff_reltol = 1.000e-04" in lines
    assert "set sampling_chgtol = 1.000e-15" in lines and "set signoff_chgtol = 1.000e-14" in lines
