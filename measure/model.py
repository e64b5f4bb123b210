"""Model bench: parameters from block runs, the model's full-ramp transfer, and its gain against the transistors."""

import math
import os
import subprocess
import sys
from pathlib import Path

from .figures import parser, report
from .linearity import gain
from .noise import estimate
from .post import conversions
from .spice import cpu_seconds, deck_text, ngspice
from .waveform import MeasurementError, read_values

DECKS = Path("benches/model")
NOISE_DECK = Path("benches/noise.sp")
MODEL_SOURCES = ("model/column_tb.sv", "model/column.sv", "rtl/counter.sv")
FULL_SCALE = 1023
TRANSISTOR_LEVELS = 4
LEVEL_SPAN_MV = 600     # least spread of the lowest and highest transistor levels
STEP_MV = 0.05          # column signal step of the full-ramp sweep
SEED = 1
RIPPLE_MV = 30.0        # the specification's ripple, at the phase where it moves the trip most
RIPPLE_PHASE_DEG = 90.0
SAMPLING_LEVELS = 11
SAMPLING_LAG_LIMIT_MV = 20
STEP_SPAN_MV = 500      # least spread of the two CIN differences of the step run
FIRST_CODE_LIMIT = 32   # code of a zero column signal, the pedestal


# SIMULATIONS

def block_runs(folder, environment):
    """Gains, supply path and pedestal from the core in the conversion phase."""
    ngspice(deck_text(DECKS / "block.sp", environment), folder)
    return read_values(folder / "block_values")


def latch_runs(folder, environment):
    ngspice(deck_text(DECKS / "latch.sp", environment), folder)
    return read_values(folder / "latch_values")


def step_runs(folder, environment, latch):
    """Ramp fall at the comparator's trip against CIN's change, from a clock-off run of the core at two levels."""
    try:
        offset = latch["comparator_offset_mv"]
    except KeyError as missing:
        raise MeasurementError(f"the latch run lacks {missing}") from None
    control = f".control\nset trip_offset_mv = {offset:.6f}\n.endc\n"
    title, body = deck_text(DECKS / "steps.sp", environment).split("\n", 1)
    ngspice(f"{title}\n{control}{body}", folder)
    return large_signal(read_steps(folder / "steps_values"))


def read_pairs(table):
    """Pairs of numbers, one a line below a header line, from a table that a block run wrote."""
    if not table.is_file():
        raise MeasurementError(f"{table} is missing")
    pairs = []
    for number, line in enumerate(table.read_text().splitlines()[1:], start=2):
        try:
            first, second = map(float, line.split())
        except ValueError:
            raise MeasurementError(f"line {number} of {table} is not a pair of numbers: {line!r}") from None
        if not (math.isfinite(first) and math.isfinite(second)):
            raise MeasurementError(f"line {number} of {table} is not a pair of numbers: {line!r}")
        pairs.append((first, second))
    return pairs


def read_steps(table):
    """Pairs of CIN difference and ramp fall at the trip (mV) from the step run's table, checked."""
    pairs = read_pairs(table)
    if len(pairs) != 2:
        raise MeasurementError(f"{table} holds {len(pairs)} levels, not 2")
    return pairs


def large_signal(pairs):
    """Ratio of the ramp's fall to CIN's change between two levels, and the fall that a zero change gives."""
    (cin_low, fall_low), (cin_high, fall_high) = sorted(pairs)
    if cin_high - cin_low < STEP_SPAN_MV:
        raise MeasurementError(f"the step run's CIN differences {cin_low:.1f} and {cin_high:.1f} mV lie less than "
                               f"{STEP_SPAN_MV} mV apart")
    ratio = (fall_high - fall_low) / (cin_high - cin_low)
    if not 0.5 < ratio < 2:
        raise MeasurementError(f"the ramp falls {ratio:.4f} mV for each mV of CIN, which is no conversion")
    return {"ratio": ratio, "intercept_mv": fall_low - ratio * cin_low}


def noise_runs(folder, environment):
    """The noise bench's own deck behind the header and netlist, and its readout noise estimate."""
    title = "model noise: readout noise at the column line, an estimate from .noise plus kT/C\n"
    includes = f".include {environment['SIGNOFF_HEADER']}\n.include {environment['SIGNOFF_NETLIST']}\n"
    ngspice(title + includes + deck_text(NOISE_DECK, environment, skip_title=True), folder)
    terms, _ = estimate(folder, environment["SIGNOFF_NETLIST"])
    return terms


def sampling_runs(folder, environment):
    """Column signal against the difference that CIN carries onto C1, at levels over the range."""
    ngspice(deck_text(DECKS / "sampling.sp", environment), folder)
    table = folder / "sampling_values"
    return table, read_sampling(table)


