"""Print the margins of a loop gain written by a bench's wrdata."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, loop_margins, read_wrdata


def main(argv):
    if len(argv) != 2:
        print("usage: margins.py FILE (in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        freq, vectors = read_wrdata(Path(folder) / argv[1], ["loop_gain"])
        margins = loop_margins(freq, vectors["loop_gain"])
    except MeasureError as err:
        print(f"margins.py: {err}", file=sys.stderr)
        return 1

    print(f"phase_margin_deg = {margins.phase_margin_deg:.4g}")
    print(f"crossover_hz = {margins.crossover_hz:.6g}")
    if margins.gain_margin_db is None:
        print("phase never reaches -180 degrees in the sweep, so no gain margin")
    else:
        print(f"gain_margin_db = {margins.gain_margin_db:.4g}")
        print(f"phase_crossover_hz = {margins.phase_crossover_hz:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
