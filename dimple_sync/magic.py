# ============================================================================
# magic.py: Magic Tcl for GDS and LEF, and the site LEF
# ============================================================================
import os
import re
import subprocess

from . import template as tp

SITE_LEF = f"""# Written by dimple_sync (python -m dimple_sync site).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE {tp.SITE}
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE {tp.um(tp.SITE_WIDTH):.3f} BY {tp.um(tp.ROW_HEIGHT):.3f} ;
END {tp.SITE}

END LIBRARY
"""


class MagicError(RuntimeError):
    pass


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not os.path.isfile(path):
        raise MagicError(f"no Magic startup file at {path}")
    return path


def views_script(cells, mag_dir, gds_dir, lef_dir):
    lines = ["drc off", "gds drccheck off", f"addpath {mag_dir}"]
    for cell in cells:
        lines += [
            f"load {cell} -silent",
            "select top cell",
            f"gds write {gds_dir}/{cell}.gds",
            f"lef write {lef_dir}/{cell}.lef",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def write_views(cells, mag_dir, gds_dir, lef_dir, work_dir):
    for folder in (gds_dir, lef_dir, work_dir):
        os.makedirs(folder, exist_ok=True)

    # old views must not pass for new ones if Magic stops early
    for cell in cells:
        for path in (os.path.join(gds_dir, f"{cell}.gds"), os.path.join(lef_dir, f"{cell}.lef")):
            if os.path.exists(path):
                os.remove(path)
    script = os.path.join(work_dir, "views.tcl")
    with open(script, "w") as handle:
        handle.write(views_script(cells, os.path.abspath(mag_dir), os.path.abspath(gds_dir),
                                  os.path.abspath(lef_dir)))
    log = os.path.join(work_dir, "views.log")
    with open(log, "w") as handle:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile(), os.path.abspath(script)],
                                stdout=handle, stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        raise MagicError(f"Magic exited {result.returncode}; see {log}")
    for cell in cells:
        for path in (os.path.join(gds_dir, f"{cell}.gds"), os.path.join(lef_dir, f"{cell}.lef")):
            if not os.path.isfile(path):
                raise MagicError(f"Magic wrote no {path}; see {log}")
    with open(log) as handle:
        text = handle.read()
    if "Error" in text or "error:" in text:
        raise MagicError(f"Magic reported an error; see {log}")
    for cell in cells:
        path = os.path.join(lef_dir, f"{cell}.lef")
        with open(path) as handle:
            lef = handle.read()
        with open(path, "w") as handle:
            handle.write(body_ties_to_obs(lef, cell))


# ----------------------------------------------------------------------------
# Body pins
# ----------------------------------------------------------------------------
# Magic's LEF writer follows a body pin's well through a tie inside a cell
# and puts the tie's li1 pad into the pin, where a router or the power grid
# check would take it for a connection to the rail. The pad moves to OBS,
# and the pin keeps its well.
BODY_PINS = ("VPB", "VNB")


def body_ties_to_obs(lef, cell):
    moved = []
    for pin in BODY_PINS:
        found = re.search(rf"(  PIN {pin}\n.*?  END {pin}\n)", lef, re.S)
        if not found:
            continue
        block = found.group(1)
        kept, layer = [], None
        for line in block.splitlines(keepends=True):
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
                if layer == "li1":
                    continue
            if layer == "li1" and words[:1] == ["RECT"]:
                moved.append(line)
                continue
            kept.append(line)
        lef = lef.replace(block, "".join(kept))
    if not moved:
        return lef
    if "\n  OBS\n" not in lef:
        raise MagicError(f"{cell}: a body tie's li1 but no OBS in the LEF")
    head, tail = lef.split("\n  OBS\n", 1)
    if tail.startswith("      LAYER li1 ;\n"):
        tail = tail.replace("      LAYER li1 ;\n", "      LAYER li1 ;\n" + "".join(moved), 1)
    else:
        tail = "      LAYER li1 ;\n" + "".join(moved) + tail
    return head + "\n  OBS\n" + tail

