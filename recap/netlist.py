import re
from dataclasses import dataclass
from pathlib import Path


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class CellNetlist:
    cell: str
    ports: tuple
    text: str
    devices: tuple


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


def extract(netlist_text, cell):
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

    ports = tuple(body[0].split()[2:])
    devices = tuple(line.split()[0] for line in body if line[:2] in ("NM", "Nm"))
    lines = []
    for sub in parasitic:
        lines.extend(blocks[sub])
    lines.extend(body)
    return CellNetlist(cell=cell, ports=ports, text="\n".join(lines) + "\n", devices=devices)


def write_cell(kit, cell, folder):
    prepared = extract(Path(kit.netlist).read_text(), cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.sp"
    temporary = path.with_suffix(".sp.tmp")
    temporary.write_text(prepared.text)
    temporary.replace(path)
    return path, prepared
