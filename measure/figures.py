"""Command-line frame shared by the post scripts."""

import argparse
import os
import sys
from pathlib import Path

from .waveform import MeasurementError


def parser(description):
    """An argument parser with the run folder, which defaults to the one signoff gives."""
    result = argparse.ArgumentParser(description=description)
    result.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    return result


def report(arguments, measure):
    """Run a measurement on the run folder and print its notes and figures; non-zero on any failure."""
    if not arguments.dir:
        print("error: no run folder (SIGNOFF_DIR is not set)", file=sys.stderr)
        return 2
    try:
        figures, notes = measure(Path(arguments.dir))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
