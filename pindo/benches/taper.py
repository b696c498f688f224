# ---------------------------------------------------------------------------
# taper.py  tapered against untapered stack, one ngspice run
# ---------------------------------------------------------------------------

import sys
from dataclasses import replace
from pathlib import Path

from pindo.benches.fmax import LOAD_F, MAX_STEP, TIME_STEP, clocking, ramp_s
from pindo.benches.plain import measured
from pindo.benches.schematic import cdl_path, read_schematic, subckt_lines
from pindo.benches.setting import BenchError, study_parser
from pindo.benches.waves import WRDATA_SETUP, wrdata_command
from pindo.characterise import deck
from pindo.characterise.corners import CornerError, corner
from pindo.characterise.deck import number, pwl
from pindo.characterise.ngspice import SimulationError, run_deck
from pindo.definition import DefinitionError, read_definition

UPPER = "A1"        # next to dyn, the narrower of a tapered pair
LOWER = "A2"

# stimulus, seconds
DATA_AT       = 0.5e-9     # A1 and A2 rise while CLK is low
CLOCK_AT      = 1.0e-9     # evaluate 1: CLK rises with A1 and A2 high
PRECHARGE_AT  = 2.0e-9     # CLK falls with A1 and A2 still high
LOWER_FALL_AT = 2.5e-9
SECOND_AT     = 3.0e-9     # CLK rises with A1 high and A2 low
LOWER_RISE_AT = 3.5e-9     # evaluate 2: A2 rises last
STOP_AT       = 4.5e-9

VARIANTS = ("tapered", "untapered")
OUTPUTS  = {"tapered": "XT", "untapered": "XU"}
DELAYS   = ("clock", "lower", "precharge")

WAVE_FILE = "waves.txt"


# ---------------------------------------------------------------------------
# variants
# ---------------------------------------------------------------------------

def stack_device(subckt, pin):
    found = [device for device in subckt.devices if device.gate == pin]
    if len(found) != 1:
        raise BenchError(f"{subckt.name}: {len(found)} devices have their gate on {pin}, one expected")
    return found[0]


def untapered(subckt, upper=UPPER, lower=LOWER):
    """A copy of the cell with both stack devices at the mean of their
    widths, so that their summed gate width, and with it the input
    capacitance of the pair, stays the same. Fingers and wiring are kept."""
    top, bottom = stack_device(subckt, upper), stack_device(subckt, lower)
    if not top.width < bottom.width:
        raise BenchError(f"{subckt.name}: {upper} ({top.width:g} um) is not narrower than "
                         f"{lower} ({bottom.width:g} um), so there is no taper to study")
    mean = (top.width + bottom.width) / 2
    devices = [replace(device, width=mean) if device in (top, bottom) else device for device in subckt.devices]
    return replace(subckt, name=f"{subckt.name}_untapered", devices=devices)


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def pulse(rise_at, fall_at):
    ramp = ramp_s()
    return [(0, "0"), (rise_at, "0"), (rise_at + ramp, "{vdd}"), (fall_at, "{vdd}"), (fall_at + ramp, "0")]


def sources(definition):
    ramp = ramp_s()
    clock = definition.clocks[0]
    waves = {pin: "0" for pin in definition.inputs}
    waves[UPPER] = pwl([(0, "0"), (DATA_AT, "0"), (DATA_AT + ramp, "{vdd}")])
    waves[LOWER] = pwl(pulse(DATA_AT, LOWER_FALL_AT) + [(LOWER_RISE_AT, "0"), (LOWER_RISE_AT + ramp, "{vdd}")])
    waves[clock] = pwl(pulse(CLOCK_AT, PRECHARGE_AT) + [(SECOND_AT, "0"), (SECOND_AT + ramp, "{vdd}")])
    return waves


def measure_lines(definition, vdd):
    clock = definition.clocks[0]
    half = number(vdd / 2)
    lines = []
    for variant in VARIANTS:
        output = OUTPUTS[variant]
        lines += [
            f"meas tran {variant}_clock_s trig v({clock}) val={half} rise=1 targ v({output}) val={half} rise=1",
            f"meas tran {variant}_precharge_s trig v({clock}) val={half} fall=1 "
            f"targ v({output}) val={half} fall=1",
            f"meas tran {variant}_lower_s trig v({LOWER}) val={half} rise=2 targ v({output}) val={half} rise=2",
        ]
    return lines


