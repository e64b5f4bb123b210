"""Column offset by block: dark clock-off trips with mismatch on every block, then on one block at a time."""

import os
import re
import sys
from pathlib import Path

from .figures import parser, report
from .post import conversions
from .spice import cpu_seconds, deck_text, ngspice
from .waveform import MeasurementError, read_values

DECK = Path("benches/offset.sp")
CLOCKED_DECK = Path("benches/offset_clocked.sp")
CLOCKED = ("all", "latch")   # runs that also convert through a clocked window, for the latch's own offset
BLOCKS = ("pixel3t", "colside", "bias", "core")
INNER = ("ota", "preamp", "latch")   # subcircuits of the core's schematic, flat in its extraction
QUIET = ".param mismatch_factor=0"
LOUD = ".param mismatch_factor=1"


def blocks_of(netlist):
    """The blocks that the netlist holds: the four leaf cells, and the core's own blocks where it has them."""
    names = {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", netlist, re.I | re.M)}
    if missing := [block for block in BLOCKS if block not in names]:
        raise MeasurementError(f"the netlist holds no subcircuit {', '.join(missing)}")
    return BLOCKS + tuple(block for block in INNER if block in names)


def quieted(netlist, keep):
    """The netlist with the kit's mismatch on inside the block `keep` alone.

    A parameter set inside a subcircuit reaches the kit's device subcircuits below it, so the kept block sets
    it back to 1 where it sits inside a quieted one. The devices still draw their random numbers, so the kept
    block draws what it draws in the full sample.
    """
    blocks = blocks_of(netlist)
    lines, out = netlist.splitlines(), []
    index = 0
    while index < len(lines):
        line = lines[index]
        out.append(line)
        header = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        index += 1
        if not header:
            continue
        while index < len(lines) and lines[index].startswith("+"):
            out.append(lines[index])
            index += 1
        name = header.group(1).lower()
        if name in blocks:
            out.append(LOUD if name == keep else QUIET)
    return "\n".join(out) + "\n"


def offset_lsb(values):
    try:
        return values["trip_lsb"] - values["signal_mv"] - values["pedestal_mv"]
    except KeyError as missing:
        raise MeasurementError(f"the offset run lacks {missing}") from None


def measure(folder):
    environment = dict(os.environ, ROOT=str(Path.cwd()))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(name):
            raise MeasurementError(f"{name} is not set")
    netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
    start = cpu_seconds()
    decks = {name: deck_text(deck, environment).split("\n", 1) for name, deck in (("open", DECK), ("clocked", CLOCKED_DECK))}
    figures = {}
    for keep in ("all",) + blocks_of(netlist):
        run = folder / keep
        run.mkdir(parents=True, exist_ok=True)
        (run / "netlist.spice").write_text(netlist if keep == "all" else quieted(netlist, keep))
        header = f".include {environment['SIGNOFF_HEADER']}\n.include {run / 'netlist.spice'}\n"
        title, body = decks["open"]
        ngspice(f"{title} ({keep})\n{header}{body}", run)
        values = read_values(run / "offset_values")
        figures[f"offset_{keep}_lsb"] = offset_lsb(values)
        if keep == "all":
            figures["trip_lsb"] = values["trip_lsb"]
        if keep in CLOCKED:
            title, body = decks["clocked"]
            ngspice(f"{title} ({keep})\n{header}{body}", run / "clocked")
            (result, values), = conversions(run / "clocked")
            figures[f"code_offset_{keep}_lsb"] = result.code - result.ideal_code(values["pedestal_mv"])
    notes = ["clock-off trips of a dark pixel less its column signal and the pedestal; each block run keeps the "
             "mismatch of one block and switches it off in the others (the ota, preamp and latch apart only on the core's "
             "schematic)",
             "code_offset_all_lsb is the dark bench's column_trip_lsb of the same sample, from a clocked window, and "
             "code_offset_latch_lsb the same with the latch's mismatch alone, which the clock-off trips cannot show",
             f"{cpu_seconds() - start:.0f} s of CPU"]
    return figures, notes


def main(argv=None):
    return report(parser(__doc__).parse_args(argv), measure)


if __name__ == "__main__":
    sys.exit(main())
