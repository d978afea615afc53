# ============================================================================
# verilog.py: Verilog models with specify delays from Liberty
# ============================================================================
# Each specify delay is read off the typical Liberty at a 50 ps input slew
# and a load of 5 fF per unit of drive, by bilinear interpolation. Setup,
# hold, recovery, removal and pulse widths are read at 50 ps on every index.
import os
import re

from .characterise import CharacteriseError
from .characterise.functions import function_of
from .characterise.tables import LibertyError, cell_arcs, cell_flops, cell_pins, cell_timing, lookup

SPECIFY_SLEW = 0.05
LOAD_PER_DRIVE = 0.005


class VerilogError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------------
C2_PRIMITIVE = """`ifndef SKY130_DS_SC_7T__UDP_C2
`define SKY130_DS_SC_7T__UDP_C2
primitive sky130_ds_sc_7t__udp_c2 (Q, A, B);
    output Q;
    input  A, B;
    reg    Q;
    table
    //  A  B  :  Q  :  Q+
        0  0  :  ?  :  0 ;
        1  1  :  ?  :  1 ;
        0  1  :  ?  :  - ;
        1  0  :  ?  :  - ;
        x  0  :  0  :  0 ;
        0  x  :  0  :  0 ;
        x  1  :  1  :  1 ;
        1  x  :  1  :  1 ;
    endtable
endprimitive
`endif
"""


C2R_PRIMITIVE = """`ifndef SKY130_DS_SC_7T__UDP_C2R
`define SKY130_DS_SC_7T__UDP_C2R
primitive sky130_ds_sc_7t__udp_c2r (Q, A, B, RESET_B);
    output Q;
    input  A, B, RESET_B;
    reg    Q;
    table
    //  A  B  RESET_B  :  Q  :  Q+
        ?  ?  0        :  ?  :  0 ;
        0  0  1        :  ?  :  0 ;
        1  1  1        :  ?  :  1 ;
        0  1  1        :  ?  :  - ;
        1  0  1        :  ?  :  - ;
        x  0  1        :  0  :  0 ;
        0  x  1        :  0  :  0 ;
        x  1  1        :  1  :  1 ;
        1  x  1        :  1  :  1 ;
        0  ?  x        :  0  :  0 ;
        ?  0  x        :  0  :  0 ;
    endtable
endprimitive
`endif
"""


def delay_text(value):
    text = f"{value:.4f}"
    return "0.0000" if text == "-0.0000" else text


def drive_of(cell):
    found = re.fullmatch(r".+__\w+_(\d+)", cell)
    if not found:
        raise VerilogError(f"{cell}: no drive in the name")
    return int(found.group(1))


