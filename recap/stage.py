import math
import os
import re
import subprocess
from pathlib import Path

from recap.bench.common import NUMBER, BenchError, load_library, write_csv
from recap.bench.stage import (CLOCK_FANOUT, CLOCK_GATE, EDGES, FLOP, RECEIVER_LOAD_FF, ROUND_AGREEMENT_PS,
                               ROUND_LIMIT, Case, Load, Net, Point, StageError, check_side, iterate, library_cells,
                               library_kit, plain_values, prepare, read_sidecar, receiver_side, run_all, session_for,
                               stage_cases)
from recap.liberty import Complex, Group, LibertyError, numbers, read, write_file

SLEWS_PS = (10.0, 40.0, 160.0)
# A short net of the study: the wire as a pi, and one tap resistor to each receiver pin
NET = Net(wire_ohms=50.0, wire_ff=0.5, tap_ohms=1.0)
PERIOD_PS = 1000.0
MODELS = ("pins", "capacitance", "range_min", "range_max", "two_piece", "tree")
CALCULATORS = ("unit", "lumped_cap", "dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "ccs_ceff", "prima")
VARIANTS = ("full", "pin tables only", "no receiver tables", "capacitance doubled")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
RANGES = ("rise_capacitance_range", "fall_capacitance_range")
STAGE_COLUMNS = ("case", "driver", "receiver", "pin", "receivers", "edge", "input_slew_ps", "model", "c1_ff", "c2_ff",
                 "delay_ps", "slew_ps", "delay_error_ps", "slew_error_ps", "delay_error_pct", "slew_error_pct",
                 "tables", "state", "lookup_slew_ps", "lookup_load_ff", "rounds")
CALCULATOR_COLUMNS = ("calculator", "library", "input_slew_ps", "edge", "delay_ps", "slew_ps", "delay_change_ps",
                      "slew_change_ps", "ngspice_delay_ps", "ngspice_slew_ps", "delay_error_ps", "slew_error_ps")
VERDICT_COLUMNS = ("calculator", "reads_pin_tables", "reads_timing_tables", "largest_table_change_ps",
                   "sees_capacitance", "capacitance_change_ps")

STA_LINE = re.compile(rf"^stage (\w+) ({NUMBER}) (rise|fall) ({NUMBER}) ({NUMBER})$")
STA_MESSAGE = re.compile(r"^(?:Warning|Error)\b.*$", re.M)
SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "stage.tcl"


# COUNTS

def transient_count(cases, slews=SLEWS_PS, rounds=ROUND_LIMIT):
    # Each case runs both receiver edges at every slew, once with the pins and once a round with the load models.
    # With a count of rounds this is the plan at the limit; with the rounds that each point ran, what ran.
    points = len(cases) * len(EDGES) * len(slews)
    if isinstance(rounds, dict):
        if len(rounds) != points:
            raise StageError(f"the study's rounds name {len(rounds)} points, its cases and slews {points}")
        return points + sum(rounds.values())
    return points * (1 + rounds)


# STAGE STUDY

def stage_study(library, sidecars_folder, folder, jobs, slews=SLEWS_PS, trees=None):
    try:
        written = load_library(library)
    except BenchError as error:
        raise StageError(str(error)) from None
    kit = library_kit(written)
    cases = stage_cases(written, kit)
    folder = Path(folder)
    setup = prepare(written, kit, cases, folder)

    # receiver states and tables of every case
    sides = {}
    for number, case in enumerate(cases):
        sidecar = read_sidecar(Path(sidecars_folder) / f"{case.receiver}.json", case.receiver)
        for edge in EDGES:
            place = f"{case.name} {edge}"
            side = receiver_side(written, sidecar, case.receiver, case.pin, edge, place)
            check_side(setup.receivers[case.receiver], side, place)
            sides[(number, edge)] = side

    # the pins beside the written capacitance
    first = [Load("pins", "pins"), Load("capacitance", "plain")]
    sessions = [session_for(setup, cases[number], side, first, slew, plain_values(side),
                            f"stage{number}_{edge}_{slew:g}_pins", NET)
                for (number, edge), side in sides.items() for slew in slews]
    results, seconds = run_all(sessions, folder, jobs)

    # every load model, the two-piece one in rounds at the receiver slew of its own run. Its current steps at
    # the delay threshold, and a crossing interpolated over that kink came out up to 0.03 ps late at the
    # 0.5 ps step (0.007 ps at 0.1 ps, which doubled the study's processor time).
    points = []
    for (number, edge), side in sides.items():
        fixed = tuple((Load(name, "plain"), values) for name, values in plain_values(side).items())
        model = ((Load("two_piece", "two_piece"), lambda slew, side=side: side.two_piece(slew, RECEIVER_LOAD_FF)),)
        case = cases[number]
        # a tree that the fit left out as a miss has no row
        if trees is not None and (case.receiver, case.pin, edge) in trees.grids:
            model += ((Load("tree", "tree"), lambda slew, case=case, edge=edge: trees.lookup(
                case.receiver, case.pin, edge, slew, RECEIVER_LOAD_FF)),)
        for slew in slews:
            start = results[f"stage{number}_{edge}_{slew:g}_pins"]["loads"]["capacitance"]["slew"]
            points.append(Point(f"stage{number}_{edge}_{slew:g}_models", cases[number], side, slew, start, model,
                                fixed))
    rounds = iterate(setup, NET, points, folder, jobs)
    count = len(sessions) + rounds.count
    ran, planned = transient_count(cases, slews, rounds.rounds), transient_count(cases, slews)
    if count != ran or count > planned:
        raise StageError(f"the study ran {count} transients, its rounds count {ran} and its plan at most {planned}")
    print(f"stage study: {count} transients of at most {planned}, {seconds + rounds.seconds:.1f} s of ngspice "
          "processor time")
    return stage_rows(cases, sides, slews, results, rounds.found)


def stage_rows(cases, sides, slews, results, found):
    rows = []
    for (number, edge), side in sides.items():
        case = cases[number]
        for slew in slews:
            pins = results[f"stage{number}_{edge}_{slew:g}_pins"]["loads"]
            models = found[f"stage{number}_{edge}_{slew:g}_models"]
            for figure in ("delay", "slew"):
                anchor, again = pins["capacitance"][figure], models["capacitance"][figure]
                if abs(anchor - again) > ROUND_AGREEMENT_PS:
                    raise StageError(f"{case.name} {edge} {slew:g} ps: the capacitance load gives a {figure} of "
                                     f"{anchor:.4f} ps beside the pins and {again:.4f} ps beside the other models, "
                                     f"more than {ROUND_AGREEMENT_PS} ps apart")
            reference = pins["pins"]
            for model in MODELS:
                if model not in models and model != "pins":
                    continue
                result = pins["pins"] if model == "pins" else models[model]
                c1, c2 = result.get("values", ("", "")) if model != "tree" else ("", "")
                lookup = result.get("lookup_slew")
                rows.append({
                    "case": case.name, "driver": case.driver_cell, "receiver": case.receiver, "pin": case.pin,
                    "receivers": case.count, "edge": edge, "input_slew_ps": slew, "model": model,
                    "c1_ff": c1, "c2_ff": c2, "delay_ps": result["delay"], "slew_ps": result["slew"],
                    "delay_error_ps": result["delay"] - reference["delay"],
                    "slew_error_ps": result["slew"] - reference["slew"],
                    "delay_error_pct": 100.0 * (result["delay"] - reference["delay"]) / reference["delay"],
                    "slew_error_pct": 100.0 * (result["slew"] - reference["slew"]) / reference["slew"],
                    "tables": side.tables, "state": side.state["key"],
                    "lookup_slew_ps": lookup if lookup is not None else "",
                    "lookup_load_ff": RECEIVER_LOAD_FF if lookup is not None and side.c1.index_2 is not None else "",
                    "rounds": result.get("rounds", "")})
    return rows


# CALCULATOR STUDY

def strip_tables(document, keep_pin_tables):
    # Removes every timing group's receiver tables, and the pin-level group too unless it is kept
    removed = 0

    def walk(group):
        nonlocal removed
        kept = []
        for item in group.items:
            if isinstance(item, Group):
                timing_table = group.name == "timing" and item.name.startswith("receiver_capacitance")
                pin_table = item.name == "receiver_capacitance" and group.name == "pin"
                if timing_table or (pin_table and not keep_pin_tables):
                    removed += 1
                    continue
                walk(item)
            kept.append(item)
        group.items[:] = kept

    walk(document.library)
    return removed


def scale_capacitance(document, cell, pin, factor):
    # The control run: every calculator that reads the pin's capacitance must move when it doubles
    group = document.library.group("cell", cell).group("pin", pin)
    changed = 0
    for name in CAPACITANCES:
        if group.attribute(name) is not None:
            group.set(name, f"{group.number(name) * factor:.6g}")
            changed += 1
    for name in RANGES:
        values = group.complex(name)
        if values is not None:
            ends = [value * factor for text in values for value in numbers(text)]
            group.items[:] = [item for item in group.items if not (isinstance(item, Complex) and item.name == name)]
            group.items.append(Complex(name, [f"{value:.6g}" for value in ends]))
            changed += 1
    return changed


def variant_library(library, variant, cell, pin, path):
    try:
        document = read(library)
        if variant == "pin tables only":
            changed = strip_tables(document, True)
        elif variant == "no receiver tables":
            changed = strip_tables(document, False)
        elif variant == "capacitance doubled":
            changed = scale_capacitance(document, cell, pin, 2.0)
        else:
            raise StageError(f"unknown library variant {variant!r}")
    except LibertyError as error:
        raise StageError(f"{library}: {error}") from None
    if changed == 0:
        raise StageError(f"{library} holds nothing to change for the {variant} run")
    write_file(document, path)
    return path


def stage_netlist(gate, flop, count):
    flops = [f"{flop} flop{tap} (.CLK(gclk), .D(d), .QN(q{tap}));" for tap in range(count)]
    outputs = ", ".join(f"q{tap}" for tap in range(count))
    return "\n".join([f"module stage (clock, enable, scan, d, {outputs});",
                      "input clock, enable, scan, d;", f"output {outputs};", "wire gclk;",
                      f"{gate} gate (.CLK(clock), .ENA(enable), .SE(scan), .GCLK(gclk));", *flops,
                      "endmodule"]) + "\n"


def stage_spef(count):
    # The net of the ngspice stage, a pi of the wire with one tap resistor to each clock pin
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "stage"', '*DATE ""', '*VENDOR "Recap"', '*PROGRAM "recap stage"',
             '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "", "*PORTS",
             "clock I", "enable I", "scan I", "d I", *[f"q{tap} O" for tap in range(count)], "",
             f"*D_NET gclk {NET.wire_ff:g}", "*CONN", "*I gate:GCLK O",
             *[f"*I flop{tap}:CLK I" for tap in range(count)],
             "*CAP", f"1 gate:GCLK {NET.wire_ff / 2:g}", f"2 gclk:1 {NET.wire_ff / 2:g}", "*RES",
             f"1 gate:GCLK gclk:1 {NET.wire_ohms:g}",
             *[f"{tap + 2} gclk:1 flop{tap}:CLK {NET.tap_ohms:g}" for tap in range(count)], "*END"]
    return "\n".join(lines) + "\n"


