# ---------------------------------------------------------------------------
# fmax.py  highest clock rate at which evaluate and precharge both complete
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from pindo.benches.setting import BenchError
from pindo.benches.waves import WRDATA_SETUP, Waves, crossings, read_waves, value_at, wrdata_command
from pindo.characterise.arcs import evaluate, input_vectors
from pindo.characterise.deck import Point, number, pwl
from pindo.characterise.ngspice import run_deck

# the pindo specification, section 5.3
LOW_GHZ       = 0.1
HIGH_GHZ      = 10.0
STEPS         = 12
LOAD_F        = 10e-15
SLEW_S        = 40e-12      # 20 to 80%, as the kit's Liberty measures slews
EVALUATE_PCT  = 90          # X rises to this share of VDD in the evaluate window
DYN_PCT       = 90          # dyn rises to this share in the precharge window
LOW_PCT       = 10          # and X falls to this one
CYCLES        = 3           # evaluate and precharge windows judged at each rate
TIME_STEP     = 1e-12
MAX_STEP      = 1e-12       # converged delays at the bench's 10 fF

WAVE_FILE = "waves.txt"

# how each high data input is driven
CASES = ("falling", "held")


def ramp_s():
    return Point(SLEW_S * 1e9, LOAD_F * 1e12).ramp


# ---------------------------------------------------------------------------
# kinds of cell and their legal states
# ---------------------------------------------------------------------------

def clocking(definition):
    """'footed' for a footed cell that precharges while its one clock is
    low, 'unfooted' for an unfooted cell that precharges only while its own
    clock and the next phase are both low."""
    clocks = definition.clocks
    if definition.footed and len(clocks) == 1:
        if definition.clock_states(True) == [{clocks[0]: 0}]:
            return "footed"
    elif not definition.footed and len(clocks) == 2:
        if definition.clock_states(True) == [{clocks[0]: 0, clocks[1]: 0}]:
            return "unfooted"
    raise BenchError(f"{definition.name}: the benches are defined for footed cells with one clock and "
                     f"unfooted cells with two, each precharging only while every clock is low")


def next_clock(definition):
    """The next phase of an unfooted cell, whose fall opens its precharge;
    None for a footed cell."""
    return definition.clocks[1] if clocking(definition) == "unfooted" else None


def cases(definition):
    """Held data would stay high while both clocks of an unfooted cell are
    low, which its pipeline never does, so such a cell runs the falling
    case alone."""
    return CASES if clocking(definition) == "footed" else ("falling",)


def check_case(definition, case):
    known_case(case)
    if case not in cases(definition):
        raise BenchError(f"{definition.name}: the {case} case is defined for footed cells only")


def state_text(levels):
    return " ".join(f"{pin}={bit}" for pin, bit in levels.items())


def check_legal(definition, states, what):
    """Every logic state that a stimulus passes through must be legal for
    the cell."""
    for levels in states:
        if not definition.is_legal(levels):
            raise BenchError(f"{definition.name}: {what} passes through the illegal state {state_text(levels)}")


def visited_states(definition, vector, case):
    low = {pin: 0 for pin in definition.inputs}
    clocks = definition.clocks
    if clocking(definition) == "footed":
        states = [({clocks[0]: 0}, low), ({clocks[0]: 1}, vector)]
        if case == "held":
            states.append(({clocks[0]: 0}, vector))
    else:
        own, later = clocks
        states = [({own: 0, later: 0}, low), ({own: 1, later: 0}, vector),
                  ({own: 1, later: 1}, vector), ({own: 0, later: 1}, low)]
    return [{**clock_levels, **data} for clock_levels, data in states]


# ---------------------------------------------------------------------------
# input vectors: each least set of high inputs that makes the function true
# ---------------------------------------------------------------------------

def least_true_vectors(definition):
    """The vectors whose high inputs make the function true while no vector
    with fewer of them does: one per branch of the pull-down network, each
    evaluating through that branch alone."""
    tree = definition.function_tree
    true = [levels for levels in input_vectors(list(definition.inputs)) if evaluate(tree, levels)]
    highs = [frozenset(pin for pin, bit in levels.items() if bit) for levels in true]
    least = [levels for levels, high in zip(true, highs) if not any(other < high for other in highs)]
    if not least:
        raise BenchError(f"{definition.name}: the function {definition.function} is never true")
    return least


def vector_label(definition, vector):
    return "_".join(pin for pin in definition.inputs if vector[pin])


def high_pins(definition, vector):
    return ", ".join(pin for pin in definition.inputs if vector[pin]) or "none"


# ---------------------------------------------------------------------------
# deck at one rate
# ---------------------------------------------------------------------------

