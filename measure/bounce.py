"""Code error of the routed counter at transistor level on shared rails against the d_cosim counter on quiet rails."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dataclasses import replace

from .conversion import FULL_SCALE, Setup, column_signal_mv, counter_code, windowed
from .figures import parser, report
from .post import conversions
from .spice import cpu_seconds, deck_text, ngspice
from .waveform import MeasurementError, Waveform, read_wrdata

REFERENCE_DECK = Path("benches/convert.sp")
BOUNCE_DECK = Path("benches/bounce.sp")
COUNTER_NETLIST = Path("build/counter/counter.spice")
MAX_STEP = 20e-9
SAMPLING_TIGHTENING = 10       # reltol and chgtol divided by this up to the counting window
SETTLE_CLOCKS = 3
WINDOW_MARGIN = 4              # codes preloaded before the first-pass trip, in both conversions
WINDOW_LEAD = 1                # clock edges before the preset's own with LOAD high, in both conversions
OWN_BOUNCE_CORNER = "tt"       # the corner of the row on the counter's own bounce


def code_errors(code, signal_mv, reference_code, reference_signal_mv, pedestal_mv):
    """Each conversion's code error against its own column signal, and the shift between the two errors."""
    values = (code, signal_mv, reference_code, reference_signal_mv, pedestal_mv)
    if any(value is None or not math.isfinite(value) for value in values):
        raise MeasurementError(f"a code or column signal is missing: {values}")
    error = code - (signal_mv + pedestal_mv)
    reference_error = reference_code - (reference_signal_mv + pedestal_mv)
    return error, reference_error, abs(error - reference_error)


def window_times(setup, lead=3):
    """Clock start, LOAD edges and end of the clocked window, as the conversion control script places them."""
    preset, start, period = setup.preset, setup.ramp_start, setup.period
    clock = start + (preset - lead) * period - 50e-12
    return {
        "clock": clock,
        "load_on": clock - 5e-9,
        "load_off": start + preset * period + 7e-9,
        "stop": start + (preset + 35) * period,
    }


def header_options(path):
    """Tolerances that signoff's header sets, with ngspice's defaults for those it leaves out."""
    options = {"reltol": 1e-3, "chgtol": 1e-14}
    if not Path(path).is_file():
        raise MeasurementError(f"{path} is missing")
    text = Path(path).read_text()
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() in (".option", ".options"):
            for token in tokens[1:]:
                name, _, value = token.partition("=")
                if name.lower() in options:
                    try:
                        options[name.lower()] = float(value)
                    except ValueError:
                        raise MeasurementError(f"option {token} of {path} cannot be read") from None
    return options


def pass_control(setup, photocurrent, times, core_clocks, counter_clocks, stop, options):
    """Settings of one pass, in a control block that runs before the deck's own. No core clocks holds its clock low."""
    lines = [".control",
             f"alterparam iph_a = {photocurrent:.9e}",
             f"alterparam t_clock = {times['clock'] if core_clocks else 1:.12e}",
             f"alterparam clocks = {core_clocks or 1}",
             f"alterparam t_load_on = {times['load_on']:.12e}",
             f"alterparam t_load_off = {times['load_off']:.12e}",
             f"alterparam counter_clock = {times['clock']:.12e}",
             f"alterparam counter_clocks = {counter_clocks}"]
    lines += [f"alterparam b{bit} = {(setup.preset >> bit) & 1}" for bit in range(10)]
    lines += [f"alterparam bounce_stop = {stop:.12e}", f"alterparam bounce_step = {MAX_STEP}"]
    for name, value in options.items():
        lines += [f"set signoff_{name} = {value:.3e}", f"set sampling_{name} = {value / SAMPLING_TIGHTENING:.3e}"]
    return "\n".join(lines + [".endc"]) + "\n"


def framed(source, environment, note, control=""):
    """A deck behind signoff's header and netlist, with an optional control block ahead of its own."""
    title, body = deck_text(source, environment).split("\n", 1)
    return (f"{title} ({note})\n.include {environment['SIGNOFF_HEADER']}\n.include {environment['SIGNOFF_NETLIST']}\n"
            + control + body)


def transistor_view(wave):
    """The record with the transistor counter's outputs (t0 ... t9, tdone) in place of the d_cosim counter's."""
    columns = dict(wave.columns)
    for bit in range(10):
        columns[f"c{bit}"] = wave[f"t{bit}"]
    columns["done"] = wave["tdone"]
    return Waveform(columns)


def peak_to_peak(wave, name, start, stop):
    values = [wave.at(name, start), wave.at(name, stop)]
    values += [value for time, value in zip(wave.time, wave[name]) if start < time < stop]
    return max(values) - min(values)


def deciding_edge(wave, decision, period, half):
    """The latch's clock edge whose decision the counter took at `decision`."""
    edges = wave.crossings("clk", half, +1, stop=decision - period / 2)
    if not edges:
        raise MeasurementError("no clock edge before the decision")
    return edges[-1]