def taper_deck(definition, chosen, tapered, flat):
    lines = [f"* {definition.name} taper study at {chosen.name}, tapered and untapered stacks from the CDL",
             *deck.corner_lines(chosen), *subckt_lines(tapered), *subckt_lines(flat),
             "VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    waves = sources(definition)
    lines += [f"V{pin} {pin} 0 {waves[pin]}" for pin in [*definition.clocks, *definition.inputs]]
    for variant, subckt in (("tapered", tapered), ("untapered", flat)):
        output = OUTPUTS[variant]
        ports = [output if port == definition.output else port for port in definition.ports]
        lines += [f"X{variant.upper()} {' '.join(ports)} {subckt.name}", f"C{output} {output} 0 {number(LOAD_F)}"]
    lines += [".control", "set num_threads=1", *WRDATA_SETUP,
              f"tran {number(TIME_STEP)} {number(STOP_AT)} 0 {number(MAX_STEP)}",
              *measure_lines(definition, chosen.vdd),
              wrdata_command(WAVE_FILE, [definition.clocks[0], LOWER, *OUTPUTS.values()]),
              ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def delays_ps(output, where):
    """The measured delays of each variant in ps. Every one must be printed
    once, as a number, and be positive."""
    names = [f"{variant}_{kind}_s" for variant in VARIANTS for kind in DELAYS]
    found = measured(output, names, where)
    for name in names:
        if found[name] <= 0:
            raise BenchError(f"{where}: {name} = {found[name]:g} is not a positive delay")
    return {variant: {kind: found[f"{variant}_{kind}_s"] * 1e12 for kind in DELAYS} for variant in VARIANTS}


def report(definition, chosen_name, cells, tapered, flat, delays):
    top, bottom = stack_device(tapered, UPPER), stack_device(tapered, LOWER)
    mean = stack_device(flat, UPPER).width
    lines = [f"# {definition.name} at {chosen_name}: both stacks are simulated from the CDL schematic "
             f"{cdl_path(cells, definition.name)}, without wiring, 10 fF on X and 40 ps slews",
             f"# tapered {UPPER} {top.width:.2f} um and {LOWER} {bottom.width:.2f} um, untapered both "
             f"{mean:.2f} um, the same {top.width + bottom.width:.2f} um summed gate width",
             f"# evaluate_clock: CLK rising to X rising with {UPPER} and {LOWER} high; evaluate_{LOWER.lower()}: "
             f"{LOWER} rising last with CLK and {UPPER} high; precharge: CLK falling to X falling with "
             f"{UPPER} and {LOWER} still high; difference: untapered less tapered, positive where the taper is faster"]
    for kind, name in (("clock", "evaluate_clock"), ("lower", f"evaluate_{LOWER.lower()}"), ("precharge", "precharge")):
        values = [delays[variant][kind] for variant in VARIANTS]
        lines += [f"{name}_{variant}_ps = {value:.1f}" for variant, value in zip(VARIANTS, values)]
        lines.append(f"{name}_difference_ps = {values[1] - values[0]:.1f}")
    return lines


def run(definition, chosen, cells, build):
    if clocking(definition) != "footed":
        raise BenchError(f"{definition.name}: the taper study is defined for footed cells")
    for pin in (UPPER, LOWER):
        if pin not in definition.inputs:
            raise BenchError(f"{definition.name} has no input {pin}")
    tapered = read_schematic(cells, definition.name)
    flat = untapered(tapered)
    folder = Path(build) / "bench" / "taper" / chosen.name / definition.name
    output = run_deck(taper_deck(definition, chosen, tapered, flat), folder, "taper")
    return tapered, flat, delays_ps(output, str(folder / "taper.log"))


def main(argv=None):
    parser = study_parser("python3 -m pindo.benches.taper",
                          "Evaluate and precharge delays of a tapered stack against "
                          "an untapered one of the same input capacitance.")
    arguments = parser.parse_args(argv)
    try:
        chosen = corner(arguments.corner)
        definition = read_definition(Path(arguments.cells) / arguments.cell / "definition.toml")
        tapered, flat, delays = run(definition, chosen, arguments.cells, arguments.build)
    except (BenchError, CornerError, DefinitionError, SimulationError, OSError) as error:
        print(f"error: taper {arguments.cell}: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(definition, chosen.name, arguments.cells, tapered, flat, delays)), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
