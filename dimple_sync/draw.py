# ============================================================================
# draw.py: picks the drawer for each kind of recipe
# ============================================================================
from . import clocked, compact, layout


def draw(cell_name, recipe, netlist):
    if recipe.kind in ("tap", "fill"):
        return layout.draw_plain(cell_name, recipe, netlist)
    if recipe.kind == "buf":
        layout.check_widths(cell_name, netlist)
        return compact.draw_buf(cell_name, recipe.drive, netlist)
    if recipe.kind == "tie":
        layout.check_widths(cell_name, netlist)
        return compact.draw_tie(cell_name, recipe.drive, netlist)
    if recipe.kind == "clocked":
        return clocked.draw(cell_name, recipe, netlist)
    return layout.draw(cell_name, recipe, netlist)
