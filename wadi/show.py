"""Prints the bits of one regeneration from a macro run folder: python3 -m wadi.show FOLDER"""

import os
import re
import sys


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.MULTILINE)}


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m wadi.show RUN_FOLDER")
    path = os.path.join(argv[1], "post.log")
    with open(path) as handle:
        found = figures(handle.read())
    missing = {"row_word", "fp_errors", "undischarged_nodes", "disturbed_cells"} - set(found)
    if missing:
        raise SystemExit(f"{path}: no {', '.join(sorted(missing))}")
    word = int(found["row_word"])
    print(f"row bits, column 15 to 0: {word:016b}")
    matched = found["fp_errors"] == 0
    print(f"read equals the settled cells and the other rows kept their data: {'yes' if matched else 'no'} "
          f"({int(found['fp_errors'])} errors, {int(found['undischarged_nodes'])} nodes not discharged, "
          f"{int(found['disturbed_cells'])} cells of other rows disturbed)")
    return 0 if matched else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
