import json
from dataclasses import dataclass
from pathlib import Path

from recap import characterise
from recap.bench.stage import ROUND_LIMIT
from recap.characterise import CharacteriseError

CORES = 2

# 2-core minutes, in CI order
ALLOTMENTS = {"set-up": 2, "unit tests": 4, "make lib": 20, "signoff": 12, "trees": 6, "report": 3}

# MEASURED FIGURES

MEASURED = {
    # the fresh-clone CI runs on 2 cores at cf2b178, 50 s both, and the 44 s that CharLib's environment took
    # on its own here when make setup took it in
    "set-up minutes": 1.57,
    # the same runs, 151 and 152 s
    "unit test minutes": 2.53,
    # The wall time that signoff's own checks add to our benches and faults, which they run beside: the signoff
    # step of the same runs (586 and 591 s) less this module's estimate of our benches and faults there (478 s)
    "signoff check seconds": 110.0,
    # tree_stage on 2 workers with trees made from the receiver tables for its test, 172 transients by kind: a
    # transient with the real pins and the lumped capacitance beside them, one with the lumped capacitance alone,
    # and a round of the tree and the two-piece load; the stage study runs the same decks
    "stage pins seconds": 3.76,
    "stage lumped seconds": 0.29,
    "stage round seconds": 0.61,
    # the CharLib section alone on the same build, 33 core-seconds for 28 runs with its environment made by
    # make setup
    "CharLib run seconds": 1.19,
}

# Core-seconds of one rx bench run at the 20 ps ceiling, from one bench of each cell on 2 cores at 41a4119 with
# its proofs; the random score runs the same decks
BENCH_SECONDS = {cell: {"rx direct run": seconds, "score point": seconds}
                 for cell, seconds in (("ICGx2", 0.40), ("DFFHQNx2", 0.52), ("DFFLQNx1", 0.50), ("DHLx1", 0.23),
                                       ("SDFHx1", 0.56), ("DFFASRHQNx1", 0.65))}

# worst cases in the plan
RECORDED_STAGES = ("grid", "refinement")


def _short(cell):
    return cell.split("_ASAP7_")[0]


def bench_seconds(cell, run):
    if _short(cell) not in BENCH_SECONDS:
        raise CharacteriseError(f"{cell} has no measured time of one {run}")
    return BENCH_SECONDS[_short(cell)][run]


# WORK OF EACH CELL

@dataclass
class CellWork:
    cell: str
    counts: dict
    recorded: bool
    rx: int
    faults: int
    score: int
    rate: float = None
    tree_points: int = 0

    @property
    def seconds(self):
        # of one transient, as the last build ran them where it ran any
        return self.rate if self.rate is not None else characterise.rate(self.cell)[0]


def lib_counts(cell, planned, folder):
    # counts by stage, and whether a record gave them
    path = Path(folder) / f"{cell}.json"
    if not path.exists():
        return dict(planned), False
    try:
        record = json.loads(path.read_text())
        if not isinstance(record, dict) or record.get("cell") != cell:
            raise ValueError(f"not a record of {cell}")
        if not isinstance(record.get("used"), dict):
            raise ValueError('no "used" counts')
        used = {stage: record["used"].get(stage) for stage in RECORDED_STAGES}
        for stage, count in used.items():
            if count is None:
                raise ValueError(f"no used {stage} count")
            if isinstance(count, bool) or not isinstance(count, int) or count < 0:
                raise ValueError(f"the used {stage} count {count!r} is not a count of transients")
    except (OSError, ValueError) as error:
        raise CharacteriseError(f"cannot take the last build's transient counts from {path}: {error}; "
                                f"remove it or build {cell} again") from None
    return {**planned, **used}, True


def measured_rate(cell, folder):
    # seconds of one transient over those that the last build ran, or None without a record or a run
    path = Path(folder) / f"{cell}.json"
    if not path.exists():
        return None
    try:
        ran = json.loads(path.read_text()).get("ran")
        if ran is None:
            return None
        transients, seconds = ran["transients"], ran["seconds"]
        if isinstance(transients, bool) or not isinstance(transients, int) or transients < 0 \
                or isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not seconds >= 0:
            raise ValueError(f"{ran!r} is not a count of transients and their seconds")
    except (OSError, ValueError, AttributeError, KeyError, TypeError) as error:
        raise CharacteriseError(f"cannot take the last build's transient time from {path}: {error}") from None
    return seconds / transients if transients else None


# STEPS

@dataclass
class Estimate:
    step: str
    minutes: float
    note: str = ""

    @property
    def allotment(self):
        return ALLOTMENTS[self.step]

    @property
    def over(self):
        return self.minutes > self.allotment


def _minutes(core_seconds, fixed_minutes=0.0):
    return core_seconds / CORES / 60.0 + fixed_minutes


def _source(work):
    recorded = [_short(cell.cell) for cell in work if cell.recorded]
    worst = [_short(cell.cell) for cell in work if not cell.recorded]
    if not worst:
        return "grid and refinement as used by the last build"
    if not recorded:
        return "grid and refinement at their worst cases"
    return (f"grid and refinement as used by the last build for {', '.join(recorded)}, "
            f"worst cases for {', '.join(worst)}")


def make_lib(work, full_runs=None):
    # full_runs holds, by cell, the merge proof's full-netlist runs that no record of its figures covers
    full_runs = full_runs or {}
    seconds = 0.0
    for cell in work:
        full = characterise.rate(cell.cell)[1]
        seconds += sum(cell.counts.values()) * cell.seconds + full_runs.get(cell.cell, 0) * full
    return Estimate("make lib", _minutes(seconds), _source(work))


def signoff(work):
    seconds = sum(cell.rx * bench_seconds(cell.cell, "rx direct run") + cell.faults * cell.seconds for cell in work)
    return Estimate("signoff", _minutes(seconds, MEASURED["signoff check seconds"] / 60.0),
                    "rx direct runs and fault transients at most")


def stage_seconds(points, lumped=False):
    # each point with its rounds at their limit
    per_point = MEASURED["stage pins seconds"] + ROUND_LIMIT * MEASURED["stage round seconds"]
    return points * (per_point + (MEASURED["stage lumped seconds"] if lumped else 0.0))


def trees(work, tree_stage_points):
    seconds = sum(cell.tree_points * cell.seconds for cell in work) + stage_seconds(tree_stage_points, lumped=True)
    return Estimate("trees", _minutes(seconds), "tree_pin and tree_stage in signoff, rounds at their limit")


def report(work, stage_points, charlib_runs):
    seconds = stage_seconds(stage_points) \
        + charlib_runs * MEASURED["CharLib run seconds"] \
        + sum(cell.score * bench_seconds(cell.cell, "score point") for cell in work)
    return Estimate("report", _minutes(seconds), "score points at most")


def estimates(work, stage_points, charlib_runs, tree_stage_points=0, full_runs=None):
    return [Estimate("set-up", MEASURED["set-up minutes"]), Estimate("unit tests", MEASURED["unit test minutes"]),
            make_lib(work, full_runs), signoff(work), trees(work, tree_stage_points),
            report(work, stage_points, charlib_runs)]


def lines(steps):
    def figure(step):
        return f"{step.step} about {step.minutes:.1f} min on {CORES} cores, allotment {step.allotment:g}"

    return [f"ci: {figure(step)}" + (f" ({step.note})" if step.note else "") for step in steps] \
        + [f"ci: over: {figure(step)}" for step in steps if step.over]