def clock_wave(period, lag=0.0):
    """A 50% clock that starts low for half a period, so that the first
    window after the operating point is an evaluate window. The next phase
    of an unfooted cell is the same wave, lag seconds later."""
    ramp = ramp_s()
    width = period / 2 - ramp
    if width <= 0:
        return None
    delay = period / 2 + lag
    return f"PULSE(0 {{vdd}} {number(delay)} {number(ramp)} {number(ramp)} {number(width)} {number(period)})"


def stop_time(period):
    # the clock's rise after the last precharge window, past its 50% point
    return period / 2 + CYCLES * period + ramp_s()


def known_case(case):
    if case not in CASES:
        raise BenchError(f"unknown fmax case {case!r}, expected {' or '.join(CASES)}")


def data_wave(case, period):
    """A high data input. Falling: it rises and falls with CLK, as the output
    of a domino gate of the same phase. Held: it rises with the first CLK
    edge and stays high to the end of the run, as an input from the other
    phase of an overlapped pipeline may do. The precharge then also charges
    the foot node through the input device."""
    known_case(case)
    if case == "falling":
        return clock_wave(period)
    rise = period / 2
    return pwl([(0, "0"), (rise, "0"), (rise + ramp_s(), "{vdd}")])


def wave_vectors(definition):
    return [*definition.clocks, definition.output, "xdut.dyn"]


def clock_waves(definition, ghz):
    """Each clock's source. The next phase of an unfooted cell lags by a
    quarter period, which also leaves a quarter period for its precharge,
    so a rate at which that quarter is shorter than an edge is not run."""
    period = 1e-9 / ghz
    wave = clock_wave(period)
    if wave is None:
        raise BenchError(f"{ghz:.4g} GHz: a half period is shorter than the clock's edge")
    waves = {definition.clocks[0]: wave}
    later = next_clock(definition)
    if later is not None:
        if period / 4 <= ramp_s():
            raise BenchError(f"{ghz:.4g} GHz: a quarter period is shorter than the clock's edge")
        waves[later] = clock_wave(period, lag=period / 4)
    return waves


