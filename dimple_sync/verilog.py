# ============================================================================
# verilog.py: Verilog models with specify delays from Liberty
# ============================================================================
# Each specify delay is read off the typical Liberty at a 50 ps input slew
# and a load of 5 fF per unit of drive, by bilinear interpolation.
import os

from .characterise.functions import function_of
from .characterise.tables import LibertyError, cell_arcs, lookup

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
    return f"{value:.4f}"


def model(cell, liberty_text, liberty_name):
    function, drive = function_of(cell)
    if function.constants:
        return constant_model(cell, function, liberty_name)
    load = LOAD_PER_DRIVE * drive
    try:
        arcs = cell_arcs(liberty_text, cell)
    except LibertyError as error:
        raise VerilogError(str(error)) from error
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
