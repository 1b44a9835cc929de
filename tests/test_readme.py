import re
import subprocess
import sys
from pathlib import Path

import pytest

from recap import characterise, libgen
from recap.liberty import read, unquote

ROOT = Path(__file__).parent.parent
README = (ROOT / "README.md").read_text()
RECAP = Path(sys.executable).parent / "recap"
COMMAND = re.compile(r"`(?:taskset -c \d+ )?(?:\.venv/bin/)?recap ([^`]*)`")
KIT_OPTIONS = ("--kit", "--flavour", "--corner")
LEFT_OUT = ("setup", "hold", "recovery", "removal", "non_seq_setup", "non_seq_hold", "min_pulse_width",
            "internal_power", "leakage_power", "cell_leakage_power")


def documented():
    # Each command of the README as its kit options, the words that name it and the options it is shown with
    found = {}
    for text in COMMAND.findall(README):
        words = text.split()
        kit = []
        while words and words[0] in KIT_OPTIONS:
            kit += words[:2]
            words = words[2:]
        path = []
        while words and re.fullmatch(r"[a-z_]+", words[0]):
            path.append(words.pop(0))
        options = found.setdefault(tuple(path), (set(), set()))
        options[0].update(kit[::2])
        options[1].update(word.split("=")[0] for word in words if word.startswith("--"))
    return found


def section(title):
    return README.split(f"\n## {title}\n")[1].split("\n## ")[0]


# COMMANDS

def help_text(folder, *words):
    result = subprocess.run([str(RECAP), *words, "--help"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and result.stderr == "", result.stderr
    return result.stdout


def test_the_readme_shows_the_kit_options_and_the_commands_that_had_none(tmp_path):
    found = documented()
    kit = set.union(*(options for options, _ in found.values()))
    assert {"--flavour", "--corner"} <= kit and all(f"`{option}`" in README for option in KIT_OPTIONS)
    assert all(option in help_text(tmp_path) for option in kit)
    assert {"--seed", "--points"} <= found[("verify",)][1]


@pytest.mark.parametrize("path", sorted(documented()), ids=" ".join)
def test_every_option_that_the_readme_shows_is_in_the_help_of_its_command(tmp_path, path):
    text = help_text(tmp_path, *path)
    assert f"usage: recap {' '.join(path)}" in text
    assert all(option in text for option in documented()[path][1])


# WHAT THE LIBRARY HOLDS

def test_the_groups_that_the_readme_leaves_out_are_not_in_the_committed_library():
    text = section("What the library holds")
    assert all(name in text for name in LEFT_OUT)
    assert all(kind in text for kind in characterise.DELAY_TYPES)
    library = read(ROOT / "liberty" / "recap_asap7_seq_R_TT.lib").library
    kinds, names = set(), set()
    for cell in library.groups("cell"):
        names.update(item.name for item in cell.items)
        for pin in cell.groups("pin"):
            names.update(item.name for item in pin.items)
            kinds.update(unquote(timing.attribute("timing_type") or "combinational")
                         for timing in pin.groups("timing"))
    assert kinds and kinds <= set(characterise.DELAY_TYPES)
    assert not names & {"internal_power", "leakage_power", "cell_leakage_power"}


# FIGURES

def test_the_figures_of_the_readme_agree_with_the_code():
    assert "at most 50 KB. A cell whose file would exceed 50 KB" in README and libgen.FILE_LIMIT == 50 * 1024
    assert "four points inserted on each axis" in README and characterise.MAX_INSERTED == 4
    assert re.search(r"`recap lib` took [\d.]+ minutes \([\d,]+ s\) for the six cells at commit [0-9a-f]{7}", README)
