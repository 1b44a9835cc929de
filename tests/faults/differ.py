import json
import sys


def interpolate(axis, values, x):
    index = max(i for i in range(len(axis) - 1) if axis[i] <= x)
    fraction = (x - axis[index]) / (axis[index + 1] - axis[index])
    return values[index] + fraction * (values[index + 1] - values[index])


def main(cell, pin):
    summary = json.load(open(f"build/char/{cell}.json"))
    data = summary["pins"][pin]
    slews, load = data["slews"], data["nominal"][1]
    tables = {}
    for edge in ("rise", "fall"):
        held = data["held"][edge]["greatest"]
        runs = {run["slew"]: run for run in summary["runs"]
                if run["state"] == held["state"] and run["load"] == load}
        for figure in ("c1", "c2"):
            tables[edge, figure] = [runs[s]["edges"][held["index"]][figure] for s in slews]

    # rx points at 37% of the first, a middle and the last interval
    middle = len(slews) // 2 - 1
    points = [slews[i] + 0.37 * (slews[i + 1] - slews[i]) for i in (0, middle, len(slews) - 2)]
    worst = 0.0
    for figure in ("c1", "c2"):
        for x in points:
            rise = interpolate(slews, tables["rise", figure], x)
            fall = interpolate(slews, tables["fall", figure], x)
            ratio = abs(rise - fall) / max(0.05 * fall, 0.02)
            print(f"{cell} {pin} {figure} at {x:.4g} ps: rise {rise:.4g} fF, fall {fall:.4g} fF, ratio {ratio:.3g}")
            worst = max(worst, ratio)
    if worst <= 1.0:
        sys.exit(f"{cell} {pin}: rise and fall receiver tables differ by at most {worst:.3g} of the bound; "
                 "a swap could not be caught")


if __name__ == "__main__":
    main(*sys.argv[1:3])
