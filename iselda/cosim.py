"""The calibration logic for a d_cosim deck that the project writes itself (iselda.typ, iselda.rtlmatch).

ngspice lowercases the d_cosim model's sim_args path, even inside its quotes and brackets, so a deck that
names build/iselda_cal.vvp by its absolute path loses the logic wherever that path holds a capital letter
(the VVP prints "Unable to open input file" and the logic's outputs stay at their start). Here the logic is
copied into the run folder under a lowercase name, and the deck names it relative to that folder, where
ngspice runs: a name that lowercasing leaves as it is, from any path a clone may have.
"""

import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the logic as bench/full.sp names it, and the name it takes in a run folder (lowercase, relative)
SIM_ARGS = 'sim_args=["$ROOT/build/iselda_cal.vvp"]'
LOGIC = "iselda_cal.vvp"


def logic_in_folder(text, folder, root=ROOT):
    """The deck text with its d_cosim logic in the run folder: root's build/iselda_cal.vvp copied to
    folder/LOGIC, and the one sim_args of the text (SIM_ARGS) naming LOGIC. The deck must run with folder
    as its working directory. ValueError when the text has not exactly one SIM_ARGS, FileNotFoundError when
    the logic is not built (make logic)."""
    if text.count(SIM_ARGS) != 1:
        raise ValueError(f"the deck names the logic {text.count(SIM_ARGS)} times as {SIM_ARGS}, not once")
    logic = Path(root) / "build/iselda_cal.vvp"
    if not logic.is_file():
        raise FileNotFoundError(f"{logic} is not built (make logic)")
    copy = Path(folder) / LOGIC
    # a link left in the folder (signoff links the logic into its run folders) is replaced, not written through
    if copy.is_symlink() or copy.exists():
        copy.unlink()
    shutil.copyfile(logic, copy)
    return text.replace(SIM_ARGS, f'sim_args=["{LOGIC}"]')
