"""The co-simulated counter keeps every bit across ngspice's reset (the deck is tests/cases/counter_resets.sp)."""

import re
from pathlib import Path

from measure.conversion import counter_code
from measure.spice import deck_text, ngspice
from measure.waveform import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
RUNS = 300


def test_every_run_ends_on_its_preset_plus_two(tmp_path):
    library = ROOT / "build" / "rtl" / "counter_cosim.so"
    if not library.is_file():
        raise MeasurementError(f"{library} is missing: build it with `make rtl` first")
    ngspice(deck_text(ROOT / "tests" / "cases" / "counter_resets.sp", {"ROOT": str(ROOT)}), tmp_path)
    lines = (tmp_path / "presets.txt").read_text().splitlines()
    presets = {}
    for line in lines:
        match = re.fullmatch(r"run (\d+) preset (\d+)", line.strip())
        assert match, f"unparsed line in presets.txt: {line!r}"
        presets[int(match[1])] = int(match[2])
    assert sorted(presets) == list(range(RUNS))
    wrong = []
    for run, preset in presets.items():
        code = counter_code(read_wrdata(tmp_path / f"run_{run}"))
        if code != min(preset + 2, 1023):
            wrong.append(f"run {run}: preset {preset}, code {code}")
    assert not wrong, f"{len(wrong)} of {RUNS} runs ended on a wrong code: " + "; ".join(wrong[:5])
