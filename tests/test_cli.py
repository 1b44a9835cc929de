import json
import subprocess
import sys
from pathlib import Path

import pytest

from recap import budget, characterise, cli, libgen, tree_fit
from recap.kit import Kit
from recap.liberty import read, unquote
from recap.libgen import LibgenError

RECAP = Path(sys.executable).parent / "recap"


def run(arguments, folder):
    return subprocess.run([str(RECAP), *arguments], cwd=folder, capture_output=True, text=True, timeout=60)


def test_plan_of_misspelled_cell_fails(tmp_path):
    result = run(["plan", "DFFHQNx9"], tmp_path)
    assert result.returncode == 1
    assert "DFFHQNx9_ASAP7_75t_R" in result.stderr and "netlist" in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "build").exists()
    assert not list(tmp_path.iterdir())


def test_plan_with_wrong_kit_fails(tmp_path):
    result = run(["--kit", "nokit", "plan"], tmp_path)
    assert result.returncode == 1
    assert "nokit" in result.stderr
    assert result.stdout == ""


def test_lib_of_misspelled_cell_fails_before_any_build(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["lib", "ICGx2", "DFFHQNx9", "--build", str(tmp_path / "build")]) == 1
    assert "DFFHQNx9_ASAP7_75t_R" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


HEADER_LINES = 5


def test_plan_prints_counts_of_named_cell(capsys):
    assert cli.main(["plan", "DFFHQNx2"]) == 0
    lines = capsys.readouterr().out.splitlines()[HEADER_LINES:]
    assert lines[0] == "DFFHQNx2_ASAP7_75t_R: nominal 10, grid at most 212, held 16, one_d 16, refinement at most 380"
    assert lines[1] == "DFFHQNx2_ASAP7_75t_R: states CLK 6, D 4"
    assert lines[2].startswith("DFFHQNx2_ASAP7_75t_R: rx bench at most 53 direct runs and 1 on the full netlist; "
                               "faults 0 transients;")
    assert lines[3] == ("library: nominal 10 (limit 350), grid at most 212, held 16 (limit 250), "
                        "one_d 16 (limit 130), refinement at most 380")
    assert lines[4] == ("library: the grid and refinement limits of 2000 and 1000 hold the transients run, "
                        "and recap lib refuses a plan whose nominal, held or one_d count passes its limit")
    assert lines[5] == ("report: stage study at most 60 transients, random score at most 12 points, CharLib at most "
                        "28 ngspice runs")
    # CLK has load-indexed tables (nine off-grid points a edge) and D pin-level ones (three)
    assert lines[6] == "trees: tree_pin at most 24 direct runs, tree_stage at most 72 transients"
    assert lines[7].startswith("library: at most ")


def test_plan_names_what_it_plans_for_and_what_each_figure_is(capsys):
    assert cli.main(["--flavour", "L", "--corner", "FF", "plan", "DFFHQNx2"]) == 0
    kit = Kit(flavour="L", corner="FF")
    assert capsys.readouterr().out.splitlines()[:HEADER_LINES] == [
        "kit: asap7, flavour L, corner FF, library recap_asap7_seq_L_FF",
        f"kit: models {kit.models}",
        f"kit: netlist {kit.netlist}",
        f"kit: shipped library {kit.liberty}",
        "counts: nominal, held and one_d are exact; grid and refinement are worst cases, with every allowed state on "
        "the whole grid and 4 points inserted on each axis"]


@pytest.mark.parametrize("stage, count", [("nominal", 10), ("held", 16), ("one_d", 16)])
def test_plan_at_an_exact_limit_passes_and_just_past_it_fails(capsys, monkeypatch, stage, count):
    monkeypatch.setitem(characterise.LIMITS, stage, count)
    assert cli.main(["plan", "DFFHQNx2"]) == 0
    assert f"{stage} {count} (limit {count})" in capsys.readouterr().out
    monkeypatch.setitem(characterise.LIMITS, stage, count - 1)
    assert cli.main(["plan", "DFFHQNx2"]) == 1
    out, err = capsys.readouterr()
    assert f"{stage} {count} (limit {count - 1})" in out and out.splitlines()[-1].startswith("ci: report about ")
    assert err == f"recap: error: the {stage} stage plans {count} transients, over its limit {count - 1}, " \
                  f"so recap lib would stop before any run\n"


@pytest.mark.parametrize("stage, count", [("grid", 212), ("refinement", 380)])
def test_plan_past_a_worst_case_limit_passes(capsys, monkeypatch, stage, count):
    monkeypatch.setitem(characterise.LIMITS, stage, count - 1)
    assert cli.main(["plan", "DFFHQNx2"]) == 0
    out, err = capsys.readouterr()
    assert out.count(f"{stage} at most {count}") == 2
    assert err == ""


