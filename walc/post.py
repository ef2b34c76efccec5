# ------------------------------------------------------------------------
# post.py  Figures of a bench run for sign-off
# ------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from walc import chain, screen
from walc.energy import EnergyError
from walc.levels import LevelError
from walc.raw import RawError, read_raw

BENCHES = {"chain": (chain.RAW, chain.figures), "screen": (screen.RAW, screen.figures)}
ERRORS = (RawError, EnergyError, LevelError, chain.ChainError, screen.ScreenError)


class PostError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if value is None:
        raise PostError(f"{name} is not set; run the bench under sign-off")
    try:
        number = float(value)
    except ValueError:
        raise PostError(f"{name} is '{value}', not a number")
    if not math.isfinite(number) or number <= 0:
        raise PostError(f"{name} is {value}")
    return number


def run_figures(bench, folder, vdd, freq):
    if bench not in BENCHES:
        raise PostError(f"no bench '{bench}'; benches are {', '.join(BENCHES)}")
    raw, measure = BENCHES[bench]
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise PostError(f"no run.log in the run folder of {bench}")
    rows = measure(read_raw(folder / raw), log.read_text(errors="replace"), vdd, freq)
    if not rows:
        raise PostError(f"{bench} gave no figure")
    for name, value in rows:
        if not math.isfinite(value):
            raise PostError(f"{bench} figure {name} is {value}")
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m walc.post BENCH", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("SIGNOFF_DIR is not set; run the bench under sign-off")
        rows = run_figures(argv[0], folder, setting("SIGNOFF_VDD"), setting("SIGNOFF_FREQ"))
    except ERRORS + (PostError,) as error:
        print(f"walc post: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