def model(cell, liberty_text, liberty_name):
    try:
        function, drive = function_of(cell)
    except CharacteriseError:
        function, drive = None, drive_of(cell)
    if getattr(function, "constants", ()):
        return constant_model(cell, function, liberty_name)
    load = LOAD_PER_DRIVE * drive
    try:
        flops = cell_flops(liberty_text, cell)
        if flops:
            return flop_model(cell, liberty_text, liberty_name, load, flops)
        arcs = cell_arcs(liberty_text, cell)
    except LibertyError as error:
        raise VerilogError(str(error)) from error
    if function is None:
        raise VerilogError(f"{cell}: neither a function that the characteriser knows nor ff groups in the Liberty")
    ports = (function.output,) + function.inputs

    lines = [f"// {cell}: written by python -m dimple_sync verilog from {liberty_name}; "
             "edits are lost on the next run.",
             "`timescale 1ns / 1ps", ""]
    if function.name == "c2":
        lines += C2_PRIMITIVE.splitlines() + [""]
    elif function.name == "c2r":
        lines += C2R_PRIMITIVE.splitlines() + [""]
    lines += ["`celldefine",
              f"module {cell} ({', '.join(ports)});",
              f"    output {function.output};",
              f"    input  {', '.join(function.inputs)};",
              ""]
    if function.name == "inv":
        lines.append(f"    not ({function.output}, {function.inputs[0]});")
    elif function.name == "buf":
        lines.append(f"    buf ({function.output}, {function.inputs[0]});")
    elif function.name in ("c2", "c2r"):
        lines.append(f"    sky130_ds_sc_7t__udp_{function.name} state ({function.output}, "
                     f"{', '.join(function.inputs)});")
    else:
        raise VerilogError(f"{cell}: no Verilog model for function {function.name}")

    lines += ["", "    specify"]
    for pin, when, tables in arcs:
        delays = {edge: lookup(table, SPECIFY_SLEW, load) for edge, table in tables.items()}
        if set(delays) == {"rise", "fall"}:
            value = f"({delay_text(delays['rise'])}, {delay_text(delays['fall'])})"
        else:
            # one edge per condition: a single delay covers it
            value = delay_text(next(iter(delays.values())))
        condition = f"if ({when.replace('&', ' && ')}) " if when else ""
        lines.append(f"        {condition}({pin} => {function.output}) = {value};")
    lines += ["    endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Clocked cells
# ----------------------------------------------------------------------------
def flop_model(cell, liberty_text, liberty_name, load, flops):
    """Model of a cell whose Liberty holds ff groups with one rising clock and one active-low clear."""
    pins = cell_pins(liberty_text, cell)
    inputs = [pin for pin, simple in pins.items() if simple.get("direction") == "input"]
    outputs = [pin for pin, simple in pins.items() if simple.get("direction") == "output"]
    nodes = [flop.node for flop in flops]

    # clock, clear and data of the flops
    if any("preset" in flop.attributes for flop in flops):
        raise VerilogError(f"{cell}: a flop with a preset has no model")
    clocks = sorted({flop.attributes.get("clocked_on", "") for flop in flops})
    if len(clocks) != 1 or clocks[0] not in inputs:
        raise VerilogError(f"{cell}: the flops are clocked on {clocks}, not on the rising edge of one input")
    clock = clocks[0]
    clears = sorted({flop.attributes.get("clear", "") for flop in flops})
    if len(clears) != 1 or not clears[0].startswith("!") or clears[0][1:] not in inputs:
        raise VerilogError(f"{cell}: the flops are cleared by {clears}, not by one input held low")
    clear = clears[0][1:]
    data = {}
    for flop in flops:
        source = flop.attributes.get("next_state", "")
        if source not in inputs + nodes:
            raise VerilogError(f"{cell}: next_state of {flop.node} is {source!r}, not an input or a flop")
        data[flop.node] = source
    data_pins = [pin for pin in inputs if pin in data.values()]
    if set(inputs) != {clock, clear, *data_pins}:
        raise VerilogError(f"{cell}: inputs {sorted(set(inputs) - {clock, clear, *data_pins})} "
                           "have no place in the model")
    for output in outputs:
        if pins[output].get("function") not in nodes:
            raise VerilogError(f"{cell}: {output} is {pins[output].get('function')!r}, not a flop")

    # timing groups, each used once
    groups = {}
    for timing in cell_timing(liberty_text, cell):
        key = (timing.pin, timing.related, timing.kind)
        if key in groups:
            raise VerilogError(f"{cell}: two {timing.kind} groups of {timing.pin} from {timing.related}")
        if timing.when:
            raise VerilogError(f"{cell}: the {timing.kind} group of {timing.pin} has a condition")
        groups[key] = timing
    used = set()

    def tables(pin, related, kind, *names):
        timing = groups.get((pin, related, kind))
        if not timing:
            raise VerilogError(f"{cell}: no {kind} group of {pin} from {related}")
        used.add((pin, related, kind))
        for name in names:
            if name not in timing.tables:
                raise VerilogError(f"{cell}: the {kind} group of {pin} from {related} has no {name}")
        return [timing.tables[name] for name in names]

    def delay(table):
        return delay_text(lookup(table, SPECIFY_SLEW, load))

    def limit(table):
        return delay_text(lookup(table, *[SPECIFY_SLEW] * (len(table) - 1)))

    def width(table):
        value = lookup(table, *[SPECIFY_SLEW] * (len(table) - 1))
        if value <= 0:
            raise VerilogError(f"{cell}: a pulse width of {value} ns")
        return delay_text(value)

    # specify entries
    specify = []
    for output in outputs:
        rise, fall = tables(output, clock, "rising_edge", "cell_rise", "cell_fall")
        specify.append(f"(posedge {clock} => ({output} : {clock})) = ({delay(rise)}, {delay(fall)});")
        fall, = tables(output, clear, "clear", "cell_fall")
        specify.append(f"(negedge {clear} => ({output} +: {clear})) = {delay(fall)};")
    for pin in data_pins:
        setup = tables(pin, clock, "setup_rising", "rise_constraint", "fall_constraint")
        hold = tables(pin, clock, "hold_rising", "rise_constraint", "fall_constraint")
        for edge, setup_table, hold_table in zip(("posedge", "negedge"), setup, hold):
            specify.append(f"$setuphold (posedge {clock}, {edge} {pin}, {limit(setup_table)}, {limit(hold_table)}, "
                           f"data_notifier, clear_released, clear_released, {clock}_delayed, {pin}_delayed);")
    recovery, = tables(clear, clock, "recovery_rising", "rise_constraint")
    removal, = tables(clear, clock, "removal_rising", "rise_constraint")
    specify.append(f"$recrem (posedge {clear}, posedge {clock}, {limit(recovery)}, {limit(removal)}, notifier);")
    high, low = tables(clock, clock, "min_pulse_width", "rise_constraint", "fall_constraint")
    specify.append(f"$width (posedge {clock} &&& clear_released, {width(high)}, 0, notifier);")
    specify.append(f"$width (negedge {clock} &&& clear_released, {width(low)}, 0, notifier);")
    low, = tables(clear, clear, "min_pulse_width", "fall_constraint")
    specify.append(f"$width (negedge {clear}, {width(low)}, 0, notifier);")
    if unused := sorted(set(groups) - used):
        pin, related, kind = unused[0]
        raise VerilogError(f"{cell}: the {kind} group of {pin} from {related} has no place in the model")

    # module
    # The clear reaches the flops undelayed, because Verilator leaves the
    # delayed signals of $recrem undriven. A simulator that applies timing
    # checks then takes a negative recovery or removal limit as zero.
    # The flops are nonblocking assignments, not primitive tables, because
    # Verilator lets a second table see the first one's new state. The
    # initial block clears them when a clear held from time zero brings no
    # falling edge.
    delayed = [f"{pin}_delayed" for pin in inputs if pin != clear]
    sampled = [f"{flop.node} <= {data[flop.node]}{'_delayed' if data[flop.node] in inputs else ''};"
               for flop in flops]
    first = [flop.node for flop in flops if data[flop.node] in inputs]
    lines = [f"// {cell}: written by python -m dimple_sync verilog from {liberty_name}; "
             "edits are lost on the next run.",
             "`timescale 1ns / 1ps", "",
             "`celldefine",
             f"module {cell} ({', '.join(outputs + inputs)});",
             f"    output {', '.join(outputs)};",
             f"    input  {', '.join(inputs)};",
             "",
             f"    reg    {', '.join(nodes)};",
             f"    wire   {', '.join(delayed)};",
             "    wire   clear_released;",
             "    reg    notifier, data_notifier;",
             "",
             f"    assign clear_released = ({clear} === 1'b1);",
             "",
             f"    always @(posedge {clock}_delayed or negedge {clear})",
             f"        if ({clear} === 1'b0) begin",
             *[f"            {node} <= 1'b0;" for node in nodes],
             f"        end else if ({clear} === 1'b1 && {clock}_delayed === 1'b1) begin",
             *[f"            {line}" for line in sampled],
             "        end else begin",
             *[f"            {node} <= 1'bx;" for node in nodes],
             "        end",
             "",
             "    initial",
             f"        if ({clear} === 1'b0) begin",
             *[f"            {node} <= 1'b0;" for node in nodes],
             "        end",
             "",
             "    always @(data_notifier) begin",
             *[f"        {node} <= 1'bx;" for node in first],
             "    end",
             "",
             "    always @(notifier) begin",
             *[f"        {node} <= 1'bx;" for node in nodes],
             "    end",
             ""]
    for output in outputs:
        lines.append(f"    buf ({output}, {pins[output]['function']});")
    lines += ["", "    specify"] + [f"        {entry}" for entry in specify]
    lines += ["    endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def constant_model(cell, function, liberty_name):
    pins = [pin for pin, _ in function.constants]
    lines = [f"// {cell}: written by python -m dimple_sync verilog from {liberty_name}; "
             "edits are lost on the next run.",
             "`timescale 1ns / 1ps", "",
             "`celldefine",
             f"module {cell} ({', '.join(pins)});",
             f"    output {', '.join(pins)};", ""]
    for pin, level in function.constants:
        lines.append(f"    assign {pin} = 1'b{level};")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_models(cells, liberty_path, folder):
    try:
        with open(liberty_path) as handle:
            text = handle.read()
    except OSError as error:
        raise VerilogError(f"cannot read {liberty_path}: {error}") from error
    os.makedirs(folder, exist_ok=True)
    written = []
    for cell in cells:
        path = os.path.join(folder, f"{cell}.v")
        with open(path, "w") as handle:
            handle.write(model(cell, text, os.path.basename(liberty_path)))
        written.append(path)
    return written
