.. Written by python -m dimple_sync block-report; do not edit.

=======================
Routed block ``bridge``
=======================

The block joins three request channels into a three-stage Muller pipeline of
C-elements with reset, forks its output to two sinks and to a clocked domain,
and joins their acknowledges. The request enters the clocked domain through
``sync2``, and the joined acknowledge re-enters it through another. Its netlist
is ``block/bridge.v`` and its flow settings are in ``block/``. It was placed
and routed by OpenROAD-flow-scripts on the platform that ``make platform``
assembles. The figures below come from make block-report on 6afd887.

1. Figures
==========

The figures are the flow's own. The report command recomputed each of
them before writing: the die and core areas from the DEF's die box and
rows, the cell area from the LEF sizes of the placed cells and the wire
length from the centre lines of the DEF's routes.

============================  ==========
Figure                        Value
============================  ==========
Die area                      2919.8 um2
Core area                     2364.8 um2
Cell area, taps included      475.14 um2
Utilisation                   20.1 %
Netlist instances             22
Clock tree cells              3
Taps and fills                361
Wire length                   356 um
Router violations at the end  0
============================  ==========

2. Cells
========

Each cell of the netlist is placed exactly as often as it is written. Taps
and fills are added by the flow, and clock tree synthesis adds the
library's own buffers, which the table counts apart.

============================  =======  ==========  ======
Cell                          Netlist  Clock tree  Routed
============================  =======  ==========  ======
``sky130_ds_sc_7t__buf_1``    3        0           3
``sky130_ds_sc_7t__buf_2``    1        0           1
``sky130_ds_sc_7t__buf_4``    1        3           4
``sky130_ds_sc_7t__c2_1``     2        0           2
``sky130_ds_sc_7t__c2_2``     1        0           1
``sky130_ds_sc_7t__c2_4``     1        0           1
``sky130_ds_sc_7t__c2r_1``    2        0           2
``sky130_ds_sc_7t__c2r_2``    1        0           1
``sky130_ds_sc_7t__c2r_4``    1        0           1
``sky130_ds_sc_7t__fill_1``   0        0           44
``sky130_ds_sc_7t__fill_2``   0        0           23
``sky130_ds_sc_7t__fill_4``   0        0           33
``sky130_ds_sc_7t__fill_8``   0        0           188
``sky130_ds_sc_7t__inv_1``    1        0           1
``sky130_ds_sc_7t__inv_2``    1        0           1
``sky130_ds_sc_7t__inv_4``    1        0           1
``sky130_ds_sc_7t__sync2_1``  1        0           1
``sky130_ds_sc_7t__sync2_2``  1        0           1
``sky130_ds_sc_7t__sync2_4``  1        0           1
``sky130_ds_sc_7t__tap_1``    0        0           73
``sky130_ds_sc_7t__tie_1``    1        0           1
``sky130_ds_sc_7t__tie_2``    1        0           1
``sky130_ds_sc_7t__tie_4``    1        0           1
============================  =======  ==========  ======

3. Clock
========

The clock ``clk`` has a period of 5.0 ns (200 MHz). OpenSTA propagates
it through the routed tree with the parasitics that the flow extracted at
its nominal corner, so the ss figures use nominal wires with ss cells. The
skew is the largest difference in clock latency between a launching and a
capturing register, as ``report_clock_skew`` gives it for setup and for
hold checks. The paths into D of the synchronisers are false paths, so the
worst slacks belong to clocked paths only.

The following table gives the skew and the worst slacks at each corner.

======  =============  ============  ==============  ==============  =============  =============
Corner  Setup skew ps  Hold skew ps  Setup slack ns  Setup endpoint  Hold slack ns  Hold endpoint
======  =============  ============  ==============  ==============  =============  =============
tt      12.3           12.3          3.203           ``taken``       0.657          ``u_ack_clk``
ss      17.6           17.6          2.657           ``taken``       1.081          ``u_ack_clk``
======  =============  ============  ==============  ==============  =============  =============

4. Worst handshake path
=======================

Each path from an input, or from the clock pin of ``u_ack_clk``, to an output
is held to 3.0 ns. The table column is a lookup of the stage's input
slew and lumped load in this library's Liberty, as a check of the timer's
figure.

At tt, the worst path runs from ``req_b`` to ``req_y``. It arrives at 2.267 ns, with 0.734 ns of slack.

=========  =====  ======  =======  ==========  ========  ========
Instance   Cell   Arc     Load fF  Slew in ps  Delay ps  Table ps
=========  =====  ======  =======  ==========  ========  ========
u_join_ab  c2_1   B fall  3.2      100         338.6     338.7
u_join_in  c2_2   A fall  2.7      69          291.8     291.7
u_stage1   c2r_1  A fall  10.3     60          453.2     453.2
u_stage2   c2r_2  A fall  6.2      121         499.0     499.2
u_stage3   c2r_4  A fall  17.2     102         502.5     502.6
u_req_y    buf_4  A fall  5.6      114         180.4     180.4
=========  =====  ======  =======  ==========  ========  ========

At ss, the worst path runs from ``req_b`` to ``req_y``. It arrives at 3.719 ns, with -0.719 ns of slack.

=========  =====  ======  =======  ==========  ========  ========
Instance   Cell   Arc     Load fF  Slew in ps  Delay ps  Table ps
=========  =====  ======  =======  ==========  ========  ========
u_join_ab  c2_1   B fall  3.1      100         563.1     563.1
u_join_in  c2_2   A fall  2.6      109         464.7     464.4
u_stage1   c2r_1  A fall  10.1     90          764.6     764.7
u_stage2   c2r_2  A fall  6.1      190         857.6     858.1
u_stage3   c2r_4  A fall  16.9     161         792.0     792.2
u_req_y    buf_4  A fall  5.6      168         275.5     275.6
=========  =====  ======  =======  ==========  ========  ========
