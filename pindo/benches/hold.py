# ---------------------------------------------------------------------------
# hold.py  evaluated and unevaluated states held with CLK high
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from pindo.benches.fmax import check_legal, clocking, least_true_vectors, ramp_s, vector_label
from pindo.benches.setting import BenchError
from pindo.benches.waves import WRDATA_SETUP, crossings, extreme, read_waves, wrdata_command
from pindo.characterise.deck import number, pwl
from pindo.characterise.ngspice import run_deck

# the pindo specification, sections 5.3 and 7
NOISE_V       = 0.30       # every data input in part 1
LOW_HOLD_S    = 1e-6       # part 1: X stays below LOW_PCT for this long
HIGH_HOLD_S   = 20e-9      # part 2: X stays above HIGH_PCT this long after data falls
LOW_PCT       = 10
HIGH_PCT      = 90

CLOCK_AT      = 1e-9       # CLK rises after a precharge from the operating point
LATER_AFTER   = 0.5e-9     # the next phase of an unfooted cell rises this long after CLK
FALL_AFTER    = 2e-9       # part 2: data falls this long after CLK rises
MAX_STEP      = {"low": 50e-12, "high": 5e-12, "state": 5e-12}
TIME_STEP     = 1e-12

PARTS = ("low", "high", "state")

WAVE_FILE = "waves.txt"


def step_up(at):
    return [(0, "0"), (at, "0"), (at + ramp_s(), "{vdd}")]


def pulse(rise_at, fall_at):
    ramp = ramp_s()
    return [(0, "0"), (rise_at, "0"), (rise_at + ramp, "{vdd}"), (fall_at, "{vdd}"), (fall_at + ramp, "0")]


def known_part(definition, part):
    if part not in PARTS:
        raise BenchError(f"unknown hold part {part!r}")
    if part == "state" and clocking(definition) != "unfooted":
        raise BenchError(f"{definition.name}: the hold state part is defined for unfooted cells only")


def parts_of(definition):
    return PARTS if clocking(definition) == "unfooted" else PARTS[:2]


def wave_vectors(definition):
    return [*definition.clocks, *definition.inputs, definition.output]