def parse_sta(output, slews, calculators, source):
    messages = STA_MESSAGE.findall(output)
    if messages:
        raise StageError(f"OpenSTA warned on {source}: {messages[:3]}")
    unannotated = re.search(r"^Found (\d+) unannotated drivers\.$(.*?)^Found", output, re.M | re.S)
    if unannotated is None:
        raise StageError(f"OpenSTA printed no annotation report on {source}")
    if "gate/GCLK" in unannotated.group(2).split():
        raise StageError(f"OpenSTA left the clock net of {source} unannotated")
    found = {}
    for line in output.splitlines():
        if not line.startswith("stage "):
            continue
        match = STA_LINE.match(line.strip())
        if match is None:
            raise StageError(f"{source}: unparsed OpenSTA line: {line.strip()}")
        calculator, slew, edge, arrival, transition = match.groups()
        key = (calculator, float(slew), edge)
        if key in found:
            raise StageError(f"{source}: OpenSTA printed {key} twice")
        arrival, transition = float(arrival), float(transition)
        if not (math.isfinite(arrival) and math.isfinite(transition)):
            raise StageError(f"{source}: {key} has no arrival or slew")
        found[key] = (arrival - (PERIOD_PS / 2 if edge == "fall" else 0.0), transition)
    missing = [(calculator, slew, edge) for calculator in calculators for slew in slews for edge in EDGES
               if (calculator, float(slew), edge) not in found]
    if missing:
        raise StageError(f"{source}: OpenSTA printed no arrival for {missing[0]} ({len(missing)} missing)")
    return found