def count_from_zero(wave, setup):
    """Code of a conversion counted from preset 0, checked against the clock edges up to DEC."""
    half = setup.vdd / 2
    load_fall = wave.crossings("load", half, -1)[-1]
    edges = wave.crossings("clk", half, +1, start=load_fall)
    seen = [edge for edge in edges if wave.at("dec", edge) > half]
    if not edges or wave.at("dec", edges[0]) > half or not seen:
        raise MeasurementError("DEC is high at the first counted edge or never rises")
    decided = setup.preset + edges.index(seen[0])
    read = counter_code(wave)
    if wave.at("done", wave.time[-1]) < 0.5 or read != min(decided, FULL_SCALE):
        raise MeasurementError(f"the counter reads {read}, the clock edges give {decided}")
    return decided, seen[0]


def run_pass(folder, environment, name, control, stop):
    """One pass of the bounce deck, which must reach its stop."""
    ngspice(framed(BOUNCE_DECK, environment, name.replace("_", " "), control), folder / name)
    wave = read_wrdata(folder / name / "wave_0")
    if abs(wave.time[-1] - stop) > 1e-12:
        raise MeasurementError(f"the {name} pass ended at {wave.time[-1]:.6e} s, not at {stop:.6e} s")
    return wave


def measure_from_zero(folder, environment, setup, photocurrent, reference, reference_preamp_mv, options):
    """One converting pass with the transistor counter counting from 0, on the shared rails."""
    zero = replace(setup, preset=0)
    times = window_times(zero, WINDOW_LEAD)
    clocks = round((reference.decision_edge - times["clock"]) / setup.period) + SETTLE_CLOCKS
    stop = times["clock"] + (clocks + 0.5) * setup.period
    control = pass_control(zero, photocurrent, times, clocks, clocks, stop, options)
    wave = transistor_view(run_pass(folder, environment, "from_zero", control, stop))
    code, decision = count_from_zero(wave, zero)
    edge = deciding_edge(wave, decision, setup.period, setup.vdd / 2)
    span = (times["load_off"], decision + setup.period / 2)
    preamp_mv = 1000 * wave.at("preamp_in", edge)
    signal_mv = column_signal_mv(wave, zero)
    error, reference_error, shift = code_errors(code, signal_mv, reference.code, reference.signal_mv,
                                                setup.pedestal_mv)
    return {
        "code": code,
        "reference_code": reference.code,
        "signal_mv": signal_mv,
        "reference_signal_mv": reference.signal_mv,
        "code_error_lsb": error,
        "reference_code_error_lsb": reference_error,
        "code_shift_lsb": shift,
        "vdda_pp_mv": 1000 * peak_to_peak(wave, "vdda", *span),
        "vss_core_pp_mv": 1000 * peak_to_peak(wave, "vss_core", *span),
        "preamp_in_mv": preamp_mv,
        "reference_preamp_in_mv": reference_preamp_mv,
        "preamp_in_shift_mv": preamp_mv - reference_preamp_mv,
    }


