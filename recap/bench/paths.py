import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from recap.bench.common import (CHGTOL, FAILURE, MERGE_FLOOR_PS, MERGE_FRACTION, NUMBER, BenchError, load_library,
                                merge_ratio, merged_cell, ngspice_environment, osdi_path, rail)
from recap.kit import Kit

DESIGN = Path("tests/cases/paths/gated_shift.v")
TOP = "gated_shift"
CLOCK = "clock"
PERIOD_PS = 500.0
INPUT_TRANSITION_PS = 20.0
OUTPUT_LOAD_FF = 2.0
WIRE_FF = 0.5
WIRE_KOHM = 0.001
WARM_CYCLES = 4
MEASURED_CYCLES = 2
MAX_STEP_PS = 5.0
TIMEOUT_S = 1800
COLUMNS = ("library", "endpoint", "edge", "cycle", "sta_ps", "ngspice_ps", "err_pct")

SCRIPTS = Path(__file__).resolve().parent.parent.parent / "sta"
MESSAGE = re.compile(r"^(?:Warning|Error)\b.*$", re.M)
ARRIVAL = re.compile(rf"^\(clock \^\) r ({NUMBER}):({NUMBER}) f ({NUMBER}):({NUMBER})$")
MEASURE = re.compile(rf"^(c\d+_\w+)\s*=\s*({NUMBER})\s*$")


# NETLIST

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Netlist:
    top: str
    inputs: list
    outputs: list
    instances: list = field(default_factory=list)

    def nets(self):
        found = dict.fromkeys(self.inputs + self.outputs)
        for instance in self.instances:
            found.update(dict.fromkeys(net for net in instance.pins.values() if not constant(net)))
        return list(found)


def constant(net):
    return net in ("1'h0", "1'h1", "1'b0", "1'b1")


def parse_netlist(text, top, source):
    # Yosys's write_verilog -noattr output of one flat module: ports, wires and cells with named connections
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    module = re.search(rf"^module {re.escape(top)}\s*\(([^)]*)\);(.*?)^endmodule", text, re.S | re.M)
    if module is None:
        raise BenchError(f"{source}: no module {top}")
    netlist = Netlist(top, [], [])
    for statement in (part.strip() for part in module.group(2).split(";")):
        if not statement:
            continue
        words = statement.split()
        if words[0] in ("input", "output"):
            (netlist.inputs if words[0] == "input" else netlist.outputs).extend(
                name.strip() for name in " ".join(words[1:]).split(","))
            continue
        if words[0] == "wire":
            continue
        if words[0] == "assign":
            raise BenchError(f"{source}: {statement!r} joins two nets, which the bench does not model")
        match = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", statement, re.S)
        if match is None:
            raise BenchError(f"{source}: unparsed statement {statement!r}")
        cell, name, connections = match.groups()
        found = [re.fullmatch(r"\.(\w+)\(([^()]*)\)", part.strip()) for part in connections.split(",")]
        if not all(found):
            raise BenchError(f"{source}: unparsed connections of {name}: {connections.strip()!r}")
        pins = dict(part.groups() for part in found)
        netlist.instances.append(Instance(cell, name, {pin: net.strip() for pin, net in pins.items()}))
    return netlist


# KIT SUBCIRCUITS

def subcircuits(kit_netlist, cells):
    # The bench prepares its own copy for BSIM-CMG through OSDI: instance names start with N and W= goes
    lines, keep, ports = [], False, {}
    wanted = set(cells)
    for raw in re.sub(r"\n\+", " ", Path(kit_netlist).read_text()).splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            keep = name in wanted or any(name.startswith(f"PM_{cell}%") for cell in wanted)
            if name in wanted:
                ports[name] = words[2:]
        if not keep:
            continue
        line = re.sub(r"\s\$\S+", "", raw)
        if line[:1] in ("M", "m"):
            line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
        lines.append(line)
        if words and words[0].lower() == ".ends":
            keep = False
    missing = sorted(wanted - set(ports))
    if missing:
        raise BenchError(f"{kit_netlist} has no .subckt {', '.join(missing)}")
    return "\n".join(lines) + "\n", ports


# FILES OF THE RUN