def hold_deck(definition, setting, part, vector=None):
    """Part low: every data input at the noise level while the clocks stay
    high. Part high: the vector's inputs rise with CLK and fall while the
    clocks stay high, so that dyn floats low under the half keeper. Part
    state (unfooted cells): CLK falls with the inputs while the next phase
    stays high, the state in which such a cell holds its output."""
    known_part(definition, part)
    clocks = definition.clocks
    sources = {clocks[0]: pwl(step_up(CLOCK_AT))}
    if len(clocks) > 1:
        sources[clocks[1]] = pwl(step_up(CLOCK_AT + LATER_AFTER))
    last_rise = CLOCK_AT + (LATER_AFTER if len(clocks) > 1 else 0.0)
    fall_at = CLOCK_AT + FALL_AFTER
    if part == "low":
        stop = last_rise + ramp_s() + LOW_HOLD_S
        sources.update({pin: number(NOISE_V) for pin in definition.inputs})
        title = f"{definition.name} hold low at {setting.corner}, inputs at {NOISE_V} V"
    else:
        stop = fall_at + ramp_s() + HIGH_HOLD_S
        sources.update({pin: pwl(pulse(CLOCK_AT, fall_at)) if vector[pin] else "0" for pin in definition.inputs})
        title = f"{definition.name} hold high at {setting.corner}, high {vector_label(definition, vector)}"
    if part == "state":
        sources[clocks[0]] = pwl(pulse(CLOCK_AT, fall_at))
        title = (f"{definition.name} hold state at {setting.corner}, high {vector_label(definition, vector)}, "
                 f"{clocks[0]} falls with the data")
    lines = setting.deck_head(title)
    lines += ["VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    lines += [f"V{pin} {pin} 0 {sources[pin]}" for pin in clocks]
    lines += [f"V{pin} {pin} 0 {sources[pin]}" for pin in definition.inputs]
    lines += [f"XDUT {' '.join(definition.ports)} {definition.name}"]
    lines += [".control", "set num_threads=1", *WRDATA_SETUP,
              f"tran {number(TIME_STEP)} {number(stop)} 0 {number(MAX_STEP[part])}",
              wrdata_command(WAVE_FILE, wave_vectors(definition)),
              ".endc", ".end", ""]
    return "\n".join(lines)


def visited_states(definition, part, vector=None):
    """Logic states of clocks and data that a part passes through, the
    noise level counting as low."""
    low = {pin: 0 for pin in definition.inputs}
    high = low if part == "low" else vector
    if clocking(definition) == "footed":
        (clock,) = definition.clocks
        states = [({clock: 0}, low), ({clock: 1}, high), ({clock: 1}, low)]
    else:
        own, later = definition.clocks
        states = [({own: 0, later: 0}, low), ({own: 1, later: 0}, high), ({own: 1, later: 1}, high)]
        states.append(({own: 0, later: 1}, low) if part == "state" else ({own: 1, later: 1}, low))
    return [{**clock_levels, **data} for clock_levels, data in states]


# ---------------------------------------------------------------------------
# judging
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Part:
    kind: str            # low or high
    name: str            # the kind, with the vector's label for high
    start: float         # held from here
    stop: float
    x_pct: float         # greatest X in part low, least in part high, in % of VDD

    @property
    def passed(self):
        if self.kind == "low":
            return self.x_pct <= LOW_PCT
        if self.kind == "high":
            return self.x_pct >= HIGH_PCT
        raise BenchError(f"unknown hold part {self.kind!r}")


def one_crossing(times, values, level, sense, what):
    found = crossings(times, values, level, sense)
    if len(found) != 1:
        edge = "rising" if sense == "rise" else "falling"
        raise BenchError(f"{what} crosses {level:.3g} V {len(found)} times {edge}, once expected")
    return found[0]


def stays_high(waves, pin, vdd):
    count = len(crossings(waves.times, waves[pin], vdd / 2, "fall"))
    if count:
        raise BenchError(f"{pin} crosses {vdd / 2:.3g} V {count} times falling, never expected")


def judge_low(waves, clock, output, vdd, later=None):
    """From the clock's rise to LOW_HOLD_S after the rise of the next phase
    (unfooted cells), so that both clocks are high for the whole hold."""
    start = one_crossing(waves.times, waves[clock], vdd / 2, "rise", clock)
    stop = start + LOW_HOLD_S
    if later is not None:
        later_rise = one_crossing(waves.times, waves[later], vdd / 2, "rise", later)
        if later_rise < start:
            raise BenchError(f"{later} rises before {clock}")
        for pin in (clock, later):
            stays_high(waves, pin, vdd)
        stop = later_rise + LOW_HOLD_S
    if waves.times[-1] < stop:
        raise BenchError(f"the run ends at {waves.times[-1]:.4g} s, before the hold ends at {stop:.4g} s")
    peak = extreme(waves.times, waves[output], start, stop, greatest=True)
    return Part("low", "low", start, stop, 100 * peak / vdd)


def judge_high(waves, pins, output, vdd, label, name=None):
    """From the last of the pins falling; pins are the vector's high inputs,
    and CLK too in the hold state of an unfooted cell."""
    falls = [one_crossing(waves.times, waves[pin], vdd / 2, "fall", pin) for pin in pins]
    start = max(falls)
    stop = start + HIGH_HOLD_S
    if waves.times[-1] < stop:
        raise BenchError(f"the run ends at {waves.times[-1]:.4g} s, before the hold ends at {stop:.4g} s")
    least = extreme(waves.times, waves[output], start, stop, greatest=False)
    return Part("high", name or f"high {label}", start, stop, 100 * least / vdd)


def part_name(definition, part, vector=None):
    if part == "low":
        return "low"
    name = f"high {vector_label(definition, vector)}"
    return f"{name}, {definition.clocks[0]} low" if part == "state" else name


def run_folder(setting, definition, part, vector=None):
    return setting.folder / ("low" if part == "low" else f"{part}_{vector_label(definition, vector)}")


def run_part(definition, setting, part, vector=None):
    known_part(definition, part)
    name = part_name(definition, part, vector)
    check_legal(definition, visited_states(definition, part, vector), f"hold part {name}")
    folder = run_folder(setting, definition, part, vector)
    run_deck(hold_deck(definition, setting, part, vector), folder)
    path = folder / WAVE_FILE
    if not path.is_file():
        raise BenchError(f"{path}: ngspice wrote no waveform")
    waves = read_waves(path.read_text(), wave_vectors(definition), str(path))
    clock, later = definition.clocks[0], definition.clocks[1] if len(definition.clocks) > 1 else None
    if part == "low":
        return judge_low(waves, clock, definition.output, setting.vdd, later)
    high = [pin for pin in definition.inputs if vector[pin]]
    if later is not None:
        stays_high(waves, later, setting.vdd)
        if part == "high":
            stays_high(waves, clock, setting.vdd)
    if part == "state":
        high.append(clock)
    return judge_high(waves, high, definition.output, setting.vdd, vector_label(definition, vector), name)


def run(definition, setting):
    parts = [run_part(definition, setting, "low")]
    for part in parts_of(definition)[1:]:
        parts += [run_part(definition, setting, part, vector) for vector in least_true_vectors(definition)]
    return parts


def covered(definition, parts):
    """Exactly one part of each name that the cell runs: low, then high and
    (unfooted cells) the hold state for every least true vector."""
    expected = ["low"]
    for part in parts_of(definition)[1:]:
        expected += [part_name(definition, part, vector) for vector in least_true_vectors(definition)]
    names = [part.name for part in parts]
    for name in names:
        if name not in expected:
            raise BenchError(f"{definition.name}: hold part {name!r} is not one the cell runs")
        if names.count(name) > 1:
            raise BenchError(f"{definition.name}: hold part {name!r} is run twice")
    for name in expected:
        if name not in names:
            raise BenchError(f"{definition.name}: hold part {name!r} is not run")


def worst(parts, kind):
    """The part of this kind nearest its limit: the greatest X for low, the
    least for high."""
    chosen = [part for part in parts if part.kind == kind]
    if not chosen:
        raise BenchError(f"no {kind} part was run")
    if kind == "low":
        return max(chosen, key=lambda part: part.x_pct)
    return min(chosen, key=lambda part: part.x_pct)


def report(definition, parts):
    covered(definition, parts)
    low, high = worst(parts, "low"), worst(parts, "high")
    lines = [f"x_peak_pct = {low.x_pct:.4f}", f"x_min_pct = {high.x_pct:.4f}"]
    for part in parts:
        state = "holds" if part.passed else "fails"
        lines.append(f"# {part.name}: X at {part.x_pct:.4f}% of VDD, {state}")
    return lines
