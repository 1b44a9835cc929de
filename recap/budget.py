import json
from dataclasses import dataclass
from pathlib import Path

from recap import characterise
from recap.characterise import CharacteriseError

CORES = 2

# 2-core minutes, in CI order
ALLOTMENTS = {"set-up": 2, "unit tests": 4, "make lib": 20, "signoff": 12, "report": 3}

# MEASURED FIGURES

MEASURED = {
    # CI on 2 cores at 6b9bd95
    "set-up minutes": 1.5,
    # CI on 2 cores at 6b9bd95
    "unit test minutes": 3.2,
    # signoff's liberty, logic, arcs and rebuilt checks without our benches, wall time on 2 cores at 6b9bd95
    "signoff check seconds": 587.0,
    # placeholder until the report's stage study is timed
    "stage transient seconds": 5.0,
    # placeholder until the report's CharLib runs are timed
    "CharLib run seconds": 2.0,
}

# Seconds of one bench run on one core, by cell. The characteriser's merged figures stand in until the rx
# bench's direct runs and the random score's points are timed on their own.
BENCH_SECONDS = {cell: {"rx direct run": merged, "score point": merged}
                 for cell, (merged, _) in characterise.SECONDS.items()}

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
        merged, full = characterise.rate(cell.cell)
        seconds += sum(cell.counts.values()) * merged + full_runs.get(cell.cell, 0) * full
    return Estimate("make lib", _minutes(seconds), _source(work))


def signoff(work):
    seconds = sum(cell.rx * bench_seconds(cell.cell, "rx direct run") + cell.faults * characterise.rate(cell.cell)[0]
                  for cell in work)
    return Estimate("signoff", _minutes(seconds, MEASURED["signoff check seconds"] / 60.0),
                    "rx direct runs and fault transients at most")


def report(work, stage_transients, charlib_runs):
    seconds = stage_transients * MEASURED["stage transient seconds"] \
        + charlib_runs * MEASURED["CharLib run seconds"] \
        + sum(cell.score * bench_seconds(cell.cell, "score point") for cell in work)
    return Estimate("report", _minutes(seconds), "score points at most")


def estimates(work, stage_transients, charlib_runs, full_runs=None):
    return [Estimate("set-up", MEASURED["set-up minutes"]), Estimate("unit tests", MEASURED["unit test minutes"]),
            make_lib(work, full_runs), signoff(work), report(work, stage_transients, charlib_runs)]


def lines(steps):
    def figure(step):
        return f"{step.step} about {step.minutes:.1f} min on {CORES} cores, allotment {step.allotment:g}"

    return [f"ci: {figure(step)}" + (f" ({step.note})" if step.note else "") for step in steps] \
        + [f"ci: over: {figure(step)}" for step in steps if step.over]