def write_sdc(path):
    path.write_text(
        f"create_clock -name {CLOCK} -period {PERIOD_PS:g} [get_ports {CLOCK}]\n"
        f"set_propagated_clock [all_clocks]\n"
        f"set_input_transition {INPUT_TRANSITION_PS:g} [all_inputs]\n"
        f"set_input_delay 0 -clock {CLOCK} [delete_from_list [all_inputs] [get_ports {CLOCK}]]\n"
        f"set_load {OUTPUT_LOAD_FF:g} [all_outputs]\n"
        f"set_output_delay 0 -clock {CLOCK} [all_outputs]\n")


def write_spef(netlist, directions, path):
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{netlist.top}"', '*DATE ""', '*VENDOR "Recap"',
             '*PROGRAM "recap bench paths"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /",
             "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 KOHM",
             "*L_UNIT 1 HENRY", "", "*PORTS"]
    lines += [f"{port} I" for port in netlist.inputs] + [f"{port} O" for port in netlist.outputs]
    for net in netlist.nets():
        connections = []
        if net in netlist.inputs:
            connections.append(("*P", net, "I"))
        if net in netlist.outputs:
            connections.append(("*P", net, "O"))
        for instance in netlist.instances:
            for pin, connected in instance.pins.items():
                if connected == net:
                    connections.append(("*I", f"{instance.name}:{pin}", directions[instance.cell][pin]))
        # The wire capacitance sits on the driver, and 1 ohm joins each load to it, so that OpenSTA finds the
        # net fully annotated while the ngspice deck may lump the net into one node
        drivers = [node for kind, node, direction in connections if (kind == "*P") == (direction == "I")]
        if len(drivers) != 1:
            raise BenchError(f"net {net} has {len(drivers)} drivers")
        loads = [node for _, node, _ in connections if node != drivers[0]]
        lines += ["", f"*D_NET {net} {WIRE_FF:g}", "*CONN"]
        lines += [" ".join(connection) for connection in connections]
        lines += ["*CAP", f"1 {drivers[0]} {WIRE_FF:g}", "*RES"]
        lines += [f"{number} {drivers[0]} {load} {WIRE_KOHM:g}" for number, load in enumerate(loads, 1)]
        lines.append("*END")
    path.write_text("\n".join(lines) + "\n")


# TOOLS

def _run(command, folder, environment=None, what=None):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, check=False,
                                env=environment, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what or command[0]} did not finish in {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    (Path(folder) / f"{what or command[0]}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{what or command[0]} exited {result.returncode}: {output.strip()[-500:]}")
    return output


def yosys_reads(paths, folder):
    for path in paths:
        output = _run(["yosys", "-q", "-p", f"read_liberty -lib {Path(path).resolve()}"], folder, what="yosys_read")
        if MESSAGE.search(output) or "ERROR" in output:
            raise BenchError(f"Yosys did not read {path} cleanly: {output.strip()[:500]}")


def map_design(library, design, folder, name):
    mapped = Path(folder) / f"{name}.v"
    script = (f"read_verilog {design}; synth -top {TOP}; clockgate -liberty {library}; "
              f"dfflibmap -liberty {library}; opt; opt_clean; stat; write_verilog -noattr -noexpr {mapped}")
    output = _run(["yosys", "-p", script], folder, what=f"yosys_{name}")
    if re.search(r"^(?:ERROR|Warning)", output, re.M):
        raise BenchError(f"Yosys mapping with {library} printed: {MESSAGE.findall(output)[:3] or output[-300:]}")
    return mapped


def pin_directions(library_path):
    written = load_library(library_path)
    directions = {}
    for cell in written.library.groups("cell"):
        name = cell.args[0].strip('"')
        directions[name] = {pin.args[0].strip('"'): "O" if pin.attribute("direction") == "output" else "I"
                            for pin in cell.groups("pin")}
    return directions


def check_mapping(netlist, directions, source):
    if not netlist.instances:
        raise BenchError(f"{source}: the mapping holds no cell")
    foreign = sorted({instance.cell for instance in netlist.instances if instance.cell not in directions})
    if foreign:
        raise BenchError(f"{source}: cells {foreign} are not in the written library (an unmapped flop or "
                         f"clock gate, or a cell from elsewhere)")
    if not any(instance.cell.startswith("ICG") for instance in netlist.instances):
        raise BenchError(f"{source}: Yosys placed no clock gate of ours")


def endpoints(netlist, directions):
    # Flop D pins whose net a flop drives, and outputs; both are launched from the clock port
    found = []
    driven = {net: instance for instance in netlist.instances for pin, net in instance.pins.items()
              if directions[instance.cell][pin] == "O"}
    for instance in netlist.instances:
        net = instance.pins.get("D")
        if net is not None and net in driven and "D" in directions[instance.cell]:
            found.append((f"{instance.name}/D", net))
    found += [(port, port) for port in netlist.outputs if port in driven]
    return found


def sta_arrivals(library, netlist_path, top, sdc, spef, names, sdf, folder, tag):
    environment = {**os.environ, "RECAP_LIB": str(library), "RECAP_NETLIST": str(netlist_path),
                   "RECAP_TOP": top, "RECAP_SDC": str(sdc), "RECAP_SPEF": str(spef),
                   "RECAP_ENDPOINTS": " ".join(names), "RECAP_SDF": str(sdf)}
    output = _run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPTS / "paths.tcl")], folder, environment,
                  what=f"sta_{tag}")
    arrivals = parse_sta(output, names, library)
    if not Path(sdf).is_file():
        raise BenchError(f"OpenSTA wrote no SDF at {sdf}")
    sdf_output = _run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPTS / "read_sdf.tcl")], folder,
                      environment, what=f"sta_sdf_{tag}")
    if MESSAGE.findall(sdf_output):
        raise BenchError(f"OpenSTA warned reading back its SDF: {MESSAGE.findall(sdf_output)[:3]}")
    return arrivals


