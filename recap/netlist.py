import re
from dataclasses import dataclass
from pathlib import Path

# Every kit cell carries three or four parasitic resistors of 10 micro-ohm. At reltol 1e-4 ngspice's Newton
# loop barely converges through them, so their two nodes are merged; any resistor under this value goes.
MERGE_OHMS = 1e-3

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class CellNetlist:
    cell: str
    ports: tuple
    text: str
    devices: tuple
    merged: int = 0


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _prepare_line(line):
    # Extraction annotations ($X, $Y, $w, $layer ...) carry no electrical meaning.
    line = re.sub(r"\s\$\S+", "", line)
    if line[:1] in "Mm":
        # BSIM-CMG through OSDI needs instance names that start with N and no W= parameter.
        line = "N" + line
        line = re.sub(r"\s[Ww]=\S+", "", line)
    return line


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.lower())
    if match is None:
        raise NetlistError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# MILLI-OHM MERGE

def _node_positions(words):
    kind = words[0][:1].lower()
    if kind in "rclvi":
        return range(1, 3)
    if kind in "mn":
        return range(1, 5)
    if kind == "x":
        return [i for i in range(1, len(words) - 1) if "=" not in words[i]]
    raise NetlistError(f"element {words[0]} is of a kind that netlist preparation does not know")


def _is_small_resistor(words):
    return words[0][:1] in "Rr" and len(words) >= 4 and spice_number(words[3]) < MERGE_OHMS


class _Classes:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)

    def members(self):
        found = {}
        for node in list(self.parent):
            found.setdefault(self.find(node), []).append(node)
        return list(found.values())


def _rename(line, names):
    words = line.split()
    for i in _node_positions(words):
        words[i] = names.get(words[i], words[i])
    return " ".join(words)


def _merge_block(block, joins, ports, pins):
    # A class of merged nodes keeps the name of its first port; two ports of the cell itself in one class
    # would short two pins and stop the preparation.
    classes = _Classes()
    for a, b in joins:
        classes.join(a, b)
    body = []
    merged = 0
    for line in block[1:-1]:
        words = line.split()
        if _is_small_resistor(words):
            classes.join(words[1], words[2])
            merged += 1
        else:
            body.append(line)
    names, dropped = {}, {}
    for members in classes.members():
        on_ports = [port for port in ports if port in members]
        keep = on_ports[0] if on_ports else sorted(members)[0]
        if pins and len(on_ports) > 1:
            raise NetlistError(f"a resistor under {MERGE_OHMS:g} ohm joins the pins {', '.join(on_ports)}")
        for node in members:
            if node != keep:
                names[node] = keep
        for port in on_ports[1:]:
            dropped[port] = keep
    return body, names, dropped, merged


def _merge(blocks, cell, parasitic):
    # Merging inside a parasitic subckt can join two of its ports, which drops one of them and joins the
    # two nets of the cell that its instance connects there.
    count = 0
    instances = {}
    for sub in parasitic:
        header = blocks[sub][0].split()
        ports = header[2:]
        body, names, dropped, merged = _merge_block(blocks[sub], (), ports, pins=False)
        count += merged
        kept = [port for port in ports if port not in dropped]
        blocks[sub] = [" ".join(header[:2] + kept)] + [_rename(line, names) for line in body] + [blocks[sub][-1]]
        instances[sub] = (ports, dropped)

    joins, lines = [], []
    for line in blocks[cell][1:-1]:
        words = line.split()
        if words[0][:1] in "xX" and words[-1] in instances:
            ports, dropped = instances[words[-1]]
            nets = dict(zip(ports, words[1:-1]))
            joins.extend((nets[port], nets[keep]) for port, keep in dropped.items())
            words = [words[0]] + [nets[port] for port in ports if port not in dropped] + [words[-1]]
        lines.append(" ".join(words))
    cell_ports = blocks[cell][0].split()[2:]
    block = [blocks[cell][0]] + lines + [blocks[cell][-1]]
    body, names, _, merged = _merge_block(block, joins, cell_ports, pins=True)
    blocks[cell] = [blocks[cell][0]] + [_rename(line, names) for line in body] + [blocks[cell][-1]]
    return count + merged


# CELL EXTRACTION

