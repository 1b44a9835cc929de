import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


KITS = ("asap7",)
FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CORNERS = ("TT", "FF", "SS")
CELL_SUFFIX = "_ASAP7_75t_"


def _root(variable):
    value = os.environ.get(variable)
    if not value:
        raise KitError(f"{variable} is not set; it must name the folder of the installed kit")
    return Path(value)


@dataclass(frozen=True)
class Kit:
    name: str = "asap7"
    flavour: str = "R"
    corner: str = "TT"

    def __post_init__(self):
        if self.name not in KITS:
            raise KitError(f"unknown kit {self.name!r}; Recap knows {', '.join(KITS)}")
        if self.flavour not in FLAVOURS:
            raise KitError(f"unknown flavour {self.flavour!r}; the kit has {', '.join(FLAVOURS)}")
        if self.corner not in CORNERS:
            raise KitError(f"unknown corner {self.corner!r}; the kit has {', '.join(CORNERS)}")

    # KIT FILES

    @property
    def netlist(self):
        return _root("PDK_ROOT") / "asap7" / "netlist" / f"asap7sc7p5t_28_{self.flavour}.sp"

    @property
    def models(self):
        return _root("PDK_ROOT") / "asap7" / "models" / "ngspice" / f"7nm_{self.corner}.pm"

    @property
    def osdi(self):
        return _root("PDK_ROOT") / "asap7" / "models" / "osdi" / "bsimcmg.osdi"

    @property
    def liberty(self):
        name = f"asap7sc7p5t_SEQ_{FLAVOURS[self.flavour]}_{self.corner}_nldm_220123.lib"
        return _root("FLOW_HOME") / "platforms" / "asap7" / "lib" / "NLDM" / name

    @property
    def lef(self):
        return _root("FLOW_HOME") / "platforms" / "asap7" / "lef" / f"asap7sc7p5t_28_{self.flavour}_1x_220121a.lef"

    @property
    def library_name(self):
        return f"recap_{self.name}_seq_{self.flavour}_{self.corner}"

    def cell(self, name):
        # A full name as the Liberty and signoff spell it is taken as it is, if its flavour is the selected one
        base, suffix, flavour = name.partition(CELL_SUFFIX)
        if not suffix:
            return f"{name}{CELL_SUFFIX}{self.flavour}"
        if flavour not in FLAVOURS:
            raise KitError(f"cell {name} names an unknown flavour {flavour!r}; the kit has {', '.join(FLAVOURS)}")
        if flavour != self.flavour:
            raise KitError(f"cell {name} is of flavour {flavour}, but flavour {self.flavour} is selected; "
                           f"give {base} or select --flavour {flavour}")
        return name

    def files(self):
        return {"netlist": self.netlist, "models": self.models, "osdi": self.osdi,
                "liberty": self.liberty, "lef": self.lef}

    def check_files(self):
        for role, path in self.files().items():
            if not path.is_file():
                raise KitError(f"kit file missing ({role}): {path}")

    # CELL NAME CONFIRMATION

    def confirm_cells(self, cells):
        self.check_files()
        patterns = {
            "netlist": lambda c: re.compile(rf"^\.subckt\s+{re.escape(c)}\s", re.I | re.M),
            "liberty": lambda c: re.compile(rf"^\s*cell\s*\(\s*\"?{re.escape(c)}\"?\s*\)", re.M),
            "lef": lambda c: re.compile(rf"^MACRO\s+{re.escape(c)}\s*$", re.M),
        }
        texts = {role: self.files()[role].read_text(errors="replace") for role in patterns}
        for cell in cells:
            for role, pattern in patterns.items():
                if not pattern(cell).search(texts[role]):
                    raise KitError(f"cell {cell} is not in the kit's {role}: {self.files()[role]}")


def lef_area(lef_text, cell):
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$",
                      lef_text, re.M | re.S)
    if not match:
        raise KitError(f"cell {cell} has no MACRO in the LEF")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.M)
    if not size:
        raise KitError(f"MACRO {cell} has no SIZE in the LEF")
    return float(size.group(1)) * float(size.group(2))