def run_sta(library, folder, slews, calculators, tag):
    netlist, spef = folder / "stage.v", folder / "stage.spef"
    environment = {**os.environ, "RECAP_LIB": str(library), "RECAP_NETLIST": str(netlist), "RECAP_SPEF": str(spef),
                   "RECAP_PERIOD": f"{PERIOD_PS:g}", "RECAP_LOAD": f"{RECEIVER_LOAD_FF:g}",
                   "RECAP_SLEWS": " ".join(f"{slew:g}" for slew in slews), "RECAP_CALCULATORS": " ".join(calculators),
                   "RECAP_RECEIVER": "flop0/CLK"}
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder,
                                capture_output=True, text=True, env=environment, check=False)
    except FileNotFoundError:
        raise StageError("sta is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / f"sta_{tag}.log").write_text(output)
    if result.returncode != 0:
        raise StageError(f"sta exited {result.returncode} on {library}: {output.strip()[-500:]}")
    return parse_sta(output, slews, calculators, library)


def calculator_study(library, folder, stage=None, slews=SLEWS_PS, calculators=CALCULATORS):
    try:
        written = load_library(library)
    except BenchError as error:
        raise StageError(str(error)) from None
    kit = library_kit(written)
    gate, flop = kit.cell(CLOCK_GATE.base), kit.cell(FLOP)
    missing = [cell for cell in (gate, flop) if cell not in library_cells(written)]
    if missing:
        raise StageError(f"{written.path} lacks {', '.join(missing)}, which the timed stage needs")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stage.v").write_text(stage_netlist(gate, flop, CLOCK_FANOUT))
    (folder / "stage.spef").write_text(stage_spef(CLOCK_FANOUT))

    # libraries with and without the receiver tables, and the control
    paths = {"full": Path(library).resolve()}
    for variant in VARIANTS[1:]:
        paths[variant] = variant_library(library, variant, flop, "CLK", folder / f"{variant.replace(' ', '_')}.lib")
    timed = {variant: run_sta(path, folder, slews, calculators, variant.replace(" ", "_"))
             for variant, path in paths.items()}

    reference = {}
    if stage is not None:
        name = Case(CLOCK_GATE, gate, flop, "CLK", CLOCK_FANOUT).name
        for row in stage:
            if row["case"] == name and row["model"] == "pins":
                reference[(float(row["input_slew_ps"]), row["edge"])] = (row["delay_ps"], row["slew_ps"])
        absent = [(slew, edge) for slew in slews for edge in EDGES if (float(slew), edge) not in reference]
        if absent:
            raise StageError(f"the stage rows hold no ngspice run of {name} at {absent[0]}")
    rows = []
    for calculator in calculators:
        for variant in VARIANTS:
            for slew in slews:
                for edge in EDGES:
                    key = (calculator, float(slew), edge)
                    delay, transition = timed[variant][key]
                    base_delay, base_slew = timed["full"][key]
                    row = {"calculator": calculator, "library": variant, "input_slew_ps": slew, "edge": edge,
                           "delay_ps": delay, "slew_ps": transition, "delay_change_ps": delay - base_delay,
                           "slew_change_ps": transition - base_slew, "ngspice_delay_ps": "", "ngspice_slew_ps": "",
                           "delay_error_ps": "", "slew_error_ps": ""}
                    if reference:
                        spice_delay, spice_slew = reference[(float(slew), edge)]
                        row.update({"ngspice_delay_ps": spice_delay, "ngspice_slew_ps": spice_slew,
                                    "delay_error_ps": delay - spice_delay, "slew_error_ps": transition - spice_slew})
                    rows.append(row)
    return rows


def tables_read(rows):
    # A calculator reads a set of tables when removing it moves any delay or slew at the receiver
    timed = {}
    for row in rows:
        key = (row["calculator"], row["library"], row["input_slew_ps"], row["edge"])
        if key in timed:
            raise StageError(f"the calculator rows hold {key} twice")
        timed[key] = row
    verdicts = {}
    for calculator in dict.fromkeys(row["calculator"] for row in rows):
        points = sorted({(key[2], key[3]) for key in timed if key[0] == calculator})
        changes = {"timing": 0.0, "pin": 0.0, "capacitance": 0.0}
        for slew, edge in points:
            try:
                full, pin_only, bare, doubled = (timed[(calculator, variant, slew, edge)] for variant in VARIANTS)
            except KeyError as error:
                raise StageError(f"{calculator} has no run {error.args[0]}") from None
            for figure in ("delay_ps", "slew_ps"):
                for name, a, b in (("timing", full, pin_only), ("pin", pin_only, bare), ("capacitance", full, doubled)):
                    changes[name] = max(changes[name], abs(a[figure] - b[figure]))
        verdicts[calculator] = {
            "calculator": calculator, "reads_pin_tables": changes["pin"] > 0,
            "reads_timing_tables": changes["timing"] > 0,
            "largest_table_change_ps": max(changes["pin"], changes["timing"]),
            "sees_capacitance": changes["capacitance"] > 0, "capacitance_change_ps": changes["capacitance"]}
    if not verdicts:
        raise StageError("no calculator was run")
    return list(verdicts.values())


# CSV

def write_stage_csv(rows, path):
    if not rows:
        raise StageError("the stage study has no row to write")
    write_csv(path, STAGE_COLUMNS, rows)


def write_calculator_csv(rows, path, verdicts_path=None):
    if not rows:
        raise StageError("the calculator study has no row to write")
    write_csv(path, CALCULATOR_COLUMNS, rows)
    if verdicts_path is not None:
        write_csv(verdicts_path, VERDICT_COLUMNS, tables_read(rows))