def read_sampling(table):
    """Pairs of column signal and CIN difference (mV) from the sampling run's table, checked."""
    pairs = read_pairs(table)
    if len(pairs) < SAMPLING_LEVELS:
        raise MeasurementError(f"{table} holds {len(pairs)} levels, not {SAMPLING_LEVELS}")
    if any(second[0] <= first[0] for first, second in zip(pairs, pairs[1:])):
        raise MeasurementError(f"the column signals of {table} do not rise")
    if pairs[0][0] > 0:
        raise MeasurementError(f"the lowest column signal of {table} is {pairs[0][0]:g} mV, above zero")
    if any(abs(sampled - column) > SAMPLING_LAG_LIMIT_MV for column, sampled in pairs):
        raise MeasurementError(f"CIN leaves the column by more than {SAMPLING_LAG_LIMIT_MV} mV in {table}")
    return pairs


def transistor_runs(folder, environment):
    """Whole column at four levels: column signals and counter codes of windowed conversions."""
    ngspice(deck_text(DECKS / "conversion.sp", environment), folder)
    results = conversions(folder)
    if len(results) != TRANSISTOR_LEVELS:
        raise MeasurementError(f"the conversion deck gave {len(results)} conversions, not {TRANSISTOR_LEVELS}")
    levels = [result.signal_mv for result, _ in results]
    if any(second <= first for first, second in zip(levels, levels[1:])):
        raise MeasurementError(f"the column signals {', '.join(f'{level:.1f}' for level in levels)} mV do not rise")
    if levels[-1] - levels[0] < LEVEL_SPAN_MV:
        raise MeasurementError(f"the column signals {levels[0]:.1f} and {levels[-1]:.1f} mV lie less than {LEVEL_SPAN_MV} mV apart")
    return levels, [result.code for result, _ in results]


# MODEL PARAMETERS

def parameters(block, latch, noise, steps):
    """Parameters of column_model from the block runs, each in the unit that its name gives.

    The ramp's gain and the supply path are small-signal, from the core's .ac runs. The signal's gain and the
    offset come from the step run, whose ratio of the ramp's fall to CIN's change is large-signal and holds
    the ota's tracking error at AZ falling and the auto-zero gate's injection, which no .ac run sees.
    """
    try:
        gain_signal_ac = block["gain_signal"]
        gain_ramp = block["gain_ramp"]
        supply = block["supply_to_comparator"]
        delay = latch["delay_ns"]
        noise_uv = noise["readout_uv"]
        ratio, intercept = steps["ratio"], steps["intercept_mv"]
    except KeyError as missing:
        raise MeasurementError(f"a block run lacks {missing}") from None
    if gain_signal_ac <= 0 or gain_ramp <= 0:
        raise MeasurementError(f"AOUT must fall with CIN and rise with the ramp's fall, and the gains are "
                               f"{gain_signal_ac:g} from CIN and {gain_ramp:g} from RAMP, not both positive")
    if ratio <= 0:
        raise MeasurementError(f"the ramp's fall must grow with CIN's change, and its ratio is {ratio:g}")
    if not 0 < delay < 10:
        raise MeasurementError(f"a comparator delay of {delay:g} ns does not fit one clock period")
    gain_signal = ratio * gain_ramp
    return {
        "GAIN_SIGNAL": gain_signal,
        "GAIN_RAMP": gain_ramp,
        "OFFSET_MV": intercept / ratio,
        "NOISE_UV": noise_uv,
        "SUPPLY_GAIN": supply / gain_signal,
        "RIPPLE_MV": RIPPLE_MV,
        "RIPPLE_PHASE_DEG": RIPPLE_PHASE_DEG,
        "DELAY_NS": delay,
        "SEED": SEED,
    }


# FULL-RAMP TRANSFER

