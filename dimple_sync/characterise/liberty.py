# ============================================================================
# liberty.py: Liberty writer for the characterised cells
# ============================================================================
from . import CharacteriseError
from .clocked import clocked_of
from .corners import corner as corner_named
from .functions import function_of

NS = 1e9
PF = 1e12
PJ = 1e12
NW = 1e9

MAX_TRANSITION = 1.5

HEADER = """library ("{name}") {{
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000, "pf");
    revision : 1.0;
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_max_transition : {max_transition:.7f};
    default_leakage_power_density : 0.0;
    default_operating_conditions : "{corner}";
    operating_conditions ("{corner}") {{
        voltage : {vdd:.7f};
        process : 1.0;
        temperature : {temp:.7f};
        tree_type : "balanced_tree";
    }}
    nom_process : 1.0;
    nom_temperature : {temp:.7f};
    nom_voltage : {vdd:.7f};
    voltage_map ("VPWR", {vdd:.7f});
    voltage_map ("VPB", {vdd:.7f});
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    lu_table_template ("delay_template_5x5") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5");
        index_2 ("1, 2, 3, 4, 5");
    }}
    power_lut_template ("energy_template_5x5") {{
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5");
        index_2 ("1, 2, 3, 4, 5");
    }}
    power_lut_template ("energy_template_5") {{
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3, 4, 5");
    }}
    lu_table_template ("constraint_template_3x3") {{
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }}
    lu_table_template ("constraint_template_3") {{
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }}
"""

PG_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
           ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB"))


def number(value):
    text = f"{value:.7f}"
    return "0.0000000" if text == "-0.0000000" else text


