from pathlib import Path

import pytest

from recap import libgen, measure, spice
from recap.kit import Kit

CASES = Path(__file__).parent / "cases" / "miller"
SLEW, LOAD = 40.0, 1.0


def run(cell, predicted, build):
    kit = Kit()
    session = spice.Session(
        cell=cell, netlist=CASES / "cells.sp", ports=("VSS", "VDD", "A", "Y"), models=CASES / "models.sp",
        osdi=kit.osdi, pin="A", inputs=("A",), outputs=("Y",), sequence=[{"A": 0}], first_edge="rise",
        predicted=predicted, points=[spice.Point(SLEW, LOAD, (200.0, 200.0))],
        conditions=measure.Conditions(vdd=0.7), state_key=f"A:rise::{cell}")
    return spice.run(session, build)[0]


def summary(switching, held):
    held_state = "A:rise::MILLERHOLD"
    return {
        "cell": "MILLER",
        "pins": {"A": {"full": ["A:rise::MILLERINV"], "slews": [SLEW], "loads": [LOAD], "nominal": [SLEW, LOAD],
                       "held": {"rise": {"greatest": {"state": held_state, "index": 0}},
                                "fall": {"greatest": {"state": held_state, "index": 1}}}}},
        "runs": [{"state": "A:rise::MILLERINV", **switching}, {"state": held_state, **held}],
    }


def test_miller_part_is_the_coupling_capacitor(tmp_path):
    # Switching, A and Y move apart by twice the swing, so A sees 0.5 + 2 * 0.3 fF; held, 0.5 + 0.3 fF.
    switching = run("MILLERINV", [{"Y": "fall"}, {"Y": "rise"}], tmp_path)
    held = run("MILLERHOLD", [{"Y": "held"}, {"Y": "held"}], tmp_path)
    rows = libgen.miller_rows(summary(switching, held))
    assert {row["edge"] for row in rows} == {"rise", "fall"}
    for row in rows:
        assert float(row["switching_ff"]) == pytest.approx(1.1, rel=0.01)
        assert float(row["held_ff"]) == pytest.approx(0.8, rel=0.01)
        assert float(row["miller_ff"]) == pytest.approx(0.3, rel=0.02)
