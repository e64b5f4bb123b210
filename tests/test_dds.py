import pytest

from measure.dds import Timing, dds_dark, first_pass, main as dds_main, windowed
from measure.waveform import MeasurementError, read_wrdata

VDD = 1.8
VDDPIX = 3.3
PERIOD = 10e-9
ZERO_START = 4.8e-6
RAMP_START = 7.1e-6
HOLD, AUTOZERO, ENABLE, HOLD2 = 4.4e-6, 4.5e-6, 5.55e-6, 6.6e-6
RESET, RESTORE = 5.6e-6, 6.75e-6
SETUP = Timing(vdd=VDD, vddpix=VDDPIX, zero_start=ZERO_START, ramp_start=RAMP_START, period=PERIOD,
               preset=32, pedestal_mv=32.0)


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def column(t, signal_mv):
    return 1.5 if t < RESET else 1.5 + signal_mv / 1000


def col_enable(t):
    return VDDPIX if t < HOLD or ENABLE <= t < HOLD2 else 0.0


def preamp(t, zero_trip, main_trip):
    """Rising through 0 at each trip, low again once the zero ramp returns to its top."""
    zero = ZERO_START + zero_trip * PERIOD
    main = RAMP_START + main_trip * PERIOD
    if t < ZERO_START + 66 * PERIOD:
        return max(-1.0, min(1.0, (t - zero) / PERIOD))
    return max(-1.0, min(1.0, (t - main) / PERIOD))


def first_record(path, zero_trip=37.4, main_trip=538.2, signal_mv=500.0, bump_mv=0.0, az_fall=AUTOZERO):
    """A clock-off pass with known trips; AOUT sits 20 mV below VTRIP except while the column is reset."""
    end = RAMP_START + (main_trip + 64) * PERIOD
    times = [k * PERIOD for k in range(int(end / PERIOD) + 1)]
    rows = []
    for t in times:
        margin = 0.25 if ENABLE <= t < RESTORE else -0.02
        if RAMP_START - 2 * PERIOD <= t < RAMP_START:
            margin += bump_mv / 1000
        rows.append([t, preamp(t, zero_trip, main_trip), margin, column(t, signal_mv), col_enable(t),
                     VDD if t < az_fall else 0.0])
    write(path, ["pre", "preamp_in", "col", "col_en", "az"], rows)
    return {"first_pass_zero_trip": zero_trip, "first_pass_main_trip": main_trip}


def window_values(zero_start, main_start, preset=32):
    return {"zero_window_start": zero_start, "main_window_start": main_start,
            "preload": preset + main_start - zero_start}


