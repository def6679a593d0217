import re
from pathlib import Path
from typing import NamedTuple, Optional

import pytest

from impcdc import logic

ROOT = Path(__file__).resolve().parent.parent
CASES_FILE = ROOT / "tests/cases/logic_cases.csv"
COLUMNS = ("trim_gain", "trim_offset", "first_high", "t1_halves", "n2", "code", "err")


class Case(NamedTuple):
    trim_gain: int
    trim_offset: int
    first_high: Optional[int]
    t1_halves: int
    n2: int
    code: int
    err: int


def read_cases(text, source="cases"):
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, line) for number, line in lines if line and not line.startswith("#")]
    if not lines or tuple(lines[0][1].split(",")) != COLUMNS:
        raise ValueError(f"{source}: the first line must be {','.join(COLUMNS)}")

    cases = []
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{source}: line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        values = []
        for column, field in zip(COLUMNS, fields):
            if column == "first_high" and field == "none":
                values.append(None)
            elif re.fullmatch(r"-?[0-9]+", field):
                values.append(int(field))
            else:
                raise ValueError(f"{source}: line {number} has {field!r} for {column}")
        cases.append(Case(*values))
    if not cases:
        raise ValueError(f"{source}: no cases")
    return cases


CASES = read_cases(CASES_FILE.read_text(), CASES_FILE.name)


# shared cases
@pytest.mark.parametrize("case", CASES, ids=lambda case: ",".join(map(str, case[:3])))
def test_case(case):
    assert logic.t1_half_clocks(case.trim_gain) == case.t1_halves
    assert logic.n2_count(case.first_high) == case.n2
    assert logic.result(case.n2, case.trim_offset) == (case.code, case.err)


def test_cases_cover_the_corners():
    offsets = {case.trim_offset for case in CASES}
    gains = {case.trim_gain for case in CASES}
    assert {-64, 63} <= offsets and min(offsets) < 0 < max(offsets)
    assert {0, 1, 255} <= gains
    assert any(case.code == 255 and case.err for case in CASES)
    assert any(case.code == -256 and case.err and case.n2 < logic.N2_MAX for case in CASES)
    assert any(case.n2 < logic.N2_MIN for case in CASES)
    assert any(case.first_high is None for case in CASES)
    assert any(-200 < case.code < 200 and not case.err for case in CASES)


# garbled files
GOOD = "trim_gain,trim_offset,first_high,t1_halves,n2,code,err\n64,0,300,512,300,-44,0\n"


def test_good_text_reads():
    assert read_cases("# comment\n" + GOOD) == [Case(64, 0, 300, 512, 300, -44, 0)]


@pytest.mark.parametrize("text", [
    GOOD.replace("first_high", "evaluation"),
    GOOD.replace("trim_gain,", ""),
    GOOD.replace("-44", "-44.0"),
    GOOD.replace(",300,512", ",3OO,512"),
    GOOD.replace(",0\n", ",\n"),
    GOOD.replace("512,300", "512,none"),
    GOOD.replace(",-44,0", ",-44"),
    GOOD.splitlines()[0],
    "",
])
def test_garbled_text_raises(text):
    with pytest.raises(ValueError):
        read_cases(text)


def test_constants_match_the_rtl():
    rtl = (ROOT / "rtl/cdc_ctrl.sv").read_text()
    found = dict(re.findall(r"localparam logic \[9:0\] (\w+)\s*=\s*10'd(\d+);", rtl))
    assert len(found) == 9
    for name, value in found.items():
        assert getattr(logic, name) == int(value), name


# known answers
def test_offset_moves_code_one_for_one():
    low, _ = logic.result(300, 0)
    high, _ = logic.result(300, 10)
    assert high - low == 10
    assert logic.preset(-64) == 192 and logic.preset(63) == 319


def test_n2_lowers_code_one_for_one():
    assert logic.result(301, 0)[0] - logic.result(300, 0)[0] == -1


def test_gain_adds_half_clocks():
    assert logic.t1_half_clocks(66) - logic.t1_half_clocks(64) == 2
    assert logic.t1_half_clocks(65) - logic.t1_half_clocks(64) == 1
    assert logic.t1_half_clocks(64) == 512


def test_n2_is_the_evaluation_number():
    assert [logic.n2_count(evaluation) for evaluation in (0, 1, 299, 300, 1022)] == [0, 1, 299, 300, 1022]
    assert logic.n2_count(1023) == logic.n2_count(1024) == logic.n2_count(None) == logic.N2_MAX


def test_abort_reports_a_time_out():
    assert logic.result(300, 0, aborted=True) == (-256, 1)
    assert logic.result(300, 63, aborted=True) == logic.result(logic.N2_MAX, 63)


@pytest.mark.parametrize("call", [
    lambda: logic.preset(64),
    lambda: logic.preset(-65),
    lambda: logic.t1_half_clocks(256),
    lambda: logic.t1_half_clocks(-1),
    lambda: logic.n2_count(-1),
    lambda: logic.result(1024, 0),
    lambda: logic.result(-1, 0),
])
def test_out_of_range_raises(call):
    with pytest.raises(ValueError):
        call()