def parse_sta(output, names, library):
    messages = MESSAGE.findall(output)
    if messages:
        raise BenchError(f"OpenSTA warned on {library}: {messages[:3]}")
    annotation = re.findall(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$", output, re.M)
    if sorted(annotation) != [("0", "partially unannotated"), ("0", "unannotated")]:
        raise BenchError(f"OpenSTA did not find every net in the SPEF: {annotation or 'no annotation report'}")
    arrivals = {}
    lines = output.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("arrival "):
            name = line.split(maxsplit=1)[1].strip()
            match = ARRIVAL.match(lines[number + 1].strip() if number + 1 < len(lines) else "")
            if match is None:
                raise BenchError(f"unparsed OpenSTA arrival of {name}: {lines[number + 1:number + 2]}")
            rise_min, rise_max, fall_min, fall_max = match.groups()
            arrivals[name] = {"rise": (float(rise_min), float(rise_max)), "fall": (float(fall_min), float(fall_max))}
    missing = [name for name in names if name not in arrivals]
    if missing:
        raise BenchError(f"OpenSTA printed no arrival at {missing}")
    return arrivals


# NGSPICE

def clock_edge(cycle):
    return PERIOD_PS * (cycle + 1)


def _pwl(points, vdd):
    return " ".join(f"{time:.6g}p {level * vdd:g}" for time, level in points)


def stimulus(port, ramp, cycles):
    # The clock rises at the start of each cycle after the first; data flips at each half period, so that it
    # is steady across every rising clock edge and every stage flips on every edge
    points = [(0.0, 0)]
    if port == CLOCK:
        for cycle in range(cycles):
            rise = clock_edge(cycle)
            points += [(rise, 0), (rise + ramp, 1), (rise + PERIOD_PS / 2, 1), (rise + PERIOD_PS / 2 + ramp, 0)]
        return points
    if port == "data":
        level = 0
        for cycle in range(cycles):
            change = clock_edge(cycle) + PERIOD_PS / 2
            points += [(change, level), (change + ramp, 1 - level)]
            level = 1 - level
        return points
    return [(0.0, 1)]


def deck_text(netlist, subckts, ports, header, conditions, measured):
    vdd = conditions.vdd
    ramp = conditions.ramp(INPUT_TRANSITION_PS)
    cycles = WARM_CYCLES + MEASURED_CYCLES
    lines = [f"* recap paths bench {netlist.top}", f'.include "{header}"', subckts, f"VVDD VDD 0 {vdd:g}"]
    for port in netlist.inputs:
        lines.append(f"VIN_{port} {port} 0 PWL({_pwl(stimulus(port, ramp, cycles), vdd)})")
    for instance in netlist.instances:
        nodes = []
        for port in ports[instance.cell]:
            if port == "VDD":
                nodes.append("VDD")
            elif port == "VSS":
                nodes.append("0")
            else:
                net = instance.pins.get(port)
                if net is None:
                    raise BenchError(f"{instance.name}: pin {port} of {instance.cell} is not connected")
                nodes.append({"1'h0": "0", "1'b0": "0", "1'h1": "VDD", "1'b1": "VDD"}.get(net, net))
        lines.append(f"X{instance.name} {' '.join(nodes)} {instance.cell}")
    for net in netlist.nets():
        lines.append(f"CWIRE_{net} {net} 0 {WIRE_FF:g}f")
    for port in netlist.outputs:
        lines.append(f"CLOAD_{port} {port} 0 {OUTPUT_LOAD_FF:g}f")
    stop = clock_edge(cycles - 1) + PERIOD_PS
    lines += [".control", "set num_threads=1", f"option reltol=1e-4 chgtol={CHGTOL}",
              f"tran 0.1p {stop:g}p 0 {MAX_STEP_PS:g}p uic"]
    for cycle in range(WARM_CYCLES, cycles):
        start, end = clock_edge(cycle), clock_edge(cycle) + PERIOD_PS / 2
        for index, (_, net) in enumerate(measured):
            prefix = f"c{cycle}_{index}"
            lines.append(f"meas tran {prefix}_before find v({net}) at={start:g}p")
            lines.append(f"meas tran {prefix}_after find v({net}) at={end:g}p")
            # The net crosses each threshold once per cycle, so both measures succeed whichever way it moves
            for edge in ("rise", "fall"):
                lines.append(f"meas tran {prefix}_{edge} when v({net})={conditions.output_level(edge):.6g} "
                             f"cross=1 from={start:g}p to={end:g}p")
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice_arrivals(netlist, subckts, ports, header, conditions, measured, folder):
    (Path(folder) / ".spiceinit").write_text(f"osdi {osdi_path()}\n")
    deck = Path(folder) / "paths.sp"
    deck.write_text(deck_text(netlist, subckts, ports, header, conditions, measured))
    output = _run(["ngspice", "-b", deck.name], folder, ngspice_environment(), what="ngspice")
    values = parse_spice(output, deck)
    arrivals = []
    ramp = conditions.ramp(INPUT_TRANSITION_PS)
    for cycle in range(WARM_CYCLES, WARM_CYCLES + MEASURED_CYCLES):
        clock_cross = clock_edge(cycle) + ramp * conditions.crossing_fraction("rise")
        for index, (name, _) in enumerate(measured):
            prefix = f"c{cycle}_{index}"
            try:
                before, after = (values[f"{prefix}_{part}"] for part in ("before", "after"))
                low, high = rail(before, conditions.vdd), rail(after, conditions.vdd)
                if low is None or high is None or low == high:
                    raise BenchError(f"{deck}: {name} did not switch between the rails in cycle {cycle} "
                                     f"({before:.3g} V before, {after:.3g} V after)")
                edge = "rise" if high > low else "fall"
                cross = values[f"{prefix}_{edge}"]
            except KeyError as error:
                raise BenchError(f"{deck}: measure {error.args[0]} of {name} is missing") from None
            arrivals.append({"endpoint": name, "edge": edge, "cycle": cycle, "ngspice_ps": cross * 1e12 - clock_cross})
    return arrivals


def parse_spice(output, deck):
    failures = [line for line in output.splitlines() if FAILURE.search(line)]
    if failures:
        raise BenchError(f"ngspice failed on {deck}: {failures[0].strip()}")
    values = {}
    for line in output.splitlines():
        if re.match(r"^c\d+_\d+_", line.strip()):
            match = MEASURE.match(line.strip())
            if match is None:
                raise BenchError(f"{deck}: unparsed measure line: {line.strip()}")
            values[match.group(1)] = float(match.group(2))
    return values


# COMPARISON

def compare(sta, spice, library):
    rows = []
    for arrival in spice:
        if arrival["endpoint"] not in sta:
            raise BenchError(f"{library}: path to {arrival['endpoint']} has no OpenSTA arrival")
        value = sta[arrival["endpoint"]][arrival["edge"]][1]
        rows.append({"library": library, **arrival, "sta_ps": value,
                     "err_pct": 100.0 * abs(value - arrival["ngspice_ps"]) / arrival["ngspice_ps"]})
    for name in sta:
        edges = {row["edge"] for row in rows if row["endpoint"] == name}
        if edges != {"rise", "fall"}:
            raise BenchError(f"{library}: path to {name} has no ngspice arrival for "
                             f"{' and '.join(sorted({'rise', 'fall'} - edges))}")
    return rows


def worst(rows):
    if not rows:
        raise BenchError("no path was compared")
    return max(rows, key=lambda row: row["err_pct"])


def paths_bench(libraries, all_libraries, header, folder, design=DESIGN):
    folder, header = Path(folder), Path(header).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    yosys_reads(all_libraries, folder)
    rows, kit = [], Kit()
    simulated = {}
    for number, library in enumerate(libraries):
        library = Path(library).resolve()
        tag = f"library{number}"
        written = load_library(library)
        directions = pin_directions(library)
        mapped = map_design(library, Path(design).resolve(), folder, f"mapped{number}")
        netlist = parse_netlist(mapped.read_text(), TOP, mapped)
        check_mapping(netlist, directions, mapped)
        measured = endpoints(netlist, directions)
        if len(measured) < 2:
            raise BenchError(f"{mapped}: only {len(measured)} clock-launched endpoints")
        sdc, spef, sdf = folder / f"{tag}.sdc", folder / f"{tag}.spef", folder / f"{tag}.sdf"
        write_sdc(sdc)
        write_spef(netlist, directions, spef)
        sta = sta_arrivals(library, mapped, TOP, sdc, spef, [name for name, _ in measured], sdf, folder, tag)
        # Copies of one library map to the same netlist, which ngspice then runs once
        key = repr((netlist, measured, written.conditions))
        if key not in simulated:
            cells = sorted({instance.cell for instance in netlist.instances})
            full, ports = subcircuits(kit.netlist, cells)
            merged = "".join(merged_cell(full, cell)[0] for cell in cells)
            runs = {}
            with ThreadPoolExecutor(2) as pool:
                for kind, subckts in (("merged", merged), ("full", full)):
                    run = folder / f"ngspice{len(simulated)}_{kind}"
                    run.mkdir(exist_ok=True)
                    runs[kind] = pool.submit(ngspice_arrivals, netlist, subckts, ports, header, written.conditions,
                                             measured, run)
                runs = {kind: future.result() for kind, future in runs.items()}
            proof_ratio, proof_text = merge_proof(runs["full"], runs["merged"])
            print(f"merge: worst of the proof {proof_text}, {proof_ratio:.3g} of its allowance")
            if proof_ratio > 1.0:
                raise BenchError(f"merge proof: {proof_text} differs by more than {MERGE_FRACTION:.1%} or "
                                 f"{MERGE_FLOOR_PS} ps")
            simulated[key] = runs["merged"]
        rows += compare(sta, simulated[key], library.name)
    return worst(rows), rows


def merge_proof(full, merged):
    # Every arrival of the merged netlist against the same arrival of the full one
    pairs = {(row["endpoint"], row["edge"], row["cycle"]): row["ngspice_ps"] for row in full}
    found = []
    for row in merged:
        key = (row["endpoint"], row["edge"], row["cycle"])
        if key not in pairs:
            raise BenchError(f"merge proof: {key} has no arrival on the full netlist")
        found.append((merge_ratio(pairs[key], row["ngspice_ps"], MERGE_FLOOR_PS),
                      f"{key[0]} {key[1]} cycle {key[2]}: full {pairs[key]:.4f} ps, merged {row['ngspice_ps']:.4f} ps"))
    if not found or len(found) != len(pairs):
        raise BenchError(f"merge proof: {len(pairs)} arrivals on the full netlist, {len(found)} on the merged")
    return max(found)
