#!/usr/bin/env python3
# ============================================================================
# draw_schematics.py: writes the xschem schematics of the cells
# ============================================================================
# Usage: python tools/draw_schematics.py [FOLDER]   (default: schematics/)
import sys
from pathlib import Path

from dimple_sync.schematics import CHOICE_FILE, SIZING_FILE, write_all

ROOT = Path(__file__).resolve().parent.parent


def main(argv):
    outdir = Path(argv[1]) if len(argv) > 1 else ROOT / "schematics"
    try:
        for path in write_all(outdir, ROOT / SIZING_FILE, ROOT / CHOICE_FILE):
            print(path)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
