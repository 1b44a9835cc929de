import sys
import tempfile
from pathlib import Path

from recap.bench.stage import StageError
from recap.bench.tree_stage import tree_stage
from recap.tree_fit import STAGE_BOUNDS

CASE = "INVx1 Y to SDFHx1 D"
LIBRARY = "build/lib/recap_asap7_seq_R_TT.lib"
TREES = "recap_asap7_seq_R_TT_trees.json"
LEFT_OUT = "liberty/recap_asap7_seq_R_TT_trees_left_out.json"


def delay_error(trees, folder):
    found = tree_stage(LIBRARY, "build/lib/cells", trees, None, folder, 2, only=[CASE], left_out=LEFT_OUT)
    return found["figures"]["worst_delay_err_pct"]["delay_error_pct"]


def main():
    # The committed trees against this build's, on the one case whose tree is written
    with tempfile.TemporaryDirectory() as folder:
        try:
            clean = delay_error(Path("liberty") / TREES, Path(folder) / "committed")
            faulted = delay_error(Path("build/trees") / TREES, Path(folder) / "built")
        except StageError as error:
            sys.exit(f"the named case {CASE} did not run: {error}")
    bound = STAGE_BOUNDS["delay"]
    print(f"{CASE}: receiver delay {clean:+.3f}% off with the committed trees, {faulted:+.3f}% with this build's")
    if abs(clean) > bound:
        sys.exit(f"the committed trees already miss the {bound:g}% bound on {CASE}, so the case shows nothing")
    if abs(faulted) <= bound:
        sys.exit(f"the fault moves {CASE} only to {faulted:+.3f}%, within the {bound:g}% bound")


if __name__ == "__main__":
    main()
