"""Counts of the counter's self-checking testbench and reset test in Icarus, printed as figures."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from .figures import parser, report
from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT_S = 600

# top module in benches/logic, its figure, whether it needs the column model
BENCHES = (
    ("counter_tb", "failures", True),
    ("counter_reset_tb", "reset_unknowns", False),
)


def count(text, name):
    """The count that a testbench prints exactly once as `name = N`."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"the log holds {len(found)} lines of {name}, not one")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise MeasurementError(f"{name} = {value} is not a count")
    return int(value)


def run(command, log, folder):
    try:
        finished = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{Path(command[0]).name} ran past {TIMEOUT_S} s") from None
    log.write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise MeasurementError(f"{Path(command[0]).name} exited with {finished.returncode} (see {log})")
    return finished.stdout


def simulate(top, sources, folder):
    """Compile one testbench with iverilog, run it with vvp and return what it printed."""
    tools = {}
    for tool in ("iverilog", "vvp"):
        tools[tool] = shutil.which(tool)
        if tools[tool] is None:
            raise MeasurementError(f"{tool} is not on PATH")
    for source in sources:
        if not source.is_file():
            raise MeasurementError(f"{source} is missing")
    compiled = folder / f"{top}.vvp"
    run([tools["iverilog"], "-g2012", "-s", top, "-o", str(compiled), *map(str, sources)],
        folder / f"{top}.compile.log", folder)
    return run([tools["vvp"], "-n", str(compiled)], folder / f"{top}.log", folder)


def measure(folder, rtl, model):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures, notes = {}, []
    for top, name, with_model in BENCHES:
        sources = [ROOT / "benches" / "logic" / f"{top}.sv"] + ([model] if with_model else []) + [rtl]
        text = simulate(top, sources, folder)
        figures[name] = count(text, name)
        notes += [f"{top}: {line}" for line in text.splitlines() if line.startswith("checked ")]
        if figures[name]:
            notes.append(f"{top}: each miss is listed in {folder / (top + '.log')}")
    return figures, notes


def main(argv=None):
    arguments_parser = parser(__doc__)
    arguments_parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "counter.sv",
                                  help="counter source, such as a patched copy")
    arguments_parser.add_argument("--model", type=Path, default=ROOT / "model" / "column.sv")
    arguments = arguments_parser.parse_args(argv)
    return report(arguments, lambda folder: measure(folder, arguments.rtl.resolve(), arguments.model.resolve()))


if __name__ == "__main__":
    sys.exit(main())
