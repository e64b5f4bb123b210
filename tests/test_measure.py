import math

import pytest

from measure.conversion import Setup, windowed
from measure.convergence import Point, compare
from measure.linearity import endpoint_inl, gain, worst_shift
from measure.noise import estimate, read_summary, roles
from measure.post import main as post_main
from measure.waveform import MeasurementError, read_values, read_wrdata

VDD = 1.8
VDDPIX = 3.3
PERIOD = 10e-9
RAMP_START = 6.2e-6
COLUMNS = ["time", "clk", "load", "dec", "col", "az", "col_en", "pre", "done"] + [f"c{bit}" for bit in range(10)]


def clock(t, first_edge, last_edge):
    """100 MHz clock with 0.1 ns edges whose rising 50% points sit at RAMP_START + k * PERIOD."""
    if t < first_edge - 0.05e-9 or t > last_edge + 5.05e-9:
        return 0.0
    offset = (t - RAMP_START) % PERIOD
    if offset > PERIOD - 0.05e-9:
        offset -= PERIOD
    if offset < -0.05e-9 or offset > 5.05e-9:
        return 0.0
    if offset < 0.05e-9:
        return VDD * (0.5 + offset / 0.1e-9)
    if offset > 4.95e-9:
        return VDD * (0.5 - (offset - 5e-9) / 0.1e-9)
    return VDD


def synthetic(path, preset=516, decision_code=532, trip_lsb=531.4, signal_mv=500.0, dec_at_first=False, counter_stop=None):
    """A windowed conversion whose answer is known: counter, clock, DEC, column and preamp output."""
    sampled, held = 4.5e-6, 5.7e-6
    edge = lambda k: RAMP_START + k * PERIOD
    first_edge, last_edge = edge(preset - 3), edge(preset + 36)
    load_off = edge(preset) + 3e-9
    crossing = RAMP_START + trip_lsb * PERIOD
    decision = edge(decision_code) + 2e-9
    if dec_at_first:
        decision = load_off
    end = edge(preset + 37)
    coarse = [k * 0.1e-6 for k in range(int(first_edge / 0.1e-6))]
    step = 0.05e-9
    fine = [first_edge - 1e-9 + k * step for k in range(int((end - first_edge + 1e-9) / step))]
    times = sorted(set(coarse + fine + [sampled - 1e-9, sampled + 1e-9, sampled + 0.5e-6 - 1e-9, sampled + 0.5e-6, held - 1e-9, held + 1e-9]))
    rows = []
    for t in times:
        load = VDD if t < 10e-9 or first_edge - 5e-9 <= t < load_off else 0.0
        dec = VDD if t >= decision else 0.0
        col = 1.5 if t < sampled + 0.5e-6 else 1.5 + signal_mv / 1000
        az = VDD if t < sampled else 0.0
        col_en = VDDPIX if t < held else 0.0
        pre = (t - crossing) * 1e6
        stopped = t >= edge(decision_code + 1) + 1e-9
        code = (decision_code if counter_stop is None else counter_stop) if stopped else preset
        rows.append([t, clock(t, first_edge, last_edge), load, dec, col, az, col_en, pre, float(stopped)]
                    + [float(code >> bit & 1) for bit in range(10)])
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return Setup(vdd=VDD, vddpix=VDDPIX, ramp_start=RAMP_START, period=PERIOD, preset=preset, pedestal_mv=32.0)


# CONVERSION

def test_known_code_and_trip(tmp_path):
    setup = synthetic(tmp_path / "conv.dat")
    result = windowed(read_wrdata(tmp_path / "conv.dat"), setup)
    assert result.code == 532
    assert result.trip_lsb == pytest.approx(531.4, abs=1e-3)
    assert result.signal_mv == pytest.approx(500.0, abs=1e-6)
    assert result.error_lsb(32.0) == pytest.approx(0.0, abs=1e-6)