def windowed_record(path, zero_decision=38, main_decision=540, signal_mv=500.0, zero_start=21, main_start=522,
                    counter_offset=0, up_in_zero=False, clear_on_high_clock=False):
    """Both windows clocked, with a counter that follows the edges; counter_offset spoils its final code."""
    zero_edges = [ZERO_START + (zero_start - 3 + k) * PERIOD - 50e-12 for k in range(36)]
    main_edges = [RAMP_START + (main_start - 3 + k) * PERIOD - 50e-12 for k in range(40)]
    load = (zero_edges[0] - 5e-9, ZERO_START + zero_start * PERIOD + 7e-9)
    clear = (main_edges[0] - 5e-9, RAMP_START + main_start * PERIOD + 7e-9)
    if clear_on_high_clock:
        clear = (clear[0], clear[1] - 5e-9)
    zero_dec = ZERO_START + zero_decision * PERIOD - 3e-9
    main_dec = RAMP_START + main_decision * PERIOD - 3e-9
    preload = 32 + main_start - zero_start
    end = RAMP_START + (main_start + 35) * PERIOD

    # COUNTER EVENTS
    events, count, done = [], 0, False
    for edge in zero_edges + main_edges:
        dec = zero_dec < edge < ENABLE or main_dec < edge
        if load[0] < edge < load[1]:
            count, done = preload, False
        elif clear[0] < edge < clear[1]:
            done = False
        elif not done:
            if dec:
                done = True
            else:
                count += 1 if edge > ENABLE else -1
        events.append((edge + 50e-12, count, done))

    def state(t):
        current, finished = 0, False
        for when, value, stopped in events:
            if t >= when:
                current, finished = value, stopped
        if t > main_edges[-1]:
            current += counter_offset
        return max(0, min(1023, current)), finished

    def clock(t):
        for edge in zero_edges + main_edges:
            if edge - 0.05e-9 <= t <= edge + 4.95e-9:
                return VDD
        return 0.0

    grid = set(k * 10e-9 for k in range(int(end / 10e-9)))
    for edge in zero_edges + main_edges:
        grid.update(edge + offset for offset in (-0.1e-9, 0.0, 0.1e-9, 4.9e-9, 5.1e-9))
    for when in load + clear + (zero_dec, main_dec):
        grid.update((when - 0.1e-9, when + 0.1e-9))
    grid.update((HOLD - 1e-9, HOLD + 1e-9, HOLD2 - 1e-9, HOLD2 + 1e-9, AUTOZERO - 1e-9, AUTOZERO + 1e-9))
    rows = []
    for t in sorted(grid):
        code, finished = state(t)
        in_load = t < 10e-9 or load[0] <= t < load[1]
        in_clear = clear[0] <= t < clear[1]
        dec = VDD if zero_dec <= t < ENABLE or main_dec <= t else 0.0
        up = VDD if t >= ENABLE or up_in_zero else 0.0
        rows.append([t, clock(t), VDD if in_load else 0.0, VDD if in_clear else 0.0, up,
                     VDD if in_load or in_clear else 0.0, dec, column(t, signal_mv), VDD if t < AUTOZERO else 0.0,
                     col_enable(t), 0.0, float(finished)] + [float(code >> bit & 1) for bit in range(10)])
    write(path, ["clk", "load", "clear", "up", "latch_load", "dec", "col", "az", "col_en", "pre", "done"]
          + [f"c{bit}" for bit in range(10)], rows)
    return window_values(zero_start, main_start)


# CLOCK-OFF PASS

def test_trips_signal_and_margin_of_a_known_pass(tmp_path):
    values = first_record(tmp_path / "first", zero_trip=37.4, main_trip=538.2, signal_mv=500.0)
    trips = first_pass(read_wrdata(tmp_path / "first"), SETUP, values)
    assert trips.zero_lsb == pytest.approx(37.4, abs=1e-6)
    assert trips.main_lsb == pytest.approx(538.2, abs=1e-6)
    assert trips.signal_mv == pytest.approx(500.0, abs=1e-6)
    assert trips.aout_margin_mv == pytest.approx(20.0, abs=1e-6)


def test_aout_above_vtrip_after_the_clear_fails(tmp_path):
    values = first_record(tmp_path / "first", bump_mv=25.0)
    with pytest.raises(MeasurementError, match="AOUT reaches VTRIP"):
        first_pass(read_wrdata(tmp_path / "first"), SETUP, values)


def test_autozero_before_the_first_col_en_fall_fails(tmp_path):
    values = first_record(tmp_path / "first", az_fall=HOLD - 0.05e-6)
    with pytest.raises(MeasurementError, match="AZ does not fall between"):
        first_pass(read_wrdata(tmp_path / "first"), SETUP, values)


def test_trip_that_parts_from_the_deck_fails(tmp_path):
    values = first_record(tmp_path / "first")
    values["first_pass_main_trip"] += 1
    with pytest.raises(MeasurementError, match="first_pass_main_trip"):
        first_pass(read_wrdata(tmp_path / "first"), SETUP, values)


def test_swapped_preamp_sign_fails(tmp_path):
    values = first_record(tmp_path / "first")
    wave = read_wrdata(tmp_path / "first")
    wave.columns["pre"] = [-level for level in wave.columns["pre"]]
    with pytest.raises(MeasurementError):
        first_pass(wave, SETUP, values)


