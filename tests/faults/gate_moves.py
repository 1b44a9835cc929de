import json
import sys
import tempfile
from pathlib import Path

from recap import measure, spice
from recap.kit import Kit
from recap.liberty import read
from recap.netlist import write_cell
from recap.states import SideState

CELL = "ICGx2_ASAP7_75t_R"
PIN = "CLK"


def direct(kit, netlist, ports, state, index, slew, load, conditions, build):
    session = spice.Session(
        cell=CELL, netlist=Path(netlist).resolve(), ports=ports, models=kit.models, osdi=kit.osdi, pin=PIN,
        inputs=("ENA", "SE", "CLK"), outputs=("GCLK",), sequence=list(state.sequence),
        first_edge=state.first_edge, predicted=list(state.predicted),
        points=[spice.Point(slew, load, (400.0, 400.0))], conditions=conditions, state_key=state.key)
    return spice.run(session, build)[0]["edges"][index]


def main():
    kit = Kit()
    original = Path(f"build/netlist/{CELL}.sp")
    if not original.is_file():
        sys.exit(f"{original} is missing; the fault needs the netlist of the clean build to compare with")
    conditions = measure.Conditions.from_library(read(kit.liberty).library)
    sidecar = json.load(open(f"build/lib/cells/{CELL}.json"))["pins"][PIN]["receiver"]
    summary = json.load(open(f"build/char/{CELL}.json"))["pins"][PIN]
    slews = summary["slews"]
    slew = slews[-2] + 0.37 * (slews[-1] - slews[-2])
    with tempfile.TemporaryDirectory() as folder:
        changed, prepared = write_cell(kit, CELL, folder)
        if changed.read_text() == original.read_text():
            sys.exit("the patched netlist preparation changed nothing")
        worst = 0.0
        for edge in ("rise", "fall"):
            state = SideState.from_dict(sidecar[edge]["state"])
            index, load = sidecar[edge]["index"], sidecar[edge]["load"]
            before = direct(kit, original, prepared.ports, state, index, slew, load, conditions, folder)
            after = direct(kit, changed, prepared.ports, state, index, slew, load, conditions, folder)
            for figure in ("c1", "c2"):
                ratio = abs(after[figure] - before[figure]) / max(0.05 * before[figure], 0.02)
                print(f"{CELL} {PIN} {edge} {figure} at {slew:.4g} ps: {before[figure]:.4g} fF "
                      f"becomes {after[figure]:.4g} fF, ratio {ratio:.3g}")
                worst = max(worst, ratio)
    if worst <= 1.0:
        sys.exit(f"the doubled gate length moves the held receiver tables by at most {worst:.3g} of the bound")


if __name__ == "__main__":
    main()
