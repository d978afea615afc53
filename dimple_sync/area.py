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


def area_rows(limits_path):
    try:
        with open(limits_path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise AreaError(f"cannot read {limits_path}: {error}") from error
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


def report(results):
    lines = [f"{'cell':32s} {'area um2':>9s} {'bound um2':>10s}  result"]
    for cell, _, area, bound, ok in results:
        lines.append(f"{cell:32s} {area:9.4f} {bound:10.4f}  {'met' if ok else 'NOT MET'}")
    return "\n".join(lines)