def fmax_deck(definition, setting, ghz, vector, case):
    check_case(definition, case)
    period = 1e-9 / ghz
    waves = clock_waves(definition, ghz)
    data = data_wave(case, period)
    lines = setting.deck_head(f"{definition.name} fmax at {setting.corner}, {ghz:.6g} GHz, "
                              f"{case} case, high {high_pins(definition, vector)}")
    lines += ["VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    for pin in definition.clocks:
        lines.append(f"V{pin} {pin} 0 {waves[pin]}")
    for pin in definition.inputs:
        lines.append(f"V{pin} {pin} 0 {data if vector[pin] else '0'}")
    lines += [f"CLOAD {definition.output} 0 {number(LOAD_F)}"]
    lines += [f"XDUT {' '.join(definition.ports)} {definition.name}"]
    lines += [".control", "set num_threads=1", *WRDATA_SETUP,
              f"tran {number(TIME_STEP)} {number(stop_time(period))} 0 {number(MAX_STEP)}",
              wrdata_command(WAVE_FILE, wave_vectors(definition)),
              ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# windows
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    kind: str            # evaluate or precharge
    index: int
    start: float
    stop: float
    used: dict           # what -> seconds from the window's start, None where not reached

    @property
    def passed(self):
        return all(value is not None for value in self.used.values())

    @property
    def worst(self):
        """The part that took longest, failures first, with its time."""
        failed = [what for what, value in self.used.items() if value is None]
        if failed:
            return failed[0], None
        what = max(self.used, key=lambda key: self.used[key])
        return what, self.used[what]


def reached(times, values, level, sense, start, stop):
    """Seconds from start to the last crossing inside the window, if the
    wave is still past the level at its end; None otherwise. A wave that
    crosses, falls back and crosses again is timed from its last crossing."""
    inside = [when for when in crossings(times, values, level, sense) if start < when <= stop]
    if not inside:
        return None
    end = value_at(times, values, stop)
    held = end >= level if sense == "rise" else end <= level
    return inside[-1] - start if held else None


def clock_edges(waves, clock, vdd, rise_count, fall_count):
    times, wave = waves.times, waves[clock]
    rises = crossings(times, wave, vdd / 2, "rise")
    falls = crossings(times, wave, vdd / 2, "fall")
    if len(rises) != rise_count or len(falls) != fall_count:
        raise BenchError(f"{clock} crosses VDD/2 {len(rises)} times rising and {len(falls)} times "
                         f"falling, {rise_count} and {fall_count} expected")
    return rises, falls


def clock_windows(waves, clock, vdd, later=None):
    """Evaluate windows from clock rising to clock falling. A footed cell
    precharges from clock falling to its next rise, an unfooted one from
    the fall of the next phase (later) to that rise."""
    rises, falls = clock_edges(waves, clock, vdd, CYCLES + 1, CYCLES)
    for k in range(CYCLES):
        if not rises[k] < falls[k] < rises[k + 1]:
            raise BenchError(f"{clock} edges out of order in cycle {k}")
    evaluate_windows = [(rises[k], falls[k]) for k in range(CYCLES)]
    if later is None:
        return evaluate_windows, [(falls[k], rises[k + 1]) for k in range(CYCLES)]

    later_rises, later_falls = clock_edges(waves, later, vdd, CYCLES, CYCLES)
    for k in range(CYCLES):
        if not rises[k] < later_rises[k] < falls[k] < later_falls[k] < rises[k + 1]:
            raise BenchError(f"{later} edges out of order against {clock} in cycle {k}")
    return evaluate_windows, [(later_falls[k], rises[k + 1]) for k in range(CYCLES)]


def judge_windows(waves, clock, output, vdd, later=None):
    times = waves.times
    x, dyn = waves[output], waves["xdut.dyn"]
    evaluate_windows, precharge_windows = clock_windows(waves, clock, vdd, later)
    windows = []
    for k, (start, stop) in enumerate(evaluate_windows):
        used = {"X": reached(times, x, vdd * EVALUATE_PCT / 100, "rise", start, stop)}
        windows.append(Window("evaluate", k, start, stop, used))
    for k, (start, stop) in enumerate(precharge_windows):
        used = {"dyn": reached(times, dyn, vdd * DYN_PCT / 100, "rise", start, stop),
                "X": reached(times, x, vdd * LOW_PCT / 100, "fall", start, stop)}
        windows.append(Window("precharge", k, start, stop, used))
    return windows


def delays(waves, clock, output, vdd, later=None):
    """50% delays in every cycle: CLK rising to X rising (evaluate) and CLK
    falling to X falling (precharge), the worst of the cycles for each. An
    unfooted cell's precharge delay runs from the fall of the next phase."""
    evaluate_windows, precharge_windows = clock_windows(waves, clock, vdd, later)
    times, x = waves.times, waves[output]
    found = {}
    for name, windows, sense in (("evaluate", evaluate_windows, "rise"),
                                 ("precharge", precharge_windows, "fall")):
        values = []
        for start, stop in windows:
            used = reached(times, x, vdd / 2, sense, start, stop)
            if used is None:
                raise BenchError(f"X does not cross VDD/2 in the {name} window at {start:.4g} s")
            values.append(used)
        found[name] = max(values)
    return found


# ---------------------------------------------------------------------------
# trials and the search
# ---------------------------------------------------------------------------

@dataclass
class Trial:
    ghz: float
    windows: list = field(default_factory=list)
    note: str = ""       # why a rate failed without a run
    waves: Waves = None  # the run's waveforms, for the settled delays

    @property
    def passed(self):
        return not self.note and bool(self.windows) and all(window.passed for window in self.windows)

    def worst(self, kind):
        """The window of this kind that took longest and the part that set
        it, with its time in seconds; a failed window first, with None."""
        windows = [window for window in self.windows if window.kind == kind]
        if not windows:
            raise BenchError(f"{self.ghz:.4g} GHz: no {kind} window judged")
        for window in windows:
            if not window.passed:
                return window, window.worst[0], None
        chosen = max(windows, key=lambda window: window.worst[1])
        return chosen, chosen.worst[0], chosen.worst[1]

    def failed_kinds(self):
        """Each failed window kind with its parts, in the order evaluate,
        precharge: for example 'precharge (X)'."""
        found = []
        for kind in ("evaluate", "precharge"):
            parts = []
            for window in self.windows:
                if window.kind == kind:
                    parts += [what for what, used in window.used.items() if used is None and what not in parts]
            if parts:
                found.append(f"{kind} ({', '.join(parts)})")
        return found


def bisect(judge, low=LOW_GHZ, high=HIGH_GHZ, steps=STEPS):
    """A fixed count of bisection steps between low and high. judge(ghz)
    returns a Trial. The low bound must pass; the result is the highest rate
    that passed and the lowest that failed (None if none failed)."""
    if not 0 < low < high:
        raise BenchError(f"search bounds {low} to {high} GHz are not increasing and positive")
    first = judge(low)
    if not first.passed:
        raise BenchError(f"the cell fails at {low} GHz, the bottom of the search "
                         f"({', '.join(first.failed_kinds()) or first.note})")
    passing, failing = first, None
    top = high
    for _ in range(steps):
        trial = judge((passing.ghz + top) / 2)
        if trial.passed:
            passing = trial
        else:
            failing, top = trial, trial.ghz
    return first, passing, failing


def run_folder(setting, definition, vector, case, ghz):
    return setting.folder / f"{case}_{vector_label(definition, vector)}_{ghz:.6f}GHz"


def run_trial(definition, setting, ghz, vector, case):
    check_case(definition, case)
    try:
        text = fmax_deck(definition, setting, ghz, vector, case)
    except BenchError as error:
        return Trial(ghz, note=str(error))
    folder = run_folder(setting, definition, vector, case, ghz)
    run_deck(text, folder)
    path = folder / WAVE_FILE
    if not path.is_file():
        raise BenchError(f"{path}: ngspice wrote no waveform")
    waves = read_waves(path.read_text(), wave_vectors(definition), str(path))
    windows = judge_windows(waves, definition.clocks[0], definition.output, setting.vdd, next_clock(definition))
    return Trial(ghz, windows, waves=waves)


def search(definition, setting, vector, case):
    return bisect(lambda ghz: run_trial(definition, setting, ghz, vector, case))


def run(definition, setting):
    """The search for every least true vector in each case of the cell."""
    later = next_clock(definition)
    results = []
    for vector in least_true_vectors(definition):
        for case in cases(definition):
            check_legal(definition, visited_states(definition, vector, case),
                        f"the {case} case of high {high_pins(definition, vector)}")
            first, passing, failing = search(definition, setting, vector, case)
            settled = delays(first.waves, definition.clocks[0], definition.output, setting.vdd, later)
            results.append({"case": case, "vector": vector, "first": first, "passing": passing,
                            "failing": failing, "delays": settled})
    return results


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def covered(definition, results):
    """Every least true vector must be searched once in each case of the
    cell. A search missing, repeated, of another vector or of a case the
    cell does not run fails, so that the printed figures stand for exactly
    the searches the bench runs."""
    expected = [(case, high_pins(definition, vector))
                for vector in least_true_vectors(definition) for case in cases(definition)]
    found = []
    for result in results:
        if result.get("case") not in CASES:
            raise BenchError(f"{definition.name}: unknown fmax case {result.get('case')!r}")
        if result["case"] not in cases(definition):
            raise BenchError(f"{definition.name}: the {result['case']} case is defined for footed cells only")
        key = (result["case"], high_pins(definition, result["vector"]))
        if key not in expected:
            raise BenchError(f"{definition.name}: high {key[1]} is not a least true vector")
        if key in found:
            raise BenchError(f"{definition.name}: the {key[0]} case of high {key[1]} is searched twice")
        found.append(key)
    for case, high in expected:
        if (case, high) not in found:
            raise BenchError(f"{definition.name}: the {case} case of high {high} is not searched")


def lowest(results):
    """The search with the lowest rate over every vector and case; the first
    of equal ones."""
    if not results:
        raise BenchError("no fmax search to choose from")
    chosen = results[0]
    for result in results[1:]:
        if result["passing"].ghz < chosen["passing"].ghz:
            chosen = result
    return chosen


def slowest_delays(results):
    """The longest evaluate and precharge delays over every vector and case,
    which need not come from the search that sets fmax."""
    if not results:
        raise BenchError("no fmax search to take delays from")
    return {kind: max(result["delays"][kind] for result in results) for kind in ("evaluate", "precharge")}


def search_name(definition, result):
    return f"{result['case']} case, high {high_pins(definition, result['vector'])}"


def report(definition, results):
    """Figures as 'name = value' for signoff, and text lines starting with
    '#': one for each search and one naming the search that sets fmax."""
    covered(definition, results)
    worst = lowest(results)
    passing = worst["passing"]
    settled = slowest_delays(results)
    _, _, evaluate_s = passing.worst("evaluate")
    dyn_s = max(w.used["dyn"] for w in passing.windows if w.kind == "precharge")
    x_s = max(w.used["X"] for w in passing.windows if w.kind == "precharge")
    lines = [f"ghz = {passing.ghz:.4f}",
             f"evaluate_ps = {evaluate_s * 1e12:.1f}",
             f"precharge_dyn_ps = {dyn_s * 1e12:.1f}",
             f"precharge_x_ps = {x_s * 1e12:.1f}",
             f"evaluate_delay_ps = {settled['evaluate'] * 1e12:.1f}",
             f"precharge_delay_ps = {settled['precharge'] * 1e12:.1f}",
             f"step_ghz = {(HIGH_GHZ - LOW_GHZ) / 2 ** STEPS:.4f}"]
    for result in results:
        fail = result["failing"]
        if fail is None:
            limit = f"no window failed up to {HIGH_GHZ} GHz"
        elif fail.note:
            limit = fail.note
        else:
            limit = f"the {' and '.join(fail.failed_kinds())} window fails at {fail.ghz:.4f} GHz"
        lines.append(f"# {search_name(definition, result)}: fmax {result['passing'].ghz:.4f} GHz; {limit}")
    lines.append(f"# fmax set by the {search_name(definition, worst)}")
    return lines
