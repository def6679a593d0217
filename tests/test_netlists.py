import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"
KIT_MOS = re.compile(r"\bsky130_fd_pr__[np]fet\w*\b")
OWN_CELL = re.compile(r"\bcdc_\w+\s*(\s\w+=\S+)*\s*$")


def parameters(line):
    return {name.lower(): value for name, value in re.findall(r"\b(\w+)\s*=\s*(\S+)", line)}


def problems(text):
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line[:1].lower() == "x":
            continue
        words = parameters(line)
        if KIT_MOS.search(line) and "m" in words and words.get("mult") != words["m"]:
            found.append((number, "kit MOS with m= and no equal mult="))
        if OWN_CELL.search(line) and "m" in words:
            found.append((number, "m= on an own subcircuit"))
    return found


def test_every_netlist_is_clean():
    files = sorted(SPICE.glob("*.spice"))
    assert files
    assert {path.name: problems(path.read_text()) for path in files} == {path.name: [] for path in files}


@pytest.mark.parametrize("line, expected", [
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 w=10 l=8 m=4 mult=4", []),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 w=10 l=8 m=4", [(1, "kit MOS with m= and no equal mult=")]),
    ("XM1 d g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=8 m=4 mult=2", [(1, "kit MOS with m= and no equal mult=")]),
    ("XS1 a b c d cdc_tsw m=2", [(1, "m= on an own subcircuit")]),
    ("XS1 a b c d cdc_tsw", []),
])
def test_known_lines(line, expected):
    assert problems(line) == expected
