from pathlib import Path

TOOLKIT = Path(__file__).parent / "cases" / "liberty" / "toolkit.lib"


def verbs(source, folder):
    output = str(folder / "out.lib")
    return {
        "check": ["check", source],
        "diff": ["diff", source, str(TOOLKIT)],
        "get": ["get", source, "cell(buf_a)/area"],
        "edit": ["edit", source, output, "--set", "cell(buf_a)/area=1"],
        "format": ["format", source, output],
        "subset": ["subset", source, output, "--cell", "buf_a"],
        "merge": ["merge", output, str(TOOLKIT), source],
        "scale": ["scale", source, output, "--capacitance", "pf"],
        "bench": ["bench", source, "--repeats", "1"],
    }
