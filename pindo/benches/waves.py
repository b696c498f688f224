# ---------------------------------------------------------------------------
# waves.py  waveforms that ngspice writes with wrdata, and their crossings
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

from pindo.benches.setting import BenchError

# lines for the .control section: one time column, a header of names
WRDATA_SETUP = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7"]


@dataclass(frozen=True)
class Waves:
    names: tuple      # vector names as written, without the time column
    times: tuple
    values: dict      # name -> tuple of volts, one per time

    def __getitem__(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise BenchError(f"no waveform {name!r} (have {', '.join(self.names)})") from None


def wrdata_command(path, vectors):
    return f"wrdata {path} " + " ".join(f"v({vector})" for vector in vectors)


def read_waves(text, vectors, where, axis="time"):
    """Parse wrdata output with one time column and a header line. Every
    row must hold one number a column; times must rise. A short, garbled
    or empty file fails. A DC sweep names its first column v-sweep."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{where}: no waveform written")
    header = lines[0].split()
    expected = [axis, *(f"v({vector})".lower() for vector in vectors)]
    if [name.lower() for name in header] != expected:
        raise BenchError(f"{where}: header {' '.join(header)!r}, expected {' '.join(expected)!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(expected):
            raise BenchError(f"{where}: line {number} has {len(words)} columns, {len(expected)} expected")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{where}: line {number} is not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{where}: line {number} holds a value that is not finite")
        if rows and row[0] < rows[-1][0]:
            raise BenchError(f"{where}: {axis} falls at line {number}")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{where}: {len(rows)} data rows, at least 2 needed")
    columns = list(zip(*rows))
    names = tuple(vectors)
    return Waves(names, columns[0], {name: columns[i + 1] for i, name in enumerate(names)})


def crossings(times, values, level, sense):
    """Times at which the wave crosses level in the given sense ('rise' or
    'fall'), linearly interpolated between samples."""
    if sense not in ("rise", "fall"):
        raise BenchError(f"sense {sense!r} is neither rise nor fall")
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1], values[i]
        if sense == "rise" and before < level <= after or sense == "fall" and before > level >= after:
            share = (level - before) / (after - before)
            found.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return found


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise BenchError(f"time {when:.4g} s is outside the run ({times[0]:.4g} to {times[-1]:.4g} s)")
    for i in range(1, len(times)):
        if times[i] >= when:
            span = times[i] - times[i - 1]
            if span == 0:
                return values[i]
            share = (when - times[i - 1]) / span
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def extreme(times, values, start, stop, greatest):
    """The greatest or least sample between start and stop, with the values
    at both ends, so a narrow window still has an answer."""
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    inside += [value_at(times, values, start), value_at(times, values, stop)]
    return max(inside) if greatest else min(inside)