def test_plan_without_the_signoff_configuration_fails(tmp_path, capsys):
    assert cli.main(["plan", "ICGx2", "--signoff", str(tmp_path / "none.toml")]) == 1
    assert "cannot read the faults of" in capsys.readouterr().err


@pytest.mark.parametrize("names", [["DFFHQNx2"], ["DFFHQNx2_ASAP7_75t_R"], ["DFFHQNx2", "DFFHQNx2_ASAP7_75t_R"]])
def test_plan_takes_short_and_full_names(capsys, names):
    assert cli.main(["plan", *names]) == 0
    lines = capsys.readouterr().out.splitlines()[HEADER_LINES:]
    assert len(lines) == 8 + len(budget.ALLOTMENTS) and lines[0].startswith("DFFHQNx2_ASAP7_75t_R: nominal 10")


SIGNOFF = Path(__file__).parent.parent / "signoff" / "recap.toml"
FLOP = "DFFHQNx2_ASAP7_75t_R"


def plan_in(folder, monkeypatch):
    monkeypatch.chdir(folder)
    return cli.main(["plan", "DFFHQNx2", "--signoff", str(SIGNOFF)])


def test_plan_ends_with_each_ci_step_against_its_allotment(tmp_path, capsys, monkeypatch):
    assert plan_in(tmp_path, monkeypatch) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" about ")[0] for line in lines[-6:]] == [
        "ci: set-up", "ci: unit tests", "ci: make lib", "ci: signoff", "ci: trees", "ci: report"]
    minutes = (10 + 212 + 16 + 16 + 380) * characterise.rate(FLOP)[0] / 120
    assert lines[-4] == (f"ci: make lib about {minutes:.1f} min on 2 cores, allotment 20 "
                         f"(grid and refinement at their worst cases)")


def test_plan_takes_grid_and_refinement_from_the_last_build(tmp_path, capsys, monkeypatch):
    (tmp_path / "build" / "char").mkdir(parents=True)
    used = {"nominal": 10, "grid": 20, "held": 16, "one_d": 16, "refinement": 0}
    (tmp_path / "build" / "char" / f"{FLOP}.json").write_text(json.dumps({"cell": FLOP, "used": used}))
    assert plan_in(tmp_path, monkeypatch) == 0
    minutes = (10 + 20 + 16 + 16 + 0) * characterise.rate(FLOP)[0] / 120
    assert f"ci: make lib about {minutes:.1f} min on 2 cores, allotment 20 (grid and refinement as used by the " \
           f"last build)" in capsys.readouterr().out.splitlines()


def test_plan_with_a_garbled_record_of_the_last_build_fails(tmp_path, capsys, monkeypatch):
    (tmp_path / "build" / "char").mkdir(parents=True)
    (tmp_path / "build" / "char" / f"{FLOP}.json").write_text(json.dumps({"cell": FLOP}))
    assert plan_in(tmp_path, monkeypatch) == 1
    out, err = capsys.readouterr()
    assert f"from build/char/{FLOP}.json: no \"used\" counts" in err
    assert "ci: " not in out


