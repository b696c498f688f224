# ---------------------------------------------------------------------------
# hold.py  evaluated and unevaluated states held with CLK high
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from pindo.benches.fmax import least_true_vectors, ramp_s, vector_label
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
FALL_AFTER    = 2e-9       # part 2: data falls this long after CLK rises
MAX_STEP      = {"low": 50e-12, "high": 5e-12}
TIME_STEP     = 1e-12

WAVE_FILE = "waves.txt"


def step_up(at):
    return [(0, "0"), (at, "0"), (at + ramp_s(), "{vdd}")]


def pulse(rise_at, fall_at):
    ramp = ramp_s()
    return [(0, "0"), (rise_at, "0"), (rise_at + ramp, "{vdd}"), (fall_at, "{vdd}"), (fall_at + ramp, "0")]


def hold_deck(definition, setting, part, vector=None):
    """Part low: every data input at the noise level while CLK stays high.
    Part high: the vector's inputs rise with CLK and fall while it stays
    high, so that dyn floats low under the half keeper."""
    clock = definition.clocks[0]
    if part == "low":
        stop = CLOCK_AT + ramp_s() + LOW_HOLD_S
        sources = {pin: number(NOISE_V) for pin in definition.inputs}
        title = f"{definition.name} hold low at {setting.corner}, inputs at {NOISE_V} V"
    elif part == "high":
        fall_at = CLOCK_AT + FALL_AFTER
        stop = fall_at + ramp_s() + HIGH_HOLD_S
        sources = {pin: pwl(pulse(CLOCK_AT, fall_at)) if vector[pin] else "0" for pin in definition.inputs}
        title = f"{definition.name} hold high at {setting.corner}, high {vector_label(definition, vector)}"
    else:
        raise BenchError(f"unknown hold part {part!r}")
    lines = setting.deck_head(title)
    lines += ["VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    lines += [f"V{pin} {pin} 0 {pwl(step_up(CLOCK_AT))}" for pin in definition.clocks]
    lines += [f"V{pin} {pin} 0 {sources[pin]}" for pin in definition.inputs]
    lines += [f"XDUT {' '.join(definition.ports)} {definition.name}"]
    lines += [".control", "set num_threads=1", *WRDATA_SETUP,
              f"tran {number(TIME_STEP)} {number(stop)} 0 {number(MAX_STEP[part])}",
              wrdata_command(WAVE_FILE, [clock, *definition.inputs, definition.output]),
              ".endc", ".end", ""]
    return "\n".join(lines)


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


def judge_low(waves, clock, output, vdd):
    start = one_crossing(waves.times, waves[clock], vdd / 2, "rise", clock)
    stop = start + LOW_HOLD_S
    if waves.times[-1] < stop:
        raise BenchError(f"the run ends at {waves.times[-1]:.4g} s, before the hold ends at {stop:.4g} s")
    peak = extreme(waves.times, waves[output], start, stop, greatest=True)
    return Part("low", "low", start, stop, 100 * peak / vdd)


def judge_high(waves, pins, output, vdd, label):
    falls = [one_crossing(waves.times, waves[pin], vdd / 2, "fall", pin) for pin in pins]
    start = max(falls)
    stop = start + HIGH_HOLD_S
    if waves.times[-1] < stop:
        raise BenchError(f"the run ends at {waves.times[-1]:.4g} s, before the hold ends at {stop:.4g} s")
    least = extreme(waves.times, waves[output], start, stop, greatest=False)
    return Part("high", f"high {label}", start, stop, 100 * least / vdd)


def run_part(definition, setting, part, vector=None):
    label = "low" if part == "low" else f"high_{vector_label(definition, vector)}"
    folder = setting.folder / label
    run_deck(hold_deck(definition, setting, part, vector), folder)
    path = folder / WAVE_FILE
    if not path.is_file():
        raise BenchError(f"{path}: ngspice wrote no waveform")
    clock = definition.clocks[0]
    waves = read_waves(path.read_text(), [clock, *definition.inputs, definition.output], str(path))
    if part == "low":
        return judge_low(waves, clock, definition.output, setting.vdd)
    high = [pin for pin in definition.inputs if vector[pin]]
    return judge_high(waves, high, definition.output, setting.vdd, vector_label(definition, vector))


def run(definition, setting):
    if not definition.footed or len(definition.clocks) != 1:
        raise BenchError(f"{definition.name}: the hold bench is defined for footed cells with one clock")
    parts = [run_part(definition, setting, "low")]
    parts += [run_part(definition, setting, "high", vector) for vector in least_true_vectors(definition)]
    return parts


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
    low, high = worst(parts, "low"), worst(parts, "high")
    lines = [f"x_peak_pct = {low.x_pct:.4f}", f"x_min_pct = {high.x_pct:.4f}"]
    for part in parts:
        state = "holds" if part.passed else "fails"
        lines.append(f"# {part.name}: X at {part.x_pct:.4f}% of VDD, {state}")
    return lines
