"""ngspice runs of the command benches: decks filled in from signoff's header and netlist, run in batch."""

import re
import resource
import subprocess
from pathlib import Path

from .waveform import MeasurementError

NGSPICE_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                           r"unable to open|undefined parameter|failed!|too (few|many) parameters", re.I)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def deck_text(source, environment, skip_title=False):
    """A deck with the header, the netlist and the project root put in for $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $ROOT."""
    source = Path(source)
    if not source.is_file():
        raise MeasurementError(f"{source} is missing")
    text = source.read_text()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "ROOT"):
        if f"${name}" in text:
            if not environment.get(name):
                raise MeasurementError(f"{source} needs {name}, which is not set")
            text = text.replace(f"${name}", environment[name])
    if skip_title:
        text = text.split("\n", 1)[1]
    return text


def ngspice(deck, folder):
    """Run one deck in batch in its own folder; any error in its log fails the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    found = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if done.returncode or found:
        cause = found[0] if found else f"exit code {done.returncode}"
        raise MeasurementError(f"ngspice in {folder.name}/: {cause}; see {folder / 'run.log'}")