def row(values, scale):
    return '"' + ", ".join(number(value * scale) for value in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def open(self, text):
        self.lines.append("    " * self.depth + text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.lines.append("    " * self.depth + "}")

    def attribute(self, name, value):
        self.lines.append("    " * self.depth + f"{name} : {value};")

    def table(self, name, template, index_1, values, scale, index_2=None, index_2_scale=PF):
        self.open(f'{name} ("{template}")')
        self.lines.append("    " * self.depth + f"index_1 ({row(index_1, NS)});")
        if index_2 is None:
            self.lines.append("    " * self.depth + f"values ({row(values, scale)});")
        else:
            self.lines.append("    " * self.depth + f"index_2 ({row(index_2, index_2_scale)});")
            rows = [row(line, scale) for line in values]
            indent = "    " * (self.depth + 1)
            self.lines.append("    " * self.depth + "values (" + (", \\\n" + indent).join(rows) + ");")
        self.close()


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
def cell_head(writer, cell, result, area):
    """Area, leakage and supply pins, as every cell starts; a state with no
    condition (a tie's) gives the cell's leakage alone."""
    writer.open(f'cell ("{cell}")')
    writer.attribute("area", f"{area:.4f}")
    leakage = result["leakage"]
    if not leakage:
        raise CharacteriseError(f"{cell}: no leakage state")
    writer.attribute("cell_leakage_power", number(sum(state["power"] for state in leakage) / len(leakage) * NW))
    for state in leakage:
        if not state["when"]:
            continue
        writer.open("leakage_power ()")
        writer.attribute("value", number(state["power"] * NW))
        writer.attribute("when", f'"{state["when"]}"')
        writer.close()
    for name, kind, bias in PG_PINS:
        writer.open(f'pg_pin ("{name}")')
        writer.attribute("pg_type", f'"{kind}"')
        if bias:
            writer.attribute("related_bias_pin", f'"{bias}"')
        else:
            writer.attribute("physical_connection", '"device_layer"')
        writer.attribute("voltage_name", f'"{name}"')
        writer.close()


def delay_tables(writer, arcs, slews, loads):
    """Delay and transition tables of each edge of a timing group."""
    for arc in sorted(arcs, key=lambda arc: arc["edge"]):
        writer.table(f"cell_{arc['edge']}", "delay_template_5x5", slews, arc["delay"], NS, loads)
        writer.table(f"{arc['edge']}_transition", "delay_template_5x5", slews, arc["slew"], NS, loads)


def open_input(writer, cell, pin, result, slews, clock=False):
    """Opens an input pin's group with its capacitance and internal power."""
    capacitance = result["capacitance"].get(pin)
    if capacitance is None:
        raise CharacteriseError(f"{cell}: no capacitance for pin {pin}")
    writer.open(f'pin ("{pin}")')
    writer.attribute("direction", '"input"')
    if clock:
        writer.attribute("clock", '"true"')
    writer.attribute("capacitance", number((capacitance["rise"] + capacitance["fall"]) / 2 * PF))
    writer.attribute("rise_capacitance", number(capacitance["rise"] * PF))
    writer.attribute("fall_capacitance", number(capacitance["fall"] * PF))
    writer.attribute("max_transition", number(MAX_TRANSITION))
    writer.attribute("related_ground_pin", '"VGND"')
    writer.attribute("related_power_pin", '"VPWR"')
    hidden = result["input_power"].get(pin, {})
    if hidden:
        writer.open("internal_power ()")
        for edge in ("rise", "fall"):
            if edge in hidden:
                writer.table(f"{edge}_power", "energy_template_5", slews, hidden[edge], PJ)
        writer.close()


def write_cell(writer, result, area):
    cell = result["cell"]
    if clocked_of(cell):
        write_clocked_cell(writer, result, area)
        return
    function, _ = function_of(cell)
    slews, loads = result["slews"], result["loads"]
    if not function.constants and (len(slews) != 5 or len(loads) != 5):
        raise CharacteriseError(f"{cell}: tables must be 5 by 5")

    cell_head(writer, cell, result, area)

    # statetable of a sequential function
    if function.statetable:
        inputs, node, entries = function.statetable
        writer.open(f'statetable ("{inputs}", "{node}")')
        indent = "    " * (writer.depth + 1)
        writer.attribute("table", '"' + (", \\\n" + indent).join(entries) + '"')
        writer.close()

    # inputs
    for pin in function.inputs:
        open_input(writer, cell, pin, result, slews)
        writer.close()

    # constant outputs of a tie
    if function.constants:
        for pin, level in function.constants:
            writer.open(f'pin ("{pin}")')
            writer.attribute("direction", '"output"')
            writer.attribute("function", f'"{level}"')
            writer.attribute("max_transition", number(MAX_TRANSITION))
            writer.attribute("related_ground_pin", '"VGND"')
            writer.attribute("related_power_pin", '"VPWR"')
            writer.close()
        writer.close()
        return

    # output
    writer.open(f'pin ("{function.output}")')
    writer.attribute("direction", '"output"')
    if function.statetable:
        writer.attribute("internal_node", f'"{function.statetable[1]}"')
        writer.attribute("state_function", f'"{function.statetable[1]}"')
    else:
        writer.attribute("function", f'"{function.liberty_function}"')
    writer.attribute("max_capacitance", number(result["max_load"] * PF))
    writer.attribute("max_transition", number(MAX_TRANSITION))
    writer.attribute("related_ground_pin", '"VGND"')
    writer.attribute("related_power_pin", '"VPWR"')

    groups = {}
    for arc in result["timing"]:
        groups.setdefault((arc["pin"], arc["when"]), []).append(arc)
    for (pin, when), arcs in sorted(groups.items()):
        writer.open("internal_power ()")
        writer.attribute("related_pin", f'"{pin}"')
        if when:
            writer.attribute("when", f'"{when}"')
        for arc in sorted(arcs, key=lambda arc: arc["edge"]):
            writer.table(f"{arc['edge']}_power", "energy_template_5x5", slews, arc["energy"], PJ, loads)
        writer.close()
    for (pin, when), arcs in sorted(groups.items()):
        senses = {arc["sense"] for arc in arcs}
        writer.open("timing ()")
        writer.attribute("related_pin", f'"{pin}"')
        writer.attribute("timing_sense", f'"{senses.pop() if len(senses) == 1 else "non_unate"}"')
        writer.attribute("timing_type", '"combinational"')
        if when:
            writer.attribute("when", f'"{when}"')
            writer.attribute("sdf_cond", f'"{when}"')
        delay_tables(writer, arcs, slews, loads)
        writer.close()
    writer.close()
    writer.close()


# ----------------------------------------------------------------------------
# Clocked cells
# ----------------------------------------------------------------------------
def constraint_group(writer, related, kind, tables, slews, output=None):
    """One timing group of constraints against a related pin: 3 by 3 tables
    of related and constrained slew, or rows of the related slew alone."""
    writer.open("timing ()")
    writer.attribute("related_pin", f'"{related}"')
    if output:
        writer.attribute("related_output_pin", f'"{output}"')
    writer.attribute("timing_type", f'"{kind}"')
    for edge in ("rise", "fall"):
        if edge not in tables:
            continue
        values = tables[edge]
        if len(values) != len(slews) or (isinstance(values[0], list) and
                                         any(len(line) != len(slews) for line in values)):
            raise CharacteriseError(f"{kind} {edge} table from {related} is not {len(slews)} wide")
        if isinstance(values[0], list):
            writer.table(f"{edge}_constraint", "constraint_template_3x3", slews, values, NS, slews, NS)
        else:
            writer.table(f"{edge}_constraint", "constraint_template_3", slews, values, NS)
    writer.close()


def write_clocked_cell(writer, result, area):
    cell = result["cell"]
    function, _ = clocked_of(cell)
    slews, loads = result["slews"], result["loads"]
    if len(slews) != 5 or len(loads) != 5:
        raise CharacteriseError(f"{cell}: tables must be 5 by 5")
    constraints = result.get("constraints")
    if not constraints:
        raise CharacteriseError(f"{cell}: no constraint tables")
    try:
        grid = constraints["slews"]
        tables = constraints["tables"]
        pulses = constraints["pulses"]
        wanted = {
            function.clock: [("min_pulse_width", function.clock, pulses[function.clock], function.output)],
            function.data: [("setup_rising", function.clock, tables["setup"], None),
                            ("hold_rising", function.clock, tables["hold"], None)],
            function.clear: [("recovery_rising", function.clock, tables["recovery"], None),
                             ("removal_rising", function.clock, tables["removal"], None),
                             ("min_pulse_width", function.clear, pulses[function.clear], function.output)],
        }
    except KeyError as error:
        raise CharacteriseError(f"{cell}: no {error.args[0]} constraints") from None
    for kind, edges in (("setup", ("rise", "fall")), ("hold", ("rise", "fall")), ("recovery", ("rise",)),
                        ("removal", ("rise",))):
        if set(tables[kind]) != set(edges):
            raise CharacteriseError(f"{cell}: {kind} tables hold {sorted(tables[kind])}, not {list(edges)}")
    if set(pulses[function.clock]) != {"rise", "fall"} or set(pulses[function.clear]) != {"fall"}:
        raise CharacteriseError(f"{cell}: pulse widths of {sorted(pulses[function.clock])} on "
                                f"{function.clock} and {sorted(pulses[function.clear])} on {function.clear}")

    cell_head(writer, cell, result, area)
    for state, inverted, next_state in function.ff_groups():
        writer.open(f'ff ("{state}","{inverted}")')
        writer.attribute("clear", f'"!{function.clear}"')
        writer.attribute("clocked_on", f'"{function.clock}"')
        writer.attribute("next_state", f'"{next_state}"')
        writer.close()

    # inputs
    for pin in function.inputs:
        open_input(writer, cell, pin, result, slews, clock=pin == function.clock)
        for kind, related, values, output in wanted[pin]:
            try:
                constraint_group(writer, related, kind, values, grid, output)
            except CharacteriseError as error:
                raise CharacteriseError(f"{cell}: {error}") from None
        writer.close()

    # output
    writer.open(f'pin ("{function.output}")')
    writer.attribute("direction", '"output"')
    writer.attribute("function", f'"{function.liberty_function}"')
    writer.attribute("max_capacitance", number(result["max_load"] * PF))
    writer.attribute("max_transition", number(MAX_TRANSITION))
    writer.attribute("related_ground_pin", '"VGND"')
    writer.attribute("related_power_pin", '"VPWR"')
    groups = {}
    for arc in result["timing"]:
        groups.setdefault(arc["pin"], []).append(arc)
    if sorted(groups) != sorted((function.clock, function.clear)):
        raise CharacteriseError(f"{cell}: arcs from {sorted(groups)}, not from {function.clock} and {function.clear}")
    for pin, arcs in sorted(groups.items()):
        writer.open("internal_power ()")
        writer.attribute("related_pin", f'"{pin}"')
        for arc in sorted(arcs, key=lambda arc: arc["edge"]):
            writer.table(f"{arc['edge']}_power", "energy_template_5x5", slews, arc["energy"], PJ, loads)
        writer.close()
    for pin, arcs in sorted(groups.items()):
        kinds = {(arc["type"], arc["sense"]) for arc in arcs}
        if len(kinds) != 1:
            raise CharacteriseError(f"{cell}: arcs from {pin} differ in type or sense")
        kind, sense = kinds.pop()
        writer.open("timing ()")
        writer.attribute("related_pin", f'"{pin}"')
        writer.attribute("timing_sense", f'"{sense}"')
        writer.attribute("timing_type", f'"{kind}"')
        delay_tables(writer, arcs, slews, loads)
        writer.close()
    writer.close()
    writer.close()


def library_name(prefix, corner_name):
    return f"{prefix}__{corner_named(corner_name).library}"


def write_library(path, prefix, corner_name, results, areas, command):
    corner = corner_named(corner_name)
    name = library_name(prefix, corner_name)
    writer = Writer()
    writer.lines.append(f"/* {name}: written by {command}; edits are lost on the next run. */")
    writer.lines += HEADER.format(name=name, corner=corner.library, vdd=corner.vdd, temp=corner.temp,
                                  max_transition=MAX_TRANSITION).rstrip("\n").splitlines()
    writer.depth = 1
    for result in results:
        if result["corner"] != corner_name:
            raise CharacteriseError(f"{result['cell']}: result of corner {result['corner']} in the {corner_name} library")
        cell = result["cell"]
        if cell not in areas:
            raise CharacteriseError(f"{cell}: no area")
        writer.lines.append("")
        write_cell(writer, result, areas[cell])
    writer.depth = 0
    writer.lines.append("}")
    with open(path, "w") as handle:
        handle.write("\n".join(writer.lines) + "\n")