def test_plan_names_a_step_over_its_allotment_and_still_passes(tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(budget.ALLOTMENTS, "signoff", 1)
    assert plan_in(tmp_path, monkeypatch) == 0
    out, err = capsys.readouterr()
    over = [line for line in out.splitlines() if line.startswith("ci: over: ")]
    assert len(over) == 1 and over[0].startswith("ci: over: signoff about ")
    assert over[0].endswith(" min on 2 cores, allotment 1") and err == ""


def test_lib_of_another_flavour_fails_before_any_build(tmp_path, capsys):
    assert cli.main(["lib", "ICGx2_ASAP7_75t_L", "--build", str(tmp_path / "build")]) == 1
    error = capsys.readouterr().err
    assert "ICGx2_ASAP7_75t_L is of flavour L" in error and "ICGx2_ASAP7_75t_L_ASAP7" not in error
    assert not (tmp_path / "build").exists()


def test_liberty_verbs_run_from_the_command(tmp_path):
    library = Path(__file__).parent / "cases" / "liberty" / "toolkit.lib"
    result = run(["liberty", "check", str(library)], tmp_path)
    assert result.returncode == 0 and result.stdout == "2 cells, 9 pins, 4 timing groups, 20 tables\n"
    result = run(["liberty", "get", str(library), "cell(nocell)/area"], tmp_path)
    assert result.returncode == 2 and "no group cell(nocell)" in result.stderr


@pytest.mark.parametrize("command, names", [
    (["bench", "--help"], ["usage: recap bench", "rx", "paths", "kit_cap"]),
    (["liberty", "--help"], ["usage: recap liberty", "check", "merge", "bench"]),
    (["--kit", "asap7", "liberty", "-h"], ["usage: recap liberty"]),
    (["bench", "rx", "--help"], ["usage: recap bench rx", "--sidecar"]),
    (["verify", "--help"], ["usage: recap verify", "--seed", "--points", "build/lib/recap_asap7_seq_R_TT.lib"]),
    (["--flavour", "L", "verify", "-h"], ["usage: recap verify", "build/lib/recap_asap7_seq_L_TT.lib"]),
])
def test_help_of_commands_that_parse_their_own_arguments(tmp_path, command, names):
    result = run(command, tmp_path)
    assert result.returncode == 0 and result.stderr == ""
    assert all(name in result.stdout for name in names)


def option_lines(text):
    # Each option or positional of argparse's help starts a line at two spaces
    return [line.strip() for line in text.splitlines() if line.startswith("  ") and not line.startswith("   ")]


@pytest.mark.parametrize("command, options", [
    (["--help"], {"--kit KIT": "asap7", "--flavour FLAVOUR": "R", "--corner CORNER": "TT"}),
    (["lib", "--help"], {"cells": "ICGx2 DFFHQNx2", "-j JOBS, --jobs JOBS": f"{characterise.default_jobs()} here",
                         "--build BUILD": "build"}),
])
def test_every_option_has_help_with_its_default(tmp_path, command, options):
    result = run(command, tmp_path)
    assert result.returncode == 0
    lines = {line.split("  ")[0]: line for line in option_lines(result.stdout)}
    for option, default in options.items():
        assert option in lines and "(default: " in lines[option], lines.get(option)
        assert default in lines[option].split("(default: ")[1]


def test_unknown_option_of_another_command_fails(tmp_path):
    result = run(["plan", "--bogus"], tmp_path)
    assert result.returncode == 2 and "unrecognized arguments: --bogus" in result.stderr


# VERIFY

def test_verify_runs_as_the_readme_says(tmp_path):
    result = run(["verify", "--seed", "17", "--points", "1"], tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.startswith("recap verify: ") and "build/lib/recap_asap7_seq_R_TT.lib" in result.stderr


def test_verify_reads_the_library_of_the_selected_corner(tmp_path):
    result = run(["--corner", "FF", "verify", "--seed", "17", "--points", "1"], tmp_path)
    assert result.returncode == 1 and "build/lib/recap_asap7_seq_R_FF.lib" in result.stderr


def test_known_miss_verify_names_a_missing_library_three_times(tmp_path):
    # Listed miss. The benches' library loader puts the path before the reader's error, which already names it
    # twice, and that loader lies outside the command line of verify
    result = run(["verify", "--seed", "17", "--points", "1"], tmp_path)
    assert result.returncode == 1 and result.stderr.count("build/lib/recap_asap7_seq_R_TT.lib") == 3


def test_verify_without_its_seed_fails_with_its_usage(tmp_path):
    result = run(["verify", "--points", "1"], tmp_path)
    assert result.returncode == 2 and "usage: recap verify" in result.stderr and "--seed" in result.stderr


# LIBRARY BUILD

FULL = "recap_asap7_seq_R_TT"
CELL_FILE = '''library ({name}) {{
  comment : "made-up cell file";
  capacitive_load_unit (1, ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  cell ({cell}) {{
    pin (A) {{
      direction : input;
      capacitance : {capacitance};
    }}
  }}
}}
'''


def made_up_build(monkeypatch, fail=None, capacitance=1):
    # Characterisation and cell files are stand-ins, so that the command's own handling of files is what runs
    def characterise_cells(kit, library, cells, build, jobs):
        if fail == "characterise":
            raise characterise.CharacteriseError("made-up failure of the characterisation")
        return {cell: {"cell": cell, "pins": {}} for cell in cells}

    def write_cell(shipped, summary, kit, folder, name, grids=None):
        cell = summary["cell"]
        if fail == cell:
            raise LibgenError(f"{cell}: made-up failure of the cell file")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{cell}.json").write_text(json.dumps({"cell": cell}))
        path = folder / f"{cell}.lib"
        path.write_text(CELL_FILE.format(name=name, cell=cell, capacitance=capacitance))
        return [path]

    def write_trees(summaries, conditions, folder, library_name, left_out=()):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{library_name}_trees.json").write_text("made-up trees")
        return {"trees": [], "misses": [{"cell": "C", "pin": "A", "edge": "rise", "reason": "made-up miss"}]}

    monkeypatch.setattr(characterise, "characterise", characterise_cells)
    monkeypatch.setattr(libgen, "write_cell", write_cell)
    monkeypatch.setattr(tree_fit, "write_trees", write_trees)


def tree(folder):
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def earlier_build(build):
    files = {f"lib/{FULL}.lib": "full library of an earlier build", f"lib/{FULL}_pf.lib": "its pF copy",
             "lib/notes.txt": "not written by recap", "lib/cells/DFFHQNx2_ASAP7_75t_R.lib": "another cell",
             "lib/cells/DFFHQNx2_ASAP7_75t_R.json": "another sidecar", "lib/cells/ICGx2_ASAP7_75t_R.lib": "earlier",
             "lib/cells/ICGx2_ASAP7_75t_R.2.lib": "earlier second part", "lib/cells/ICGx2_ASAP7_75t_R.json": "earlier",
             "lib/cells/ICGx2_ASAP7_75t_R.notes": "not written by recap", "char/miller.csv": "full Miller table"}
    for name, text in files.items():
        (build / name).parent.mkdir(parents=True, exist_ok=True)
        (build / name).write_text(text)
    return tree(build)


def test_lib_of_some_cells_writes_a_library_named_for_them_and_deletes_nothing_else(tmp_path, capsys, monkeypatch):
    made_up_build(monkeypatch)
    build = tmp_path / "build"
    before = earlier_build(build)
    assert cli.main(["lib", "ICGx2", "--build", str(build)]) == 0
    out = capsys.readouterr().out
    after = tree(build)
    replaced = [f"lib/cells/ICGx2_ASAP7_75t_R.{kind}" for kind in ("lib", "2.lib", "json")]
    kept = [name for name in before if name not in replaced]
    assert {name: after.get(name) for name in kept} == {name: before[name] for name in kept}
    assert "lib/cells/ICGx2_ASAP7_75t_R.2.lib" not in after
    assert b"cell (ICGx2_ASAP7_75t_R)" in after["lib/cells/ICGx2_ASAP7_75t_R.lib"]
    assert set(after) - set(before) == {f"lib/{FULL}_ICGx2.lib", f"lib/{FULL}_ICGx2_pf.lib", "char/miller_ICGx2.csv"}
    for name in (f"{FULL}_ICGx2.lib", f"{FULL}_ICGx2_pf.lib"):
        library = read(build / "lib" / name).library
        assert [unquote(cell.args[0]) for cell in library.groups("cell")] == ["ICGx2_ASAP7_75t_R"]
        assert "ICGx2_ASAP7_75t_R only, not the full library" in unquote(library.attribute("comment"))
    assert f"wrote {build / 'lib' / FULL}_ICGx2.lib, a library of ICGx2_ASAP7_75t_R only" in out
    assert f"the full library {build / 'lib' / FULL}.lib is not written by a build of some cells, so its copy of " \
           f"these cells may differ from {build / 'lib' / 'cells'} until the next full build" in out
    assert sorted(path.name for path in build.iterdir()) == ["char", "lib"]


def test_lib_of_every_cell_writes_the_full_library_and_deletes_nothing_else(tmp_path, capsys, monkeypatch):
    made_up_build(monkeypatch)
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    (build / "lib" / "notes.txt").write_text("not written by recap")
    assert cli.main(["lib", "--build", str(build)]) == 0
    out = capsys.readouterr().out
    cells = [f"{name}_ASAP7_75t_R" for name in cli.LIBRARY_CELLS]
    assert set(tree(build)) == {f"lib/{FULL}.lib", f"lib/{FULL}_pf.lib", "lib/notes.txt", "char/miller.csv",
                                f"trees/{FULL}_trees.json",
                                *(f"lib/cells/{cell}.{kind}" for cell in cells for kind in ("lib", "json"))}
    library = read(build / "lib" / f"{FULL}.lib").library
    assert [unquote(cell.args[0]) for cell in library.groups("cell")] == cells
    assert unquote(library.attribute("comment")) == "made-up cell file"
    assert out.startswith(f"recap: wrote {build / 'lib' / FULL}.lib (6 cells, 0 Miller rows) in ")
    assert f"recap: wrote {build / 'trees' / FULL}_trees.json (0 trees, 1 pins and edges left out as misses)" in out
    assert "recap: tree miss C A rise: made-up miss" in out


def test_full_lib_warns_of_cell_files_that_it_did_not_write(tmp_path, capsys, monkeypatch):
    made_up_build(monkeypatch)
    build = tmp_path / "build"
    assert cli.main(["lib", "ICGx2", "DFFHQNx1", "--build", str(build)]) == 0
    (build / "lib" / "cells" / "notes.txt").write_text("not written by recap")
    capsys.readouterr()
    assert cli.main(["lib", "--build", str(build)]) == 0
    assert capsys.readouterr().err == f"recap: warning: {build / 'lib' / 'cells'} also holds " \
        "DFFHQNx1_ASAP7_75t_R.json, DFFHQNx1_ASAP7_75t_R.lib, notes.txt, which this build did not write\n"
    assert (build / "lib" / "cells" / "DFFHQNx1_ASAP7_75t_R.lib").is_file()


def test_known_miss_full_library_keeps_its_copy_of_a_cell_built_again_alone(tmp_path, capsys, monkeypatch):
    # Listed miss. A build of some cells rewrites their cell files and summaries but not the full library, so
    # the two disagree until the next full build; the command says so, and signoff run in between would mix them
    made_up_build(monkeypatch)
    build = tmp_path / "build"
    assert cli.main(["lib", "--build", str(build)]) == 0
    made_up_build(monkeypatch, capacitance=2)
    assert cli.main(["lib", "ICGx2", "--build", str(build)]) == 0
    full = read(build / "lib" / f"{FULL}.lib").library.group("cell", "ICGx2_ASAP7_75t_R").group("pin", "A")
    alone = read(build / "lib" / "cells" / "ICGx2_ASAP7_75t_R.lib").library.group("cell", "ICGx2_ASAP7_75t_R")
    assert full.number("capacitance") == 1 and alone.group("pin", "A").number("capacitance") == 2


def test_lib_names_the_full_library_whatever_the_order_of_its_cells(tmp_path, capsys, monkeypatch):
    made_up_build(monkeypatch)
    build = tmp_path / "build"
    assert cli.main(["lib", *reversed(cli.LIBRARY_CELLS), "--build", str(build)]) == 0
    library = read(build / "lib" / f"{FULL}.lib").library
    assert [unquote(cell.args[0]) for cell in library.groups("cell")] == \
        [f"{name}_ASAP7_75t_R" for name in cli.LIBRARY_CELLS]
    assert cli.main(["lib", "DHLx1", "ICGx2_ASAP7_75t_R", "--build", str(build)]) == 0
    assert (build / "lib" / f"{FULL}_ICGx2_DHLx1.lib").is_file()


@pytest.mark.parametrize("fail", ["characterise", "ICGx2_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_R"])
def test_failed_lib_leaves_the_earlier_build_as_it_was(tmp_path, capsys, monkeypatch, fail):
    made_up_build(monkeypatch, fail)
    build = tmp_path / "build"
    before = earlier_build(build)
    assert cli.main(["lib", "--build", str(build)]) == 1
    assert "made-up failure" in capsys.readouterr().err
    assert tree(build) == before
    assert sorted(path.name for path in build.iterdir()) == ["char", "lib"]


# COMMITTED TREES

def tree_file(value):
    return {"library": "recap_asap7_seq_R_TT", "generator": "recap lib", "units": {"capacitance": "fF",
            "resistance": "ohm", "time": "ps"}, "conditions": {"vdd": 0.7},
            "trees": [{"cell": "C", "pin": "A", "state": "s", "index": 0, "edge": "rise", "slew": 5.0, "load": 1.44,
                       "c0a": value, "c0b": 0.5, "r": 2000.0, "cb": 0.1}], "misses": []}


def test_trees_command_writes_and_compares_the_committed_copy(tmp_path):
    fresh = tmp_path / "build" / "trees" / "recap_asap7_seq_R_TT_trees.json"
    fresh.parent.mkdir(parents=True)
    fresh.write_text(json.dumps(tree_file(0.4123456)))
    (tmp_path / "liberty").mkdir()
    result = run(["trees"], tmp_path)
    assert result.returncode == 1 and "cannot read the trees liberty/recap_asap7_seq_R_TT_trees.json" in result.stderr

    assert run(["trees", "--commit"], tmp_path).returncode == 0
    committed = json.loads((tmp_path / "liberty" / "recap_asap7_seq_R_TT_trees.json").read_text())
    assert committed["trees"][0]["c0a"] == 0.41235
    result = run(["trees"], tmp_path)
    assert result.returncode == 0 and "equals the fresh build" in result.stdout

    fresh.write_text(json.dumps(tree_file(0.41236)))
    result = run(["trees"], tmp_path)
    assert result.returncode == 1
    assert "tree C A rise at 5 ps and 1.44 fF: c0a fresh 0.41236, committed 0.41235" in result.stderr