def test_dark_offsets_and_gain_of_known_trips(tmp_path):
    first_record(tmp_path / "dark", zero_trip=37.0, main_trip=39.5, signal_mv=0.5)
    first_record(tmp_path / "lit", zero_trip=37.2, main_trip=532.7, signal_mv=490.0)
    found = [({"level_mv": level}, SETUP, first_pass(read_wrdata(tmp_path / name), SETUP), None)
             for level, name in ((0, "dark"), (500, "lit"))]
    figures = dds_dark(found)
    assert figures["offset_lsb"] == pytest.approx(2.0, abs=1e-6)
    assert figures["analog_offset_lsb"] == pytest.approx(7.0, abs=1e-6)
    assert figures["gain_code_per_mv"] == pytest.approx((495.5 - 2.5) / 489.5, abs=1e-9)
    swapped = [({"level_mv": level}, SETUP, row[2], None) for level, row in zip((500, 0), found)]
    with pytest.raises(MeasurementError, match="above dark"):
        dds_dark(swapped)


# WINDOWS

def test_code_of_known_windows(tmp_path):
    values = windowed_record(tmp_path / "wave", zero_decision=38, main_decision=540)
    result = windowed(read_wrdata(tmp_path / "wave"), SETUP, values)
    assert result.zero_code == 37
    assert result.main_code == 539
    assert result.code == 32 + 539 - 37
    assert result.signal_mv == pytest.approx(500.0, abs=1e-6)


def test_counter_that_disagrees_with_the_edges_fails(tmp_path):
    values = windowed_record(tmp_path / "wave", counter_offset=2)
    with pytest.raises(MeasurementError, match="clock edges give"):
        windowed(read_wrdata(tmp_path / "wave"), SETUP, values)


def test_wrong_preload_fails(tmp_path):
    values = windowed_record(tmp_path / "wave")
    values["preload"] += 1
    with pytest.raises(MeasurementError, match="preload"):
        windowed(read_wrdata(tmp_path / "wave"), SETUP, values)


def test_zero_decision_outside_its_window_fails(tmp_path):
    values = windowed_record(tmp_path / "wave", zero_decision=60)
    with pytest.raises(MeasurementError, match="zero window"):
        windowed(read_wrdata(tmp_path / "wave"), SETUP, values)


def test_counting_up_in_the_zero_window_fails(tmp_path):
    values = windowed_record(tmp_path / "wave", up_in_zero=True)
    with pytest.raises(MeasurementError, match="counts up"):
        windowed(read_wrdata(tmp_path / "wave"), SETUP, values)


def test_clear_falling_with_clock_high_fails(tmp_path):
    values = windowed_record(tmp_path / "wave", clear_on_high_clock=True)
    with pytest.raises(MeasurementError, match="CLK is high"):
        windowed(read_wrdata(tmp_path / "wave"), SETUP, values)


# POST

def test_post_fails_on_an_empty_or_garbled_run_folder(tmp_path, capsys):
    assert dds_main(["dds", "--dir", str(tmp_path)]) == 1
    (tmp_path / "values_0").write_text("vdd = 1.8\nperiod = garbled\n")
    assert dds_main(["dds", "--dir", str(tmp_path)]) == 1
    assert "not numeric" in capsys.readouterr().err


def test_post_needs_the_dark_and_full_scale_checks(tmp_path, capsys):
    common = (f"vdd = {VDD}\nvddpix = {VDDPIX}\nzero_start = {ZERO_START}\nramp_start = {RAMP_START}\n"
              f"period = {PERIOD}\ndigital_preset = 32\npedestal_mv = 32\n")
    trips = first_record(tmp_path / "first_0")
    values = windowed_record(tmp_path / "wave_0")
    lines = common + "level_mv = 500\n" + "".join(f"{name} = {value}\n" for name, value in {**trips, **values}.items())
    (tmp_path / "values_0").write_text(lines)
    assert dds_main(["dds", "--dir", str(tmp_path)]) == 1
    assert "0 mV" in capsys.readouterr().err
    for index, level in ((1, 0), (2, 990)):
        trips = first_record(tmp_path / f"first_{index}")
        (tmp_path / f"values_{index}").write_text(
            common + f"level_mv = {level}\n" + "".join(f"{name} = {value}\n" for name, value in trips.items()))
    assert dds_main(["dds", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "code = 534" in printed
    assert "code_error_lsb = 2" in printed