def measure_bounce(folder):
    environment = dict(os.environ, ROOT=str(Path.cwd()))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(name):
            raise MeasurementError(f"{name} is not set")
    if not COUNTER_NETLIST.is_file():
        raise MeasurementError(f"{COUNTER_NETLIST} is missing; `make counter-spice` builds it")
    options = header_options(environment["SIGNOFF_HEADER"])
    start_cpu = cpu_seconds()

    # REFERENCE, D_COSIM COUNTER ON QUIET RAILS
    # Both conversions preload the same short window, so the transistor counter clocks few edges and the
    # two decks differ only in their counter and rails.
    margin = f".control\nset window_margin = {WINDOW_MARGIN}\nset window_lead = {WINDOW_LEAD}\n.endc\n"
    ngspice(framed(REFERENCE_DECK, environment, "reference, d_cosim counter on quiet rails", margin),
            folder / "reference")
    (reference, values), = conversions(folder / "reference")
    setup = Setup(vdd=values["vdd"], vddpix=values["vddpix"], ramp_start=values["ramp_start"],
                  period=values["period"], preset=int(round(values["preset"])), pedestal_mv=values["pedestal_mv"])
    photocurrent = values.get("photocurrent")
    if not photocurrent or photocurrent <= 0:
        raise MeasurementError("the reference conversion gives no photocurrent")
    # A convergence record runs the transistor passes at the photocurrent of another run, outside CI,
    # because the reference's calibration lands a little differently at other tolerances.
    if os.environ.get("BOUNCE_PHOTOCURRENT"):
        try:
            photocurrent = float(os.environ["BOUNCE_PHOTOCURRENT"])
        except ValueError:
            raise MeasurementError("BOUNCE_PHOTOCURRENT is not a number") from None
    times = window_times(setup, WINDOW_LEAD)
    period, half = setup.period, setup.vdd / 2
    counted = reference.code - setup.preset
    # Edges from the first loading edge up to the last counting one, so the counter alone counts the same codes
    counter_only_clocks = round((reference.decision_edge - times["clock"]) / period)
    reference_wave = read_wrdata(folder / "reference" / "wave_0")
    reference_edge = deciding_edge(reference_wave, reference.decision_edge, period, half)
    reference_preamp_mv = 1000 * reference_wave.at("preamp_in", reference_edge)

    # COUNT FROM 0, OUTSIDE CI
    if os.environ.get("BOUNCE_FROM_ZERO"):
        figures = measure_from_zero(folder, environment, setup, photocurrent, reference, reference_preamp_mv, options)
        return figures, [f"count from 0 on {BOUNCE_DECK}, {cpu_seconds() - start_cpu:.0f} s of CPU"]

    # CONVERTING PASS AND COUNTER ALONE, SHARED RAILS
    # The converting pass stops a few clocks after the reference's decision rather than at the window's end,
    # because every clock of the transistor counter costs about 25 s of one thread. The pass of the counter
    # alone serves the bounce row, which binds at tt, so it runs at tt only.
    converting_clocks = counter_only_clocks + SETTLE_CLOCKS
    stops = {"converting": times["clock"] + (converting_clocks + 0.5) * period}
    passes = {"converting": pass_control(setup, photocurrent, times, converting_clocks, converting_clocks,
                                         stops["converting"], options)}
    if os.environ.get("SIGNOFF_CORNER") == OWN_BOUNCE_CORNER:
        stops["counter_only"] = reference.decision_edge + period
        passes["counter_only"] = pass_control(setup, photocurrent, times, 0, counter_only_clocks,
                                              stops["counter_only"], options)

    def run(name):
        return run_pass(folder, environment, name, passes[name], stops[name])

    with ThreadPoolExecutor(max_workers=len(passes)) as pool:
        waves = dict(zip(passes, pool.map(run, passes)))

    # TRANSISTOR COUNTER, CONVERTING
    converting_wave = transistor_view(waves["converting"])
    converting = windowed(converting_wave, setup)
    edge = deciding_edge(converting_wave, converting.decision_edge, period, half)
    quiet = times["clock"] - 10e-9
    span = (times["load_off"], converting.decision_edge + period / 2)
    error, reference_error, shift = code_errors(converting.code, converting.signal_mv, reference.code,
                                                reference.signal_mv, setup.pedestal_mv)
    figures = {
        "code": converting.code,
        "reference_code": reference.code,
        "preset": setup.preset,
        "photocurrent_na": 1e9 * photocurrent,
        "signal_mv": converting.signal_mv,
        "reference_signal_mv": reference.signal_mv,
        "code_error_lsb": error,
        "reference_code_error_lsb": reference_error,
        "code_shift_lsb": shift,
        "vdda_pp_mv": 1000 * peak_to_peak(converting_wave, "vdda", *span),
        "vss_core_pp_mv": 1000 * peak_to_peak(converting_wave, "vss_core", *span),
        "vdda_at_sample_mv": 1000 * (converting_wave.at("vdda", edge) - converting_wave.at("vdda", quiet)),
        "vss_core_at_sample_mv": 1000 * (converting_wave.at("vss_core", edge) - converting_wave.at("vss_core", quiet)),
        "preamp_in_mv": 1000 * converting_wave.at("preamp_in", edge),
        "reference_preamp_in_mv": reference_preamp_mv,
    }
    figures["preamp_in_shift_mv"] = figures["preamp_in_mv"] - reference_preamp_mv
    figures["preamp_in_at_reference_edge_mv"] = 1000 * converting_wave.at("preamp_in", reference_edge)

    notes = [f"reference and {len(passes)} passes of {BOUNCE_DECK}",
             f"counting window {span[0] * 1e6:.4f} to {span[1] * 1e6:.4f} us, {counted} edges counted by the reference"]
    if "counter_only" not in passes:
        notes.append(f"{cpu_seconds() - start_cpu:.0f} s of CPU; the counter alone runs at {OWN_BOUNCE_CORNER} only")
        return figures, notes

    # TRANSISTOR COUNTER ALONE, CORE CLOCK HELD
    counter_wave = transistor_view(waves["counter_only"])
    load_fall = counter_wave.crossings("load", half, -1)[-1]
    counter_edges = counter_wave.crossings("clk_counter", half, +1, start=load_fall)
    if counter_wave.crossings("clk", half, +1):
        raise MeasurementError("the core's clock runs in the pass of the counter alone")
    read = counter_code(counter_wave)
    if len(counter_edges) != counted or read != setup.preset + counted:
        raise MeasurementError(f"the counter alone reads {read} after {len(counter_edges)} edges, "
                               f"{setup.preset + counted} after {counted} expected")
    alone = (times["load_off"], reference.decision_edge + period / 2)
    figures["counter_vdda_pp_mv"] = 1000 * peak_to_peak(counter_wave, "vdda", *alone)
    figures["counter_vss_core_pp_mv"] = 1000 * peak_to_peak(counter_wave, "vss_core", *alone)

    notes.append(f"{cpu_seconds() - start_cpu:.0f} s of CPU")
    return figures, notes


def main(argv=None):
    arguments = parser(__doc__).parse_args(argv)
    return report(arguments, measure_bounce)


if __name__ == "__main__":
    sys.exit(main())
