"""Production trim of TRIM_GAIN and TRIM_OFFSET from codes read at two sensor states."""

import argparse
import csv
import io
import sys
from dataclasses import dataclass

FULL_SCALE = 256
GAIN_CODES = range(256)
OFFSET_CODES = range(-64, 64)
COLUMNS = ("kx", "trim_gain", "trim_offset", "code", "err")
# Two states can't see the transfer's bow, so the search takes the code at Kx = 0 to lie this far above
# the line through them. It was set from second differences of -0.6 LSB (model) and -0.73 LSB
# (transistors) at typical; after the later charge fixes these read -0.46 and -0.28 LSB.
BOW = 0.3


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Reading:
    kx: float
    trim_gain: int
    trim_offset: int
    code: int
    err: int = 0

    @property
    def n1(self):
        return t1_clocks(self.trim_gain)

    @property
    def n2(self):
        return FULL_SCALE + self.trim_offset - self.code


@dataclass(frozen=True)
class Line:
    slope: float
    latency: float


@dataclass(frozen=True)
class Result:
    trim_gain: int
    trim_offset: int
    lines: dict
    errors: dict


def t1_clocks(trim_gain):
    return (448 + trim_gain) / 2


def read_codes(text, source="codes"):
    rows = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise TrimError(f"{source}: no readings")
    header = [word.strip() for word in rows[0].split(",")]
    if tuple(header) != COLUMNS:
        raise TrimError(f"{source}: the first line must be {','.join(COLUMNS)}, not {rows[0]!r}")
    readings = []
    for number, row in enumerate(csv.reader(io.StringIO("\n".join(rows[1:]))), start=2):
        if len(row) != len(COLUMNS):
            raise TrimError(f"{source}: line {number} has {len(row)} fields, not {len(COLUMNS)}: {','.join(row)!r}")
        try:
            kx = float(row[0])
            gain, offset, code, err = (int(word) for word in row[1:])
        except ValueError:
            raise TrimError(f"{source}: line {number} is not a reading: {','.join(row)!r}") from None
        if not -1 < kx < 1 or gain not in GAIN_CODES or offset not in OFFSET_CODES or not -256 <= code <= 255 or err not in (0, 1):
            raise TrimError(f"{source}: line {number} is out of range: {','.join(row)!r}")
        readings.append(Reading(kx, gain, offset, code, err))
    return readings


def fit_state(readings):
    """Least-squares N2 = slope * N1 + latency over one state's readings."""
    points = [(reading.n1, reading.n2) for reading in readings]
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise TrimError(f"state Kx = {readings[0].kx:g} was read at one T1 length only, so slope and latency can't be told apart")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return Line(slope, mean_y - slope * mean_x)


def trim(readings, bow=BOW):
    bad = [reading for reading in readings if reading.err or reading.code in (-256, 255)]
    if bad:
        raise TrimError(f"{len(bad)} reading(s) flagged ERR or saturated, first at Kx = {bad[0].kx:g}, TRIM_GAIN {bad[0].trim_gain}")
    states = sorted({reading.kx for reading in readings})
    if len(states) != 2:
        raise TrimError(f"the trim needs exactly two sensor states, found {len(states)}: {states}")
    lines = {kx: fit_state([reading for reading in readings if reading.kx == kx]) for kx in states}
    low, high = states
    if lines[low].slope <= lines[high].slope:
        raise TrimError("N2 does not fall with Kx: the converter's slope is reversed or the states are mislabelled")

    def line_at(kx):
        share = (kx - low) / (high - low)
        return Line(*(getattr(lines[low], part) * (1 - share) + getattr(lines[high], part) * share for part in ("slope", "latency")))

    judged = {kx: line_at(kx) for kx in sorted({low, high, 0.0})}

    def predicted(gain, offset, kx):
        line = judged[kx]
        between = bow if low < kx < high else 0.0
        return FULL_SCALE + offset - (line.slope * t1_clocks(gain) + line.latency) - FULL_SCALE * kx + between

    # the worst of both states and of zero, then the offset at zero
    best = None
    for gain in GAIN_CODES:
        for offset in OFFSET_CODES:
            errors = {kx: predicted(gain, offset, kx) for kx in judged}
            score = (round(max(map(abs, errors.values())), 9), abs(errors[0.0]))
            if best is None or score < best[0]:
                best = (score, gain, offset, errors)
    _, gain, offset, errors = best
    return Result(gain, offset, lines, errors)


def report(result):
    lines = [f"trim_gain = {result.trim_gain}", f"trim_offset = {result.trim_offset}"]
    for kx, line in result.lines.items():
        lines.append(f"# Kx {kx:+g}: N2 = {line.slope:.5f} * N1 + {line.latency:.3f}")
    for kx, error in result.errors.items():
        lines.append(f"# predicted mean error at Kx {kx:+g}: {error:+.3f} LSB")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find TRIM_GAIN and TRIM_OFFSET from codes read at two sensor states.")
    parser.add_argument("codes", help="CSV with columns " + ",".join(COLUMNS))
    parser.add_argument("-o", "--output", help="file for the two trim codes")
    parser.add_argument("--bow", type=float, default=BOW, help=f"transfer's bow at Kx = 0 in LSB (default {BOW})")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.codes) as handle:
            text = handle.read()
        result = trim(read_codes(text, arguments.codes), arguments.bow)
    except (OSError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    text = report(result)
    if arguments.output:
        with open(arguments.output, "w") as handle:
            handle.write(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