def extract(netlist_text, cell, merge=True):
    blocks = {}
    name = None
    for line in _logical_lines(netlist_text):
        low = line.lower()
        if low.startswith(".subckt"):
            name = line.split()[1]
            blocks[name] = [line]
            continue
        if name is None:
            continue
        if line.startswith("*") or not line.strip():
            continue
        blocks[name].append(_prepare_line(line))
        if low.startswith(".ends"):
            name = None
    if cell not in blocks:
        raise NetlistError(f"cell {cell} has no .subckt in the netlist")
    if blocks[cell][-1].lower().split()[0] != ".ends":
        raise NetlistError(f"subckt {cell} has no .ends")

    parasitic = sorted(n for n in blocks if n.startswith(f"PM_{cell}%"))
    body = blocks[cell]
    used = {tok for line in body if line[:1] in "xX" for tok in line.split()[-1:]}
    missing = sorted(n for n in used if n not in blocks)
    if missing:
        raise NetlistError(f"cell {cell} instantiates undefined subckts: {', '.join(missing)}")

    merged = _merge(blocks, cell, parasitic) if merge else 0
    body = blocks[cell]
    ports = tuple(body[0].split()[2:])
    devices = tuple(line.split()[0] for line in body if line[:2] in ("NM", "Nm"))
    lines = [f"* {cell}: {merged} resistors under {MERGE_OHMS:g} ohm merged"]
    for sub in parasitic:
        lines.extend(blocks[sub])
    lines.extend(body)
    return CellNetlist(cell=cell, ports=ports, text="\n".join(lines) + "\n", devices=devices, merged=merged)


def write_cell(kit, cell, folder, merge=True):
    prepared = extract(Path(kit.netlist).read_text(), cell, merge)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.sp"
    temporary = path.with_suffix(".sp.tmp")
    temporary.write_text(prepared.text)
    temporary.replace(path)
    return path, prepared


# INPUTS THAT REACH A PIN

SUPPLIES = ("vdd", "vss")


def reached_inputs(prepared, pin):
    # The inputs whose level can reach the transistors that the pin drives: through their channels to every
    # channel-connected node, and from each gate there back through the stages that drive it. Each parasitic
    # subckt is one net, so its nodes are joined; coupling capacitors are left out, since a side input is held
    # while the pin moves.
    nets = _Classes()
    devices = []
    body = prepared.text.split(f".subckt {prepared.cell} ", 1)[1].splitlines()[1:]
    for line in body:
        words = line.split()
        if not words or words[0].lower() == ".ends":
            continue
        kind = words[0][0].lower()
        if kind == "x":
            nodes = [word.lower() for word in words[1:-1] if "=" not in word and word.lower() not in SUPPLIES]
            for node in nodes[1:]:
                nets.join(node, nodes[0])
        elif kind == "r":
            nets.join(words[1].lower(), words[2].lower())
        elif kind == "n":
            devices.append([word.lower() for word in words[1:5]])
    supplies = {nets.find(name) for name in SUPPLIES}
    inputs = {nets.find(name.lower()): name for name in prepared.ports}
    if nets.find(pin.lower()) not in inputs or inputs[nets.find(pin.lower())] != pin:
        raise NetlistError(f"{pin} is not a port of {prepared.cell}, or shares its net with another")

    stages = _Classes()
    for drain, _, source, _ in devices:
        a, b = nets.find(drain), nets.find(source)
        if a not in supplies and b not in supplies:
            stages.join(a, b)
        for net in (a, b):
            if net not in supplies:
                stages.find(net)
    gates = {}
    for drain, gate, source, _ in devices:
        for net in (nets.find(drain), nets.find(source)):
            if net not in supplies:
                gates.setdefault(stages.find(net), set()).add(nets.find(gate))
    driver = {net: stages.find(net) for net in stages.parent}

    start = nets.find(pin.lower())
    waiting = [stages.find(nets.find(net)) for drain, gate, source, _ in devices if nets.find(gate) == start
               for net in (drain, source) if nets.find(net) not in supplies]
    seen, reached = set(), set()
    while waiting:
        stage = waiting.pop()
        if stage in seen:
            continue
        seen.add(stage)
        for gate in gates.get(stage, ()):
            if gate in inputs:
                reached.add(inputs[gate])
            elif gate in driver:
                waiting.append(driver[gate])
    return sorted(reached - {pin})
