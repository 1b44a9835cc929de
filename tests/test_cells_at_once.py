import threading
import time
from concurrent.futures import CancelledError
from types import SimpleNamespace

import pytest

from recap import characterise, measure, spice
from recap.characterise import CharacteriseError, Context, run_all, run_cells
from recap.kit import Kit
from recap.pool import worker_pool


def plan(cell):
    return SimpleNamespace(cell=cell)


class FakeRun:
    # Stands for a cell's stages: it sleeps for its cell's time, notes when it started and returns its name
    started = []
    seconds = {}
    failing = set()
    stopping = set()
    cancelled = set()

    def __init__(self, context, plan):
        self.cell = plan.cell

    def run(self):
        FakeRun.started.append(self.cell)
        time.sleep(FakeRun.seconds.get(self.cell, 0.0))
        if self.cell in FakeRun.failing:
            raise CharacteriseError(f"{self.cell} failed")
        if self.cell in FakeRun.stopping:
            raise characterise.StoppedError("grid: the build stopped on an error of another cell")
        if self.cell in FakeRun.cancelled:
            raise CancelledError()
        return {"cell": self.cell}


@pytest.fixture
def cells(monkeypatch):
    FakeRun.started, FakeRun.seconds = [], {}
    FakeRun.failing, FakeRun.stopping, FakeRun.cancelled = set(), set(), set()
    monkeypatch.setattr(characterise, "CellRun", FakeRun)
    sizes = {"SMALL": 10, "LARGE": 500, "MIDDLE": 100}
    monkeypatch.setattr(characterise, "planned_counts", lambda plan: {"grid": sizes[plan.cell]})
    context = SimpleNamespace(stopped=threading.Event(), pool=SimpleNamespace(shutdown=lambda **_: None))
    return context


@pytest.mark.parametrize("order", [("SMALL", "LARGE", "MIDDLE"), ("MIDDLE", "SMALL", "LARGE")])
def test_summaries_keep_the_library_order_and_the_largest_cell_starts_first(cells, order):
    FakeRun.seconds = {"LARGE": 0.2, "MIDDLE": 0.1}
    found = run_cells(cells, [plan(cell) for cell in order])
    assert list(found) == list(order)
    assert all(found[cell] == {"cell": cell} for cell in order)
    assert FakeRun.started[0] == "LARGE"


def test_cells_run_at_once(cells):
    FakeRun.seconds = {"SMALL": 0.5, "LARGE": 0.5, "MIDDLE": 0.5}
    started = time.monotonic()
    run_cells(cells, [plan(cell) for cell in ("SMALL", "LARGE", "MIDDLE")])
    assert time.monotonic() - started < 1.0


def test_a_failed_cell_stops_the_build_with_its_own_error(cells):
    FakeRun.seconds = {"LARGE": 0.3}
    FakeRun.failing = {"SMALL"}
    with pytest.raises(CharacteriseError, match="SMALL failed"):
        run_cells(cells, [plan(cell) for cell in ("SMALL", "LARGE", "MIDDLE")])
    assert cells.stopped.is_set()


@pytest.mark.parametrize("order", [("SMALL", "LARGE", "MIDDLE"), ("MIDDLE", "LARGE", "SMALL")])
def test_the_first_error_is_reported_and_not_a_cell_that_stopped_on_it(cells, order):
    # A cell that stops on another's error may end before the error's own cell does
    FakeRun.seconds = {"MIDDLE": 0.2}
    FakeRun.failing, FakeRun.stopping, FakeRun.cancelled = {"MIDDLE"}, {"SMALL"}, {"LARGE"}
    with pytest.raises(CharacteriseError, match="MIDDLE failed"):
        run_cells(cells, [plan(cell) for cell in order])


def test_stage_after_another_cell_failed_runs_nothing(tmp_path):
    context = Context(kit=Kit(), build=tmp_path, conditions=measure.Conditions(vdd=0.7), netlists={}, jobs=1)
    context.stopped.set()
    with worker_pool(1) as pool:
        context.pool = pool
        with pytest.raises(CharacteriseError, match="grid: the build stopped on an error of another cell"):
            run_all(context, [(plan("CELL"), None, [None])], "grid")
    assert context.done == 0


def test_build_times_only_the_sessions_that_ngspice_ran(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_timed", lambda session, build: (
        [{"slew": slew} for slew in session.points], None if session.state_key == "CACHED" else 1.5))
    monkeypatch.setattr(characterise, "_session",
                        lambda context, plan, state, points: SimpleNamespace(state_key=state.key, points=points))
    context = Context(kit=Kit(), build=tmp_path, conditions=measure.Conditions(vdd=0.7), netlists={}, jobs=1)
    work = [(plan("CELL"), SimpleNamespace(key="RAN"), [5.0, 10.0]),
            (plan("CELL"), SimpleNamespace(key="CACHED"), [20.0])]
    assert run_all(context, work, "grid") == [[{"slew": 5.0}, {"slew": 10.0}], [{"slew": 20.0}]]
    assert context.timed["CELL"] == [2, 1.5] and context.done == 3