def test_factor_of_two_in_signal_shows(tmp_path):
    setup = synthetic(tmp_path / "conv.dat", signal_mv=250.0)
    result = windowed(read_wrdata(tmp_path / "conv.dat"), setup)
    assert result.error_lsb(32.0) == pytest.approx(250.0, abs=1e-6)


def test_falling_column_reads_negative(tmp_path):
    setup = synthetic(tmp_path / "conv.dat", signal_mv=-20.0, decision_code=50, preset=20, trip_lsb=49.5)
    result = windowed(read_wrdata(tmp_path / "conv.dat"), setup)
    assert result.signal_mv == pytest.approx(-20.0, abs=1e-6)
    assert result.code == 50


def test_dec_on_first_counted_edge_is_refused(tmp_path):
    setup = synthetic(tmp_path / "conv.dat", dec_at_first=True)
    with pytest.raises(MeasurementError, match="first counted edge"):
        windowed(read_wrdata(tmp_path / "conv.dat"), setup)


def test_counter_that_disagrees_with_the_edges_is_refused(tmp_path):
    setup = synthetic(tmp_path / "conv.dat")
    setup.preset = 512
    with pytest.raises(MeasurementError, match="clock edges give"):
        windowed(read_wrdata(tmp_path / "conv.dat"), setup)


def test_decision_past_full_scale_reads_from_the_edges(tmp_path):
    setup = synthetic(tmp_path / "conv.dat", preset=1006, decision_code=1025, trip_lsb=1024.4, signal_mv=990.0,
                      counter_stop=1023)
    result = windowed(read_wrdata(tmp_path / "conv.dat"), setup)
    assert result.code == 1025
    assert result.error_lsb(32.0) == pytest.approx(3.0, abs=1e-6)


def test_counter_that_wraps_past_full_scale_is_refused(tmp_path):
    setup = synthetic(tmp_path / "conv.dat", preset=1006, decision_code=1025, trip_lsb=1024.4, signal_mv=990.0,
                      counter_stop=1)
    with pytest.raises(MeasurementError, match="counter reads 1, the clock edges give 1025"):
        windowed(read_wrdata(tmp_path / "conv.dat"), setup)


def test_counter_that_passes_full_scale_is_refused(tmp_path):
    setup = synthetic(tmp_path / "conv.dat", preset=1006, decision_code=1023, trip_lsb=1022.4, signal_mv=990.0,
                      counter_stop=1022)
    with pytest.raises(MeasurementError, match="counter reads 1022, the clock edges give 1023"):
        windowed(read_wrdata(tmp_path / "conv.dat"), setup)


def test_dec_after_the_window_is_refused(tmp_path):
    setup = synthetic(tmp_path / "conv.dat", decision_code=516 + 40, trip_lsb=523.0)
    with pytest.raises(MeasurementError):
        windowed(read_wrdata(tmp_path / "conv.dat"), setup)


# LINEARITY

def test_gain_of_point_nine_reads_point_nine():
    levels = [50.0, 250.0, 450.0, 650.0, 850.0]
    assert gain(levels, [32 + 0.9 * level for level in levels]) == pytest.approx(0.9, abs=1e-9)
    assert gain(levels, [32 + level for level in levels]) == pytest.approx(1.0, abs=1e-9)


def test_endpoint_inl_of_a_known_bow():
    levels = [100.0 * k for k in range(8)]
    codes = [level + (3.0 if k == 3 else 0.0) for k, level in enumerate(levels)]
    assert endpoint_inl(levels, codes) == pytest.approx(3.0, abs=1e-9)
    assert endpoint_inl(list(reversed(levels)), list(reversed(codes))) == pytest.approx(3.0, abs=1e-9)


def test_falling_codes_are_refused():
    with pytest.raises(MeasurementError):
        endpoint_inl([0.0, 1.0, 2.0], [5.0, 3.0, 1.0])


def test_worst_shift_in_both_orders():
    assert worst_shift(100, [101, 103]) == 3
    assert worst_shift(100, [103, 101]) == 3
    assert worst_shift(100, [97, 101]) == 3
    assert worst_shift(100, [101, 97]) == 3


