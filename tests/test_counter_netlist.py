"""Two extractions of the routed counter's GDS give one netlist, the one that the build wrote."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "counter"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"


def extract(folder):
    """Magic's flat extraction and the netlist script, as scripts/counter_spice.sh runs them."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasurementError("PDK_ROOT is not set")
    folder.mkdir()
    shutil.copy(BUILD / "final.gds", folder / "final.gds")
    with open(folder / "extract.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", f"{pdk}/{MAGICRC}",
                        str(ROOT / "scripts" / "counter_extract.tcl")],
                       cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, check=True)
    subprocess.run([sys.executable, "scripts/counter_netlist.py", "--extracted", str(folder / "extracted.spice"),
                    "--verilog", str(BUILD / "final.v"), "--cells", f"{pdk}/{CELLS}",
                    "--out", str(folder / "counter.spice")], cwd=ROOT, stdout=subprocess.DEVNULL, check=True)
    return folder


def test_two_extractions_give_the_built_netlist(tmp_path):
    for name in ("final.gds", "final.v", "counter.spice"):
        if not (BUILD / name).is_file():
            raise MeasurementError(f"{BUILD / name} is missing: build it with `make counter-spice` first")
    first, second = extract(tmp_path / "first"), extract(tmp_path / "second")

    # Magic's own listing may differ between the two, so only the written netlists must agree
    built = (BUILD / "counter.spice").read_text()
    assert (first / "counter.spice").read_text() == built
    assert (second / "counter.spice").read_text() == built
    assert built.count("\nC") > 1000
