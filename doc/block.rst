.. Written by python -m dimple_sync block-report; do not edit.

=======================
Routed block ``bridge``
=======================

The block joins three request channels into a three-stage Muller pipeline of
C-elements with reset, forks its output to two sinks and joins their
acknowledges. Its netlist is ``block/bridge.v`` and its flow settings are in
``block/``. It was placed and routed by OpenROAD-flow-scripts on the platform
that ``make platform`` assembles. The figures below come from make block on 2104c84, 8 cores with NUM_CORES=4.

1. Figures
==========

The figures are the flow's own. The report command recomputed each of
them before writing: the die and core areas from the DEF's die box and
rows, the cell area from the LEF sizes of the placed cells and the wire
length from the centre lines of the DEF's routes.

============================  ==========
Figure                        Value
============================  ==========
Die area                      1252.5 um2
Core area                     953.6 um2
Cell area, taps included      164.22 um2
Utilisation                   17.2 %
Logic instances               18
Taps and fills                144
Wire length                   195 um
Router violations at the end  0
============================  ==========

2. Cells
========

Each cell of the netlist is placed exactly as often as it is written.
Taps and fills are added by the flow.

===========================  =======  ======
Cell                         Netlist  Routed
===========================  =======  ======
``sky130_ds_sc_7t__buf_1``   3        3
``sky130_ds_sc_7t__buf_2``   1        1
``sky130_ds_sc_7t__buf_4``   1        1
``sky130_ds_sc_7t__c2_1``    1        1
``sky130_ds_sc_7t__c2_2``    1        1
``sky130_ds_sc_7t__c2_4``    1        1
``sky130_ds_sc_7t__c2r_1``   2        2
``sky130_ds_sc_7t__c2r_2``   1        1
``sky130_ds_sc_7t__c2r_4``   1        1
``sky130_ds_sc_7t__fill_1``  0        9
``sky130_ds_sc_7t__fill_2``  0        24
``sky130_ds_sc_7t__fill_4``  0        26
``sky130_ds_sc_7t__fill_8``  0        70
``sky130_ds_sc_7t__inv_1``   1        1
``sky130_ds_sc_7t__inv_2``   1        1
``sky130_ds_sc_7t__inv_4``   1        1
``sky130_ds_sc_7t__tap_1``   0        15
``sky130_ds_sc_7t__tie_1``   1        1
``sky130_ds_sc_7t__tie_2``   1        1
``sky130_ds_sc_7t__tie_4``   1        1
===========================  =======  ======

3. Worst path
=============

Each path from an input to an output is held to 3.0 ns. OpenSTA times the
routed netlist with the parasitics that the flow extracted at its nominal
corner, so the ss figures use nominal wires with ss cells. The table
column is a lookup of the stage's input slew and lumped load in this
library's Liberty, as a check of the timer's figure.

At tt, the worst path runs from ``req_b`` to ``req_y``. It arrives at 2.268 ns, with 0.732 ns of slack.

=========  =====  ======  =======  ==========  ========  ========
Instance   Cell   Arc     Load fF  Slew in ps  Delay ps  Table ps
=========  =====  ======  =======  ==========  ========  ========
u_join_ab  c2_1   B fall  3.6      100         341.7     342.0
u_join_in  c2_2   A fall  4.4      71          300.3     300.4
u_stage1   c2r_1  A fall  9.9      64          452.4     452.5
u_stage2   c2r_2  A fall  6.5      119         500.3     500.2
u_stage3   c2r_4  A fall  13.4     103         495.0     495.1
u_req_y    buf_4  A fall  5.4      110         178.0     177.9
=========  =====  ======  =======  ==========  ========  ========

At ss, the worst path runs from ``req_b`` to ``req_y``. It arrives at 3.722 ns, with -0.722 ns of slack.

=========  =====  ======  =======  ==========  ========  ========
Instance   Cell   Arc     Load fF  Slew in ps  Delay ps  Table ps
=========  =====  ======  =======  ==========  ========  ========
u_join_ab  c2_1   B fall  3.5      100         568.0     568.1
u_join_in  c2_2   A fall  4.3      112         477.7     477.7
u_stage1   c2r_1  A fall  9.7      97          763.7     764.0
u_stage2   c2r_2  A fall  6.4      187         859.6     859.6
u_stage3   c2r_4  A fall  13.1     162         780.9     780.8
u_req_y    buf_4  A fall  5.4      162         271.5     271.4
=========  =====  ======  =======  ==========  ========  ========