# INPUTS

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_wrdata(tmp_path / "absent.dat")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time clk\n0 0\n1e-9 zz\n2e-9 1\n")
    with pytest.raises(MeasurementError, match="not numeric"):
        read_wrdata(path)
    path.write_text("time clk\n0 0\n1e-9\n2e-9 1\n")
    with pytest.raises(MeasurementError, match="fields"):
        read_wrdata(path)
    path.write_text("time clk\n0 0\n1e-9 nan\n2e-9 1\n")
    with pytest.raises(MeasurementError, match="NaN"):
        read_wrdata(path)


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("preset = 12\ncode\n")
    with pytest.raises(MeasurementError):
        read_values(path)


def test_post_fails_on_an_empty_run_folder(tmp_path, capsys):
    assert post_main(["convert", "--dir", str(tmp_path)]) == 1
    assert "no conversion" in capsys.readouterr().err


def test_post_prints_the_convert_figures(tmp_path, capsys):
    synthetic(tmp_path / "wave_0", decision_code=533)
    (tmp_path / "values_0").write_text(
        f"vdd = {VDD}\nvddpix = {VDDPIX}\nramp_start = {RAMP_START}\nperiod = {PERIOD}\n"
        "preset = 516\npedestal_mv = 32\npower_uw = 120.5\n"
    )
    assert post_main(["convert", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["code_error_lsb"]) == pytest.approx(1.0, abs=1e-6)
    assert float(printed["power_uw"]) == pytest.approx(120.5)
    assert not math.isnan(float(printed["signal_mv"]))


def dark_folder(tmp_path, clocked_trips, first_pass_trips):
    for index, (clocked, first_pass) in enumerate(zip(clocked_trips, first_pass_trips)):
        synthetic(tmp_path / f"wave_{index}", preset=16, decision_code=32, trip_lsb=clocked, signal_mv=0.0)
        (tmp_path / f"values_{index}").write_text(
            f"vdd = {VDD}\nvddpix = {VDDPIX}\nramp_start = {RAMP_START}\nperiod = {PERIOD}\n"
            f"preset = 16\npedestal_mv = 32\npower_uw = 120.5\nfirst_pass_trip = {first_pass}\n"
        )
    return tmp_path


def test_dark_spread_comes_from_the_clock_off_trips(tmp_path, capsys):
    # Both clocked crossings snapped to the same half period; the clock-off trips differ by 0.28 LSB.
    dark_folder(tmp_path, [31.5, 31.5], [31.62, 31.90])
    assert post_main(["dark", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pixel_spread_lsb"]) == pytest.approx(0.28 / math.sqrt(2), abs=1e-6)
    assert float(printed["column_trip_lsb"]) == pytest.approx(0.0, abs=1e-6)


def test_dark_spread_keeps_its_sign_in_both_orders(tmp_path, capsys):
    dark_folder(tmp_path, [31.0, 32.0], [31.90, 31.62])
    assert post_main(["dark", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pixel_spread_lsb"]) == pytest.approx(-0.28 / math.sqrt(2), abs=1e-6)


def test_dark_without_a_first_pass_trip_fails(tmp_path, capsys):
    dark_folder(tmp_path, [31.5, 31.5], [31.62, 31.90])
    text = (tmp_path / "values_1").read_text()
    (tmp_path / "values_1").write_text(text.replace("first_pass_trip = 31.9\n", ""))
    assert post_main(["dark", "--dir", str(tmp_path)]) == 1


# NOISE


EXTRACTED_CELLS = """\
.subckt pixel3t VDDPIX RST SEL PD COL VSS
X0 source PD VDDPIX VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 PD RST VDDPIX VDDPIX sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X2 COL SEL source VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
Cw0 COL PD 6.14e-18
.ends pixel3t
.subckt colside VDDPIX VSS COL CIN COL_EN IB_COL
X6 CIN enable_d CIN VDDPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X10 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
X11 CIN COL_EN COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
X15 COL enable_n CIN VDDPIX sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
X8 enable_n COL_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
.ends colside
"""

SHOWN = """\
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xpix.x2.msky130_fd_ m.xpix.x1.msky130_fd_ m.xpix.x0.msky130_fd_
      model  xpix.x2:nhv_model.42  xpix.x1:phv_model.49  xpix.x0:nhv_model.49
         gm                 1e-06                 1e-13                 5e-05
       gmbs                 1e-07                 1e-14                 5e-06
        gds                 6e-05                 1e-15                 1e-06
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xcolside.x11.msky130 m.xcolside.x15.msky130 m.xcolside.x1.msky130_
      model  xcolside.x11:nhv_mod  xcolside.x15:phv_mod  xcolside.x1:nhv_mode
         gm                 1e-07                 1e-07                 1e-07
       gmbs                 1e-08                 1e-08                 1e-08
        gds                 3e-05                 1e-05                 1e-09
"""


def noise_folder(tmp_path, select=1e-5, conversion_total=1e-3, corner=100):
    (tmp_path / "noise_values").write_text(
        f"temperature_c = 27\ngain_ramp_to_preamp = 8\nhold_corner_hz = {corner}\n"
    )
    (tmp_path / "cells.spice").write_text(EXTRACTED_CELLS)
    (tmp_path / "devices_op").write_text(SHOWN)
    common = (
        "onoise_total = 1e-3\n"
        "onoise_total.m.xpix.x0.msky130_fd_pr__nfet_g5v0d10v5 = 1e-04\n"
        "onoise_total.m.xpix.x0.msky130_fd_pr__nfet_g5v0d10v5.id = 1e-04\n"
        f"onoise_total.m.xpix.x2.msky130_fd_pr__nfet_g5v0d10v5 = {select}\n"
        "onoise_total.m.xcolside.xinvn.msky130_fd_pr__nfet_g5v0d10v5 = -nan\n"
        "onoise_total.m.xcore.xota.xinp.msky130_fd_pr__nfet_01v8 = 1e-04\n"
        "onoise_total_rvref = 0\n"
        "onoise_total_rvref_thermal = 0\n"
    )
    (tmp_path / "noise_column").write_text(common)
    (tmp_path / "noise_autozero").write_text(common)
    (tmp_path / "noise_conversion").write_text(
        f"onoise_total = {conversion_total}\n"
        f"onoise_total.m.xcore.xpre.xinp.msky130_fd_pr__nfet_01v8 = {conversion_total}\n"
        "onoise_total_r.xcore.xpre.xloadn.rbody = 0\n"
        "onoise_total_r.xcore.xpre.xloadn.rbody_thermal = 0\n"
    )
    return tmp_path


def test_noise_summary_keeps_device_totals_only(tmp_path):
    devices = read_summary(noise_folder(tmp_path) / "noise_column")
    assert "xpix.x0.msky130_fd_pr__nfet_g5v0d10v5" in devices
    assert not any(name.endswith(".id") or name.endswith("_thermal") for name in devices)
    assert math.isnan(devices["xcolside.xinvn.msky130_fd_pr__nfet_g5v0d10v5"])


def test_noise_terms_of_known_values(tmp_path):
    terms, notes = estimate(noise_folder(tmp_path))
    assert terms["ktc_uv"] == pytest.approx(1e6 * math.sqrt(1.380649e-23 * 300.15 * 3 / 0.995e-12), rel=1e-6)
    assert terms["frozen_uv"] == pytest.approx(100.0, rel=1e-6)
    assert terms["decision_uv"] == pytest.approx(125.0, rel=1e-6)
    assert any("xinvn" in note for note in notes)
    assert any("4kT/Ron" in note for note in notes)


def test_digital_noise_drops_the_autozero_terms_and_doubles_the_decision(tmp_path):
    terms, _ = estimate(noise_folder(tmp_path))
    assert terms["readout_dds_uv"] == pytest.approx(math.sqrt(terms["column_uv"] ** 2 + 2 * 125.0 ** 2), rel=1e-6)
    analog = math.sqrt(terms["readout_uv"] ** 2 - terms["ktc_uv"] ** 2 - terms["frozen_uv"] ** 2 + 125.0 ** 2)
    assert terms["readout_dds_uv"] == pytest.approx(analog, rel=1e-6)


def test_noise_finds_the_extracted_devices_by_their_terminals(tmp_path):
    found = roles(noise_folder(tmp_path) / "cells.spice")
    assert found == {"reset": "xpix.x1.", "follower": "xpix.x0.", "select": ["xpix.x2."],
                     "switches": ["xcolside.x11.", "xcolside.x15."]}
    terms, notes = estimate(tmp_path)
    assert any("Ron 1.667e+04 ohm" in note and "xpix.x2." in note for note in notes)
    assert any("Ron 2.5e+04 ohm" in note for note in notes)


def test_noise_takes_the_select_halves_in_parallel(tmp_path):
    folder = noise_folder(tmp_path)
    cells = EXTRACTED_CELLS.replace(
        "Cw0 COL PD", "X3 source SEL COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\nCw0 COL PD")
    (folder / "cells.spice").write_text(cells)
    (folder / "devices_op").write_text(SHOWN + """\
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xpix.x3.msky130_fd_
      model  xpix.x3:nhv_model.42
         gm                 1e-06
       gmbs                 1e-07
        gds                 3e-05
""")
    assert roles(folder / "cells.spice")["select"] == ["xpix.x2.", "xpix.x3."]
    terms, notes = estimate(folder)
    assert any("Ron 1.111e+04 ohm" in note and "xpix.x2. and xpix.x3." in note for note in notes)


def test_noise_refuses_a_pixel_without_a_select(tmp_path):
    folder = noise_folder(tmp_path)
    (folder / "cells.spice").write_text(EXTRACTED_CELLS.replace("X2 COL SEL", "X2 COL VSS"))
    with pytest.raises(MeasurementError, match="no device with the gate on SEL"):
        estimate(folder)


def test_noise_refuses_a_pixel_without_one_follower(tmp_path):
    folder = noise_folder(tmp_path)
    (folder / "cells.spice").write_text(EXTRACTED_CELLS.replace("X0 source PD", "X0 source RST"))
    with pytest.raises(MeasurementError, match="with the gate on .*, not 1"):
        estimate(folder)


def test_noise_refuses_a_device_missing_from_the_operating_point(tmp_path):
    folder = noise_folder(tmp_path)
    (folder / "devices_op").write_text(SHOWN.replace("m.xcolside.x15.msky130", "m.xcolside.x16.msky130"))
    with pytest.raises(MeasurementError, match="xcolside.x15"):
        estimate(folder)


def test_noise_refuses_a_shallow_hold(tmp_path):
    assert estimate(noise_folder(tmp_path, corner=900))[0]["hold_corner_hz"] == 900
    with pytest.raises(MeasurementError, match="corner"):
        estimate(noise_folder(tmp_path, corner=2000))


def test_noise_ignores_the_kit_switch_value(tmp_path):
    low = estimate(noise_folder(tmp_path, select=-1e-3))[0]["column_uv"]
    high = estimate(noise_folder(tmp_path, select=1e-3))[0]["column_uv"]
    assert low == pytest.approx(high, rel=1e-9)


def test_noise_without_a_summary_fails(tmp_path):
    folder = noise_folder(tmp_path)
    (folder / "noise_conversion").write_text("garbled\n")
    with pytest.raises(MeasurementError):
        estimate(folder)
    (folder / "noise_conversion").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        estimate(folder)


def test_swapped_preamp_sign_is_refused(tmp_path):
    setup = synthetic(tmp_path / "wave")
    wave = read_wrdata(tmp_path / "wave")
    wave.columns["pre"] = [-level for level in wave.columns["pre"]]
    with pytest.raises(MeasurementError, match="never crosses"):
        windowed(wave, setup)


def test_swapped_sampling_edge_is_refused(tmp_path):
    setup = synthetic(tmp_path / "wave")
    wave = read_wrdata(tmp_path / "wave")
    wave.columns["az"] = [VDD - level for level in wave.columns["az"]]
    with pytest.raises(MeasurementError, match="never crosses"):
        windowed(wave, setup)


# CONVERGENCE

def test_convergence_flags_a_trip_that_moves():
    loose = [Point(532, 0.40, 500.0), Point(300, 0.10, 268.0)]
    tight = [Point(532, 0.55, 500.1), Point(301, 0.45, 268.0)]
    rows = compare(loose, tight)
    assert [row[5] for row in rows] == [True, False]
    assert rows[1][3] == pytest.approx(0.35)
    assert [row[5] for row in compare(tight, loose)] == [True, False]


def test_convergence_flags_a_signal_that_moves():
    rows = compare([Point(532, 0.4, 500.0)], [Point(532, 0.4, 500.3)])
    assert not rows[0][5]


def test_convergence_refuses_unequal_runs():
    with pytest.raises(MeasurementError):
        compare([Point(532, 0.4, 500.0)], [])


# RIPPLE

def ripple_results(codes, trips):
    from types import SimpleNamespace
    return [(SimpleNamespace(code=code), {"first_pass_trip": trip}) for code, trip in zip(codes, trips)]


def test_ripple_shifts_of_known_runs_in_both_orders():
    from measure.post import ripple
    codes = [531, 531, 532, 531, 530, 531, 531, 534, 531]
    trips = [530.4, 530.5, 531.1, 530.3, 529.6, 530.4, 530.4, 533.2, 530.4]
    figures = ripple(ripple_results(codes, trips))
    assert figures["shift_30mv_lsb"] == 1
    assert figures["shift_100mv_lsb"] == 3
    assert figures["trip_shift_30mv_lsb"] == pytest.approx(0.8)
    assert figures["code_shift_30mv_270deg"] == -1
    reordered = ripple(ripple_results(codes[:1] + codes[1:5][::-1] + codes[5:], trips[:1] + trips[1:5][::-1] + trips[5:]))
    assert reordered["shift_30mv_lsb"] == 1
    assert reordered["trip_shift_30mv_lsb"] == pytest.approx(0.8)


def test_ripple_needs_nine_conversions():
    from measure.post import ripple
    with pytest.raises(MeasurementError):
        ripple(ripple_results([531] * 5, [530.4] * 5))


# GROUND

def test_ground_shifts_of_known_runs_in_both_orders():
    from measure.post import ground
    codes = [531, 528, 531, 533, 532]
    trips = [530.4, 528.1, 530.6, 532.2, 531.1]
    figures = ground(ripple_results(codes, trips))
    assert figures["shift_30mv_lsb"] == 3
    assert figures["code_shift_30mv_0deg"] == -3
    assert figures["code_shift_30mv_180deg"] == 2
    assert figures["trip_shift_30mv_lsb"] == pytest.approx(2.3)
    assert figures["trip_shift_30mv_180deg"] == pytest.approx(1.8)
    assert "shift_100mv_lsb" not in figures
    reordered = ground(ripple_results(codes[:1] + codes[1:][::-1], trips[:1] + trips[1:][::-1]))
    assert reordered["shift_30mv_lsb"] == 3
    assert reordered["code_shift_30mv_0deg"] == 1
    assert reordered["trip_shift_30mv_lsb"] == pytest.approx(2.3)


def test_ground_needs_five_conversions():
    from measure.post import ground
    with pytest.raises(MeasurementError, match="ground bench needs 5"):
        ground(ripple_results([531] * 9, [530.4] * 9))
    with pytest.raises(MeasurementError, match="ground bench needs 5"):
        ground(ripple_results([531] * 4, [530.4] * 4))
