import os
from pathlib import Path

import pytest

from recap.liberty import parse, read, subset, write_file
from recap.liberty.command import main
from recap.liberty.lint import warnings

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "liberty"
NAMES = CASES / "names.lib"
TEXT = NAMES.read_text()
SHIPPED = Path(os.environ.get("FLOW_HOME", "")) / "platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"

# Each warned cell of the case, the text at its line and the warning
WARNED = {
    "and_b": ('function : "A * B";', "cell(and_b)/pin(Y): function names B, which the cell does not declare"),
    "tristate_c": ('three_state : "EN";',
                   "cell(tristate_c)/pin(Y): three_state names EN, which the cell does not declare"),
    "bundle_d": ("bundle (Y) {", "cell(bundle_d)/bundle(Y) has no members"),
    "bus_e": ('function : "D[4]";', "cell(bus_e)/pin(Y): function names D[4], outside bus D[0:3]"),
    "node_f": ('function : "A * IQ";', "cell(node_f)/pin(Y): function names IQ, which the cell does not declare"),
}
CLEAN = ["bus_g", "bundle_h", "flop_i", "table_j", "tristate_k"]
HEADER = "library (x) {\n  type (down4) {\n    bit_width : 4;\n    bit_from : 3;\n    bit_to : 0;\n  }\n"


def line_of(text, name):
    return text.count("\n", 0, text.index(WARNED[name][0], text.index(f"cell ({name})"))) + 1


def expected(path, names, text=TEXT):
    return [f"{path}:{line_of(text, name)}: warning: {WARNED[name][1]}" for name in names]


def cell(body):
    return parse(f"{HEADER}  cell (c) {{\n{body}\n  }}\n}}\n")


# THE CASE

def test_check_warns_at_each_line_and_keeps_exit_0(capsys):
    assert main(["check", str(NAMES)]) == 0
    captured = capsys.readouterr()
    assert captured.out == "10 cells, 23 pins, 0 timing groups, 0 tables\n"
    assert captured.err.splitlines() == expected(NAMES, WARNED)


@pytest.mark.parametrize("name", [*WARNED, *CLEAN])
def test_each_cell_alone_warns_only_of_itself(tmp_path, capsys, name):
    alone = tmp_path / f"{name}.lib"
    write_file(subset(read(NAMES), [name]), alone)
    assert main(["check", str(alone)]) == 0
    lines = capsys.readouterr().err.splitlines()
    assert [line.split(": warning: ")[1] for line in lines] == ([WARNED[name][1]] if name in WARNED else [])


@pytest.mark.parametrize("library", [ROOT / "liberty" / "recap_asap7_seq_R_TT.lib", SHIPPED, CASES / "toolkit.lib",
                                     CASES / "commented.lib"], ids=["committed", "shipped", "toolkit", "commented"])
def test_libraries_that_opensta_reads_print_no_warning(capsys, library):
    assert main(["check", str(library)]) == 0
    assert capsys.readouterr().err == ""


def test_warning_in_an_included_file_names_that_file_and_its_line(tmp_path, capsys):
    included = tmp_path / "and_b.lib"
    cell_text = TEXT[TEXT.index("  cell (and_b) {"):TEXT.index("  cell (tristate_c) {")]
    included.write_text(cell_text)
    including = tmp_path / "including.lib"
    including.write_text(TEXT.replace(cell_text, "  include_file (and_b.lib);\n"))
    assert main(["check", str(including)]) == 0
    lines = capsys.readouterr().err.splitlines()
    assert lines == expected(included, ["and_b"], cell_text) + expected(including, list(WARNED)[1:],
                                                                         including.read_text())


# NAMES AT THE LIMIT

@pytest.mark.parametrize("body, found", [
    ('    pin (A) {\n    }\n    pin (Y) {\n      function : "!A";\n    }', []),
    ('    pin (A) {\n    }\n    pin (Y) {\n      function : "!a";\n    }',
     ["pin(Y): function names a, which the cell does not declare"]),
    ('    pin (A, B) {\n    }\n    pin (Y) {\n      function : "A ^ B";\n    }', []),
    ('    bus (D) {\n      bus_type : down4;\n    }\n    pin (Y) {\n      function : "D[0] D[3]";\n    }', []),
    ('    bus (D) {\n      bus_type : down4;\n    }\n    pin (Y) {\n      function : "D[4]";\n    }',
     ["pin(Y): function names D[4], outside bus D[3:0]"]),
    ('    bus (D) {\n      bus_type : down4;\n      pin (D[1]) {\n        function : "D[0]\'";\n      }\n    }',
     []),
    ('    bus (D) {\n      bus_type : down4;\n      pin (D[1]) {\n        function : "E";\n      }\n    }',
     ["bus(D)/pin(D[1]): function names E, which the cell does not declare"]),
    ('    ff_bank (IQ, IQN, 4) {\n    }\n    pin (Y) {\n      function : "IQ[2] + IQN[0]";\n    }', []),
    ('    latch (IQ, IQN) {\n    }\n    pin (Y) {\n      three_state : "IQN";\n      function : "IQ";\n    }', []),
    ('    pin (A) {\n    }\n    test_cell () {\n      pin (Y) {\n        function : "A";\n      }\n    }',
     ["test_cell()/pin(Y): function names A, which the cell does not declare"]),
], ids=["pin", "case", "two names", "bus", "past bus", "bus member", "bus member names", "bank", "latch",
        "test_cell"])
def test_names_just_inside_and_just_past_what_the_cell_declares(body, found):
    assert [line.split("warning: cell(c)/")[1] for line in warnings(cell(body))] == found
