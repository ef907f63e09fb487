"""Block netlists chosen by tools/run_deck.py when it runs extracted blocks."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import run_deck  # noqa: E402

DECK = """bench
.include spice/hoist_sizes.spice
.include spice/hoist_ls.spice
.include spice/hoist_array.spice
.include spice/hoist_prebias.spice
.include spice/hoist_core.spice
.include spice/hoist_dac.spice
.end
"""


def includes(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith(".include") and "hoist" in line]


def test_extracted_blocks_replace_schematics(tmp_path):
    (tmp_path / "hoist_core.spice").write_text("* core\n")
    (tmp_path / "hoist_ls.spice").write_text("* shifter\n")
    names = includes(run_deck.prepare(DECK, "tt", 27, {"vdd": 3.3}, extracted=tmp_path))
    assert names[0].endswith("spice/hoist_sizes.spice")
    assert names[1] == str(tmp_path / "hoist_ls.spice")
    # the array and the pre-bias are inside the extracted core
    assert names[2] == str(tmp_path / "hoist_core.spice")
    assert names[3].endswith("spice/hoist_dac.spice")
    assert len(names) == 4


def test_schematics_without_extraction(tmp_path):
    names = includes(run_deck.prepare(DECK, "tt", 27, {"vdd": 3.3}, extracted=tmp_path))
    assert [Path(name).name for name in names] == [
        "hoist_sizes.spice", "hoist_ls.spice", "hoist_array.spice", "hoist_prebias.spice",
        "hoist_core.spice", "hoist_dac.spice"]
    assert includes(run_deck.prepare(DECK, "tt", 27, {"vdd": 3.3})) == names
