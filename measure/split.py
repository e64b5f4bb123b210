"""Conversion bench whose conversions run as separate ngspice processes, then are measured together."""

import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .figures import parser, report
from .post import BENCHES, conversions
from .spice import cpu_seconds, deck_text, ngspice
from .waveform import MeasurementError

WORKERS = 5
LEVELS = re.compile(r"^compose levels values((?:\s+[-+0-9.eE]+)+)\s*$", re.M)


def conversion_count(text):
    """Conversions that a deck asks for: its levels vector less the unused last entry."""
    found = LEVELS.findall(text)
    if len(found) != 1:
        raise MeasurementError("the deck must give its levels in exactly one 'compose levels values' line")
    count = len(found[0].split()) - 1
    if count < 1:
        raise MeasurementError("the deck asks for no conversion")
    return count


def span_deck(title, body, environment, index):
    """The deck behind signoff's header and netlist, limited to conversion `index`."""
    return (f"{title} (conversion {index})\n"
            f".include {environment['SIGNOFF_HEADER']}\n.include {environment['SIGNOFF_NETLIST']}\n"
            f".control\nset first_conversion = {index}\nset last_conversion = {index}\n.endc\n"
            + body)


def run_split(bench, folder, environment):
    """Each conversion in a folder of its own, then its values and waveform moved into the run folder."""
    source = Path("benches") / f"{bench}.sp"
    text = deck_text(source, environment)
    title, body = text.split("\n", 1)
    count = conversion_count(body)

    def one(index):
        ngspice(span_deck(title, body, environment, index), folder / f"conversion_{index}")
        return index

    with ThreadPoolExecutor(max_workers=min(WORKERS, count)) as pool:
        list(pool.map(one, range(count)))
    for index in range(count):
        for stem in ("values", "wave"):
            produced = folder / f"conversion_{index}" / f"{stem}_{index}"
            if not produced.is_file():
                raise MeasurementError(f"conversion {index} left no {produced.name}")
            shutil.move(produced, folder / produced.name)
    return count


def measure_split(bench, folder):
    environment = dict(os.environ, ROOT=str(Path.cwd()))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(name):
            raise MeasurementError(f"{name} is not set")
    start = cpu_seconds()
    count = run_split(bench, folder, environment)
    figures = BENCHES[bench](conversions(folder))
    notes = [f"{count} conversions of benches/{bench}.sp in separate processes, {cpu_seconds() - start:.0f} s of CPU"]
    return figures, notes


def main(argv=None):
    arguments_parser = parser(__doc__)
    arguments_parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = arguments_parser.parse_args(argv)
    return report(arguments, lambda folder: measure_split(arguments.bench, folder))


if __name__ == "__main__":
    sys.exit(main())
