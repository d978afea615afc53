# ============================================================================
# area.py: cell area from LEF against the area rows
# ============================================================================
# Stands in for signoff's area rows, whose figure is taken from the bounding
# box of every shape, rails and N-well overhang included (see signoff/pending).
import re
import tomllib


class AreaError(ValueError):
    pass


SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;\s*$")


def lef_area(path, cell):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise AreaError(f"{cell}: cannot read {path}: {error}") from error
    inside = False
    sizes = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:2] == ["END", cell]:
            inside = False
        elif inside and words[:1] == ["SIZE"]:
            match = SIZE.match(line)
            if not match:
                raise AreaError(f"{cell}: unreadable SIZE line in {path}: {line.strip()}")
            sizes.append((float(match.group(1)), float(match.group(2))))
    if len(sizes) != 1:
        raise AreaError(f"{cell}: {path} holds {len(sizes)} SIZE lines for the macro, not one")
    width, height = sizes[0]
    return width * height


def read_limits(limits_path):
    """The locked limits file as a table; the sizing study reads it too."""
    try:
        with open(limits_path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise AreaError(f"cannot read {limits_path}: {error}") from error


def area_rows(limits_path):
    limits = read_limits(limits_path)
    rows = {}
    for spec in limits.get("spec", []):
        figure = spec.get("figure", "")
        if not figure.endswith(".area_um2") or spec.get("stretch"):
            continue
        if "max" not in spec:
            raise AreaError(f"area row {spec.get('name')} has no max")
        rows[figure[: -len(".area_um2")]] = (spec["name"], float(spec["max"]))
    return rows


def check(cells, lef_pattern, limits_path):
    rows = area_rows(limits_path)
    results = []
    for cell in cells:
        if cell not in rows:
            raise AreaError(f"{cell}: no area row in {limits_path}")
        name, bound = rows[cell]
        area = lef_area(lef_pattern.format(cell=cell), cell)
        results.append((cell, name, area, bound, area <= bound + 1e-9))
    return results


# ----------------------------------------------------------------------------
# Misses listed in signoff/pending
# ----------------------------------------------------------------------------
# A row listed with a reason that does not start with "tool:" is a known miss.
# The "tool:" rows stand for signoff's bounding-box figure and excuse nothing here.
ROW_KEY = re.compile(r"^(\S+):spec:(area_\S+)$")


def listed_misses(pending_path):
    try:
        with open(pending_path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise AreaError(f"cannot read {pending_path}: {error}") from error
    misses = set()
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise AreaError(f"{pending_path}:{number}: a row without a reason: {line.strip()}")
        key, reason = words
        found = ROW_KEY.match(key)
        if found and not reason.startswith("tool:"):
            misses.add(found.group(2))
    return misses


def judge(results, misses):
    """Rows that fail unlisted, and listed rows that are met."""
    unlisted = [name for _, name, _, _, ok in results if not ok and name not in misses]
    stale = [name for _, name, _, _, ok in results if ok and name in misses]
    return unlisted, stale


def report(results, misses=frozenset()):
    lines = [f"{'cell':32s} {'area um2':>9s} {'bound um2':>10s}  result"]
    for cell, name, area, bound, ok in results:
        verdict = "met" if ok else "NOT MET, listed in signoff/pending" if name in misses else "NOT MET"
        lines.append(f"{cell:32s} {area:9.4f} {bound:10.4f}  {verdict}")
    return "\n".join(lines)