def read_transfer(text):
    """The testbench's (signal in mV, code) pairs, checked against the count and step that it announces."""
    header, pairs = {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        try:
            if sep:
                header[name.strip()] = float(value)
                continue
            signal, code = line.split()
            pairs.append((float(signal), int(code)))
        except ValueError:
            raise MeasurementError(f"line {number} of the model's output is not a signal and a code: {line!r}") from None
    try:
        step, count = header["step_mv"], int(header["conversions"])
    except KeyError as missing:
        raise MeasurementError(f"the model's output lacks {missing}") from None
    if len(pairs) != count:
        raise MeasurementError(f"the model converted {len(pairs)} of {count} signals")
    for (first, _), (second, _) in zip(pairs, pairs[1:]):
        if abs(second - first - step) > 1e-3 * step:
            raise MeasurementError(f"the sweep steps from {first} to {second} mV, not by {step} mV")
    if any(not 0 <= code <= FULL_SCALE for _, code in pairs):
        raise MeasurementError("a code lies outside 0 to 1023")
    return pairs


def transitions(pairs):
    """Transition level into each code entered within an even sweep, from its code density.

    The transition into code k lies where the sweep has given k codes below it. The sweep starts at the lowest
    column signal that the column side gives, inside a code, so the codes up to the first one have no
    transition in it and stand as None.
    """
    if len(pairs) < 2:
        raise MeasurementError("the sweep holds fewer than two conversions")
    step = pairs[1][0] - pairs[0][0]
    if step <= 0:
        raise MeasurementError("the sweep does not rise")
    first = pairs[0][1]
    if pairs[-1][1] != FULL_SCALE or first > FIRST_CODE_LIMIT:
        raise MeasurementError(f"the codes run from {first} to {pairs[-1][1]}, and must rise from "
                               f"{FIRST_CODE_LIMIT} or less to {FULL_SCALE}")
    if any(second[1] < first_pair[1] for first_pair, second in zip(pairs, pairs[1:])):
        raise MeasurementError("the codes of the sweep do not rise")
    counts = [0] * (FULL_SCALE + 1)
    for _, code in pairs:
        counts[code] += 1
    if missing := [code for code in range(first, FULL_SCALE + 1) if not counts[code]]:
        raise MeasurementError(f"{len(missing)} codes never occur, the first {missing[0]}")
    levels, below = [None] * (first + 1), counts[first]
    for code in range(first + 1, FULL_SCALE + 1):
        levels.append(pairs[0][0] + (below - 0.5) * step)
        below += counts[code]
    return levels


def lowest_code(levels):
    """The first code whose lower transition lies inside the sweep."""
    return next(code for code, level in enumerate(levels) if level is not None)


def linearity(pairs):
    """DNL and end-point INL in LSB and the gain in code/mV over the sweep.

    Code 1023 runs past the top of the range, so the widths are those of the whole codes below it.
    """
    levels = transitions(pairs)
    low = lowest_code(levels)
    lsb = (levels[FULL_SCALE] - levels[low]) / (FULL_SCALE - low)
    dnl = [(levels[code + 1] - levels[code]) / lsb - 1 for code in range(low, FULL_SCALE)]
    inl = [(levels[code] - levels[low]) / lsb - (code - low) for code in range(low, FULL_SCALE + 1)]
    return {"dnl_lsb": max(map(abs, dnl)), "inl_lsb": max(map(abs, inl)), "gain_code_per_mv": 1 / lsb,
            "dnl": dnl, "inl": inl, "first_code": low}


def code_at(levels, signal_mv):
    """Code of a column signal, interpolated between the transition levels."""
    low = lowest_code(levels)
    if not levels[low] <= signal_mv < levels[FULL_SCALE]:
        raise MeasurementError(f"{signal_mv:.1f} mV lies outside the model's sweep")
    code = max(k for k in range(low, FULL_SCALE + 1) if levels[k] <= signal_mv)
    return code + (signal_mv - levels[code]) / (levels[code + 1] - levels[code])


def model_code(levels, signal_mv):
    """The model's whole code at a column signal."""
    return int(code_at(levels, signal_mv) // 1)


def gain_between(pairs, low_mv, high_mv):
    """The model's gain between two column signals, in code/mV."""
    levels = transitions(pairs)
    return (code_at(levels, high_mv) - code_at(levels, low_mv)) / (high_mv - low_mv)


def option(name, value):
    if isinstance(value, float):
        return f"-Pcolumn_tb.{name}={value:.9g}"
    return f"-Pcolumn_tb.{name}={value}"


def run_model(folder, values, sampling_file):
    """Compile the testbench with the parameters and sweep the full ramp.

    The sweep runs without the noise draw. A transition level is where half the codes of a noisy input lie
    above it, which is the noise-free transition, while the code density of one noisy sweep at 20 steps a
    code carried 0.45 LSB of counting statistics into the DNL.
    """
    folder.mkdir(parents=True, exist_ok=True)
    settings = dict(values, NOISE_UV=0.0, STEP_MV=STEP_MV)
    options = [option(name, value) for name, value in settings.items()]
    build = ["iverilog", "-g2012", "-s", "column_tb", "-o", str(folder / "column_tb.vvp"), *options, *MODEL_SOURCES]
    compiled = subprocess.run(build, capture_output=True, text=True)
    if compiled.returncode:
        raise MeasurementError(f"iverilog: {compiled.stderr.strip() or compiled.stdout.strip()}")
    run = subprocess.run(["vvp", "-n", str(folder / "column_tb.vvp"), f"+sampling={Path(sampling_file).resolve()}"],
                         capture_output=True, text=True)
    (folder / "transfer").write_text(run.stdout)
    if run.returncode:
        said = (run.stdout + run.stderr).strip().splitlines()
        said = [line for line in said if "FATAL" in line] or said
        raise MeasurementError(f"vvp stopped with exit code {run.returncode}: {said[-1] if said else 'no output'}")
    return read_transfer(run.stdout)


def write_linearity(path, result):
    """DNL and INL of every whole code of the sweep, for the datasheet's plot."""
    lines = ["code dnl_lsb inl_lsb"]
    low = result["first_code"]
    for code in range(low, FULL_SCALE):
        lines.append(f"{code} {result['dnl'][code - low]:.5f} {result['inl'][code - low]:.5f}")
    path.write_text("\n".join(lines) + "\n")


# BENCH

def agreement_pct(model_gain, transistor_gain):
    if transistor_gain <= 0 or model_gain <= 0:
        raise MeasurementError("a conversion gain is not positive")
    return 100 * abs(model_gain / transistor_gain - 1)


def measure(folder):
    environment = dict(os.environ, ROOT=str(Path.cwd()))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(name):
            raise MeasurementError(f"{name} is not set")
    times, figures = {}, {}

    def timed(label, work, *arguments):
        start = cpu_seconds()
        result = work(*arguments)
        times[label] = cpu_seconds() - start
        return result

    block = timed("block", block_runs, folder / "block", environment)
    latch = timed("latch", latch_runs, folder / "latch", environment)
    steps = timed("steps", step_runs, folder / "steps", environment, latch)
    noise = timed("noise", noise_runs, folder / "noise", environment)
    sampling_file, sampling = timed("sampling", sampling_runs, folder / "sampling", environment)
    values = parameters(block, latch, noise, steps)
    levels, codes = timed("transistors", transistor_runs, folder / "conversion", environment)
    transistor_gain = gain([levels[0], levels[-1]], [codes[0], codes[-1]])
    transfer = timed("model", run_model, folder / "model", values, sampling_file)
    result = linearity(transfer)
    model_gain = gain_between(transfer, levels[0], levels[-1])
    model_codes = [model_code(transitions(transfer), level) for level in levels]
    write_linearity(folder / "model" / "linearity", result)

    figures["gain_agreement_pct"] = agreement_pct(model_gain, transistor_gain)
    figures["code_difference_lsb"] = max(abs(model - transistor) for model, transistor in zip(model_codes, codes))
    figures["gain_model_code_per_mv"] = model_gain
    figures["gain_transistor_code_per_mv"] = transistor_gain
    figures["gain_full_ramp_code_per_mv"] = result["gain_code_per_mv"]
    figures["dnl_lsb"] = result["dnl_lsb"]
    figures["sweep_first_code"] = result["first_code"]
    figures["inl_lsb"] = result["inl_lsb"]
    figures["sampling_lag_worst_mv"] = max((sampled - column for column, sampled in sampling), key=abs)
    for name, value in values.items():
        figures[name.lower()] = value
    figures["hold_corner_hz"] = block["hold_corner_hz"]
    figures["ratio_large_signal"] = steps["ratio"]
    figures["ratio_small_signal"] = block["gain_signal"] / block["gain_ramp"]
    for index, (level, code, model) in enumerate(zip(levels, codes, model_codes), start=1):
        figures[f"signal_{index}_mv"] = level
        figures[f"code_transistors_{index}"] = code
        figures[f"code_model_{index}"] = model
    notes = ["model parameters from block runs at this corner, transistor codes from the counter at four levels",
             "the transistor gain is read between the lowest and highest level, and the model's between the same two "
             "column signals, from its noise-free full-ramp transfer",
             "code_difference_lsb is the largest difference between the transistors' code and the model's at the same "
             "column signal",
             f"DNL and INL are resolved to the sweep step, {STEP_MV} mV, over the codes from sweep_first_code to "
             "full scale, the sweep starting at the lowest column signal of the sampling table",
             "noise_uv is the readout noise estimate from .noise plus kT/C, without the photodiode's reset noise"]
    notes += [f"{label} took {seconds:.1f} s of CPU" for label, seconds in times.items()]
    return figures, notes


def main(argv=None):
    return report(parser(__doc__).parse_args(argv), measure)


if __name__ == "__main__":
    sys.exit(main())
