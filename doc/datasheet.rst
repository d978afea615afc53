=========================
sky130_ds_sc_7t datasheet
=========================

1. Library
==========

sky130_ds_sc_7t is a SKY130 standard-cell library on a 7-track row of 2.38 um
for the boundary between a four-phase dual-rail QDI pipeline and a clocked
domain. The row is 12.5 % lower than the 2.72 um row of sky130_fd_sc_hd and
does not abut it, so the library carries its own site, inverter, buffer, tie,
tap and fill cells. The x grid and the met1 tracks are those of the OpenROAD
sky130hd platform.

This release contains the inverter, the buffer, the tie, the majority-form
C-element, the C-element with reset, the tap and the fill cells. The full names
follow the kit (``sky130_ds_sc_7t__c2r_1``).
Supply pins are VPWR, VGND, VPB and VNB, as in sky130_fd_sc_hd.

2. Template
===========

Every cell is drawn on the template below. Coordinates are in um from the
cell origin at the lower left corner.

============================  ===========================================================
Item                          Value
============================  ===========================================================
Row height                    2.38 (7 met1 pitches of 0.34)
Site                          ``unitds``, 0.46 by 2.38, CLASS CORE, SYMMETRY Y
Cell width                    whole number of sites
Rails                         VGND at y = 0, VPWR at y = 2.38; met1 0.48 and li1 0.17 wide
Rail contacts                 mcon at x = 0.23 + 0.46 k on both rails
Free met1 tracks              y = 0.51, 0.85, 1.19, 1.53, 1.87
Pin tracks                    li1, 0.17 wide, centred on x = 0.23 + 0.46 k, over two free met1 tracks or more
NMOS row                      y = 0.235 to 0.755, finger at most 0.52 wide
Gate channel                  y = 0.755 to 1.355, one row of poly contacts at y = 0.945 to 1.115
PMOS row                      y = 1.355 to 2.145, finger at most 0.79 wide
N-well                        y = 1.11 to 2.57, and 0.19 past both side edges
NSDM band                     y = -0.19 to 0.92, full width
PSDM band                     y = 1.23 to 2.57, full width
HVTP band                     y = 1.17 to 2.38, full width
NPC band                      y = 0.845 to 1.215, full width
Side edges                    diffusion 0.135, poly 0.105, li1 0.085, met1 0.07 from a side edge
Taps                          cells are tapless; ``tap_1`` ties both wells
============================  ===========================================================

The NSDM and PSDM bands leave the channel from y = 0.92 to 1.23 without
implant. Poly contacts must keep 0.11 from PSDM, and the gap is what lets
``tap_1`` hold its reversed implants 0.38 from the neighbours' bands of the
same implant. For that gap the PMOS row starts at y = 1.355, 0.005 above the
architecture's 1.35, so one p-finger is 0.79 wide where the architecture
allows 0.795.

``tap_1`` places its ptap at y = 0.315 to 0.725 and its ntap at y = 1.425 to
2.065, both inside the row and joined to the rails in li1. PSDM is reversed
from y = 0.19 to 0.85 and NSDM from y = 1.30 to 2.19. Below y = 0.19 and above
y = 2.19 the normal bands continue, so the bands of a flipped neighbouring row,
which reach 0.19 past the rail, never cover a tap.

3. Cells
========

The cells of this release are listed below. Areas are the LEF size, from
``python -m dimple_sync area`` (stage ``area`` of ``make check``) on the
committed LEF of this release. The bound is the locked area row, the area of
the nearest sky130_fd_sc_hd cell or construct.

=========================  ====================================  =====  =========  =========  ================================
Cell                       Function                              Sites  Area um2   Bound um2  Nearest sky130_fd_sc_hd
=========================  ====================================  =====  =========  =========  ================================
``inv_1``                  Y = !A                                3      3.2844     3.7536     inv_1
``inv_2``                  Y = !A                                3      3.2844     3.7536     inv_2
``inv_4``                  Y = !A                                5      5.4740     6.2560     inv_4
``buf_1``                  X = A                                 4      4.3792     3.7536     buf_1
``buf_2``                  X = A                                 4      4.3792     5.0048     buf_2
``buf_4``                  X = A                                 6      6.5688     7.5072     buf_4
``tie_1``                  HI = 1, LO = 0                        3      3.2844     3.7536     conb_1
``tie_2``                  HI = 1, LO = 0                        6      6.5688     7.5072     2 conb_1
``tie_4``                  HI = 1, LO = 0                        12     13.1376    15.0144    4 conb_1
``c2_1``                   C-element                             9      9.8532     10.0096    maj3_1 with X fed back to C
``c2_2``                   C-element                             10     10.9480    11.2608    maj3_2 with X fed back to C
``c2_4``                   C-element                             11     12.0428    13.7632    maj3_4 with X fed back to C
``c2r_1``                  C-element, Q = 0 while RESET_B = 0    12     13.1376    16.2656    maj3_1 and and2_1 in the loop
``c2r_2``                  C-element, Q = 0 while RESET_B = 0    13     14.2324    18.7680    maj3_2 and and2_2 in the loop
``c2r_4``                  C-element, Q = 0 while RESET_B = 0    14     15.3272    22.5216    maj3_4 and and2_4 in the loop
``tap_1``                  well ties                             1      1.0948     1.2512     tapvpwrvgnd_1
``fill_1``                 none                                  1      1.0948     1.2512     fill_1
``fill_2``                 none                                  2      2.1896     2.5024     fill_2
``fill_4``                 none                                  4      4.3792     5.0048     fill_4
``fill_8``                 none                                  8      8.7584     10.0096    fill_8
=========================  ====================================  =====  =========  =========  ================================

``buf_1`` misses its bound by one site and stands in signoff/pending (section
3.3). ``c2r_1`` also meets its stretch row of 13.8258 um2.

The stretch row of ``c2_1`` (8.5082 um2, 7 sites) is missed by two sites. The
feedback device, the two-input stacks and the output stage need the channel
for four poly contacts and two output straps, so B and the inner nodes use
met1 and the output stage sits in a diffusion island of its own.

Delay and energy are given in section 3.7. Timing, power and leakage tables
of every cell with logic are in the Liberty files lib/sky130_ds_sc_7t__tt_025C_1v80.lib
and lib/sky130_ds_sc_7t__ss_100C_1v60.lib.

3.1 Pins
--------

The signal pins of each function are given below. Every cell also has VPWR
and VGND on its met1 rails, VPB on the N-well and VNB on the substrate.
``tap_1`` has VPWR and VGND only, as the kit's tap cell.

========  =========  =========  ===============================================
Function  Pin        Direction  Description
========  =========  =========  ===============================================
inv       A          input      data input
inv       Y          output     Y = !A
buf       A          input      data input
buf       X          output     X = A
tie       HI         output     constant 1, the drain of a PMOS
tie       LO         output     constant 0, the drain of an NMOS
c2        A, B       input      C-element inputs
c2        Q          output     rises when A and B are 1, falls when both are 0
c2r       A, B       input      C-element inputs
c2r       RESET_B    input      clears Q to 0 while low
c2r       Q          output     as c2 while RESET_B is 1, 0 while RESET_B is 0
========  =========  =========  ===============================================

3.2 C-element
-------------

The C-element is the majority form: Q is fed back into an inverting majority
gate, whose output zb drives the output inverter. The pull-down network of zb
is A and B in series, in parallel with Q in series with A and B in parallel.
The pull-up network mirrors it. The gate is static and ratioless, so no
keeper fights a stack.

The majority form was drawn because it is expected to use less energy per
handshake than the symmetric form. Q drives one gate pair inside the cell
(MNQ and MPQ), so the output carries little more than its load, and every
stack is two devices high. The inner nodes j and jp
sit between series devices in one diffusion strip and carry no contact. The
energy bench measures the form against the kit's maj3 construct (section
3.7): ``c2_2`` and ``c2_4`` use less energy than the construct and ``c2_1``
uses 1.04 times as much, through its inputs. The symmetric form is to be drawn
if the sizing study cannot bring ``c2_1`` under its energy row.

The devices of ``c2_1`` are placed in this order along the row:

===========  ===============================================================
Row          Order, left to right
===========  ===============================================================
NMOS         VGND [B2] k [A2] VGND [A] j [B] zb [Q] k, then Q [I] VGND
PMOS         VPWR [B2] kp [A2] VPWR [A] jp [B] zb [Q] kp, then Q [I] VPWR
===========  ===============================================================

The A pin sits on the ground column between A2 and A, whose gates share a poly
bar. The B pin sits in the uncontacted j column, and B reaches B2 on met1
track y = 1.53. k and kp use met1 tracks y = 0.51 and y = 1.87, and zb
reaches the output gates on track y = 0.85. In ``c2_2`` and ``c2_4`` the output
straps join on track y = 1.19. The pin columns of A, B and Q keep two free
met1 tracks or more.

3.3 Buffer
----------

The buffer is an inverter (MNA, MPA) driving an output stage of 1, 2 or 4
fingers. The slot recipes place every poly contact in a column of the one-row
channel, and a poly contact between two gates of different nets comes within
0.005 um of the other gate, so the buffer is placed by its own code
(dimple_sync/compact.py). The row reads ab [A] VGND [I0] X [I1] VGND and so
on, with the A poly contact in the channel between MNA and the first rail
column. The li1 of ab steps out to the left edge in the channel to make room
for it, and ab reaches the output gates on met1 track y = 0.51, rising to
their contact in the last rail column (x2, x4) or past the X column (x1).

``buf_1`` needs four sites. With one row of poly contacts, each of the two
gates needs its contact beside a column whose li1 stays out of the channel,
and the three-site row (ab, rail, X) offers one such column. The area row
of 3.7536 um2 stands in signoff/pending with this reason. ``buf_2`` fits four
sites with 0.005 um to spare.

3.4 Tie
-------

Each finger of the tie is a cross-coupled pair: the PMOS MPH drives HI with
its gate on LO, and the NMOS MNL drives LO with its gate on HI, so no gate is
tied to a rail. Leakage pulls LO low at power-up and the pair then holds.
The PMOS and NMOS sit in islands of their own rows, one column apart, so each
gate ends in the channel and the two poly contacts lie side by side:

===========  ===============================================================
Row          Order, left to right
===========  ===============================================================
PMOS         VPWR [MPH] HI
NMOS                 LO [MNL] VGND
===========  ===============================================================

LO turns up the left pin track to the PMOS gate and HI down the right pin
track to the NMOS gate. A tie of drive N is N such units of three sites,
joined in met1 (LO on track y = 0.51, HI on y = 1.87), and its bound is N
conb_1 cells. The leakage of ``tie_1`` at its operating point is 0.04 fW
at tt and 0.06 fW at ss (characteriser job, 2026-12-20), because both devices
are on and no off device stands between the rails, so Liberty gives 0.

3.5 C-element with reset
------------------------

``c2r`` is the majority network of ``c2`` with its NMOS output zn joined to zb
through MNR, gated by RESET_B, and the PMOS MPR from VPWR to zb, also gated by
RESET_B. While RESET_B is 0, MPR holds zb at 1, so Q is 0, and MNR cuts every
NMOS path from zb, so no path from VPWR to VGND conducts for any A and B. The
reset pair sits in its own island after the network, with the RESET_B
contact beyond it:

===========  =========================================================================
Row          Order, left to right
===========  =========================================================================
NMOS         VGND [B2] k [A2] VGND [A] j [B] zn [Q] k, zn [R] zb, then Q [I] VGND
PMOS         VPWR [B2] kp [A2] VPWR [A] jp [B] zb [Q] kp, VPWR [R] zb, then Q [I] VPWR
===========  =========================================================================

zn runs on met1 track y = 0.85, zb on y = 1.53, B on y = 1.19, and Q returns
to the feedback gate on y = 1.19. The supply current in reset, from the reset
bench (benches/reset.sp) in the run of ``signoff run signoff/library.toml`` on
2026-12-20, is given below, largest over the four states of A and B. The
row, at most 50 pA, is the project's own. A stack that fought MPR would draw
microamps.

=========  ===========  ===========
Cell       tt pA        ss pA
=========  ===========  ===========
c2r_1      1.53         4.28
c2r_2      3.00         6.48
c2r_4      5.92         8.58
=========  ===========  ===========

3.6 Cells with no logic
-----------------------

The tap and fill cells have no logic, so benches stand in for the logic and
arcs checks. The tap bench (benches/tap.py) places ``tap_1`` beside
``inv_1``, whose wells carry no tie, extracts the pair with Magic and solves
its operating point with every net other than the rails held through 1 GOhm
to VDD/2. The fill bench (benches/fill.sp) measures the current between the
rails of each fill cell. Both benches gave 0 at tt and ss in the run of
``signoff run signoff/library.toml`` on 2026-12-20, against rows of 1 mV and
1 pA. Magic extracts no well junction, so the fill bench finds a device or a
resistive path between the rails but not junction leakage.

=====================  ===========  ===========  ===========
Figure                 tt           ss           Row
=====================  ===========  ===========  ===========
vpb_drop_mv            0            0            at most 1
vnb_rise_mv            0            0            at most 1
fill_N_pa, each N      0            0            at most 1
=====================  ===========  ===========  ===========

3.7 Delay and energy
--------------------

The figures below come from the energy bench (benches/energy.sp) in the run of
``signoff run signoff/library.toml`` made by ``make check`` on 2026-12-19 on
the views of this release, whose logs are build/signoff/library/spec/energy/CORNER/run.log.
Each cell is simulated in the same transient as its nearest sky130_fd_sc_hd
construct, both extracted by ``signoff extract``. Delays are at 50 % with a
50 ps input ramp and a load of 5 fF per unit of drive, from A for the
inverter and the buffer and from B, the last input, for the C-elements. The
construct of ``c2r`` is maj3_N whose X drives and2_N with RESET_B, and whose
C takes the and2 output, with RESET_B held at 1 in both. Energy is one
operation with a 5 fF load and the inputs counted (characterisation, section 8).
The bounds are a delay ratio of 1.2 and an energy ratio of 1.0. The rows of
``inv`` and ``c2`` are from the run of 2026-12-19 and those of ``buf`` and
``c2r`` from the run of 2026-12-20; the views of ``inv`` and ``c2`` did not
change between them.

=========  ======  ==============  ==============  ===========  =========  ===========  ============
Cell       Corner  Rise ps         Fall ps         Delay ratio  Energy fJ  Kit fJ       Energy ratio
=========  ======  ==============  ==============  ===========  =========  ===========  ============
inv_1      tt      77.5 (67.9)     40.9 (36.0)     1.141        27.75      30.43        0.912
inv_2      tt      74.2 (64.7)     39.4 (34.6)     1.148        36.03      40.73        0.885
inv_4      tt      74.4 (65.3)     39.5 (34.9)     1.139        54.61      65.37        0.835
c2_1       tt      174.1 (191.2)   228.0 (372.8)   0.911        76.81      74.05        1.037
c2_2       tt      184.7 (216.8)   269.7 (331.7)   0.852        87.06      90.44        0.963
c2_4       tt      219.5 (216.3)   357.8 (350.0)   1.022        106.09     133.40       0.795
buf_1      tt      105.4 (105.1)   103.0 (101.2)   1.017        41.31      41.44        0.997
buf_2      tt      112.2 (114.6)   124.0 (142.0)   0.980        49.11      51.54        0.953
buf_4      tt      136.4 (120.0)   171.8 (156.4)   1.137        67.50      77.46        0.871
c2r_1      tt      238.6 (284.9)   283.1 (476.9)   0.838        83.52      96.89        0.862
c2r_2      tt      254.1 (319.9)   322.3 (473.2)   0.794        93.58      123.30       0.759
c2r_4      tt      303.9 (331.7)   410.1 (462.7)   0.916        113.31     194.82       0.582
inv_1      ss      106.1 (91.4)    59.3 (50.7)     1.171        22.12      24.31        0.910
inv_2      ss      101.1 (86.6)    56.8 (48.3)     1.176        28.75      32.58        0.882
inv_4      ss      101.3 (87.5)    56.9 (48.9)     1.165        43.78      52.48        0.834
c2_1       ss      269.1 (309.0)   349.0 (638.9)   0.871        60.62      58.16        1.042
c2_2       ss      289.6 (362.3)   411.9 (516.2)   0.799        68.85      71.07        0.969
c2_4       ss      349.4 (344.4)   545.5 (533.3)   1.023        83.62      105.17       0.795
buf_1      ss      153.5 (152.7)   151.7 (149.1)   1.017        33.01      33.14        0.996
buf_2      ss      164.8 (175.2)   181.9 (210.9)   0.940        39.11      41.03        0.953
buf_4      ss      203.3 (176.5)   252.1 (224.6)   1.152        53.64      61.57        0.871
c2r_1      ss      386.8 (469.2)   430.4 (816.5)   0.824        65.95      76.48        0.862
c2r_2      ss      416.8 (542.3)   489.7 (756.5)   0.769        73.98      97.02        0.763
c2r_4      ss      503.6 (534.1)   624.0 (699.5)   0.943        89.19      153.67       0.580
=========  ======  ==============  ==============  ===========  =========  ===========  ============

The construct's delay is given in parentheses. ``c2_1`` misses its energy row.
Its supply energy is lower than the construct's, but its inputs, with every
finger at full height, draw more charge, and the row stands in signoff/pending
until the sizing study. The inverters meet the delay bound with the least
margin, at ss, and ``buf_4`` follows at 1.152, because its x1 inner inverter
drives four output fingers. ``c2r`` pays one more series NMOS in the pull-down
of zb but saves the and2 stage of the construct.

The input capacitance of each cell is listed below, from the Liberty files of
this release (charge over swing on the extracted netlist) beside the kit's own
Liberty files, in parentheses. For the constructs, the figures are those of
pins A and B of maj3_N, and for RESET_B pin B of and2_N.

=========  ===========  ===========  ===============================
Cell       Pin          tt fF        ss fF
=========  ===========  ===========  ===============================
inv_1      A            2.00 (2.30)  1.96 (2.24)
inv_2      A            3.84 (4.46)  3.75 (4.46)
inv_4      A            7.56 (9.00)  7.38 (8.97)
c2_1       A            3.43 (2.75)  3.35 (2.63)
c2_1       B            3.94 (2.54)  3.87 (2.45)
c2_2       A            3.43 (3.25)  3.35 (3.20)
c2_2       B            3.94 (2.99)  3.87 (2.96)
c2_4       A            3.43 (4.38)  3.34 (4.42)
c2_4       B            3.94 (4.14)  3.86 (4.18)
buf_1      A            2.08 (2.10)  2.03 (2.06)
buf_2      A            2.08 (1.73)  2.03 (1.69)
buf_4      A            2.07 (2.40)  2.03 (2.41)
c2r_1      A            3.42 (2.75)  3.33 (2.63)
c2r_1      B            3.76 (2.54)  3.68 (2.45)
c2r_1      RESET_B      1.91 (1.50)  1.87 (1.42)
c2r_2      A            3.42 (3.25)  3.33 (3.20)
c2r_2      B            3.76 (2.99)  3.68 (2.96)
c2r_2      RESET_B      1.91 (1.47)  1.87 (1.41)
c2r_4      A            3.42 (4.38)  3.33 (4.42)
c2r_4      B            3.76 (4.14)  3.68 (4.18)
c2r_4      RESET_B      1.91 (2.42)  1.87 (2.44)
=========  ===========  ===========  ===============================

4. Devices
==========

NMOS devices are ``sky130_fd_pr__nfet_01v8`` and PMOS devices are
``sky130_fd_pr__pfet_01v8_hvt``. Every length is 0.15 um. Every finger is drawn
at the full height of its row in this release (NMOS 0.52 um, PMOS 0.79 um).
Drives x2 and x4 repeat the output stage as 2 and 4 fingers and keep the inner
devices at x1 size, in the buffer and the C-elements alike.

No sizing study has been run yet. When it is, sizing will choose the least
energy only among sizings whose rise and fall delays, at a stated load for
each drive, stay within a stated ratio of the nearest kit cell at every
corner. Without such a bound, least energy selects the smallest devices.

5. Planned cells
================

The cells of later issues carry the rules below, which come from the second
review of the architecture. Each rule stands in signoff/pending until its part
is built.

===========================  ================================================================
Part                         Rule
===========================  ================================================================
``sync2``, ``sync3``         RESET_B cuts the D input driver of the first stage, outside the
                             regenerative loop, so no current flows between the rails in reset.
                             Supply current in reset is checked for every D and CLK state at
                             every corner.
Metastability bench          Tau is measured for the master and the slave latch of each
                             resolving stage. MTBF uses the sum of each phase's time over its
                             own tau, and the tau row reports the larger tau.
Metastability bench          T_w is taken from the sampling edge to the first stage's own
                             output, on a labelled internal net kept through extraction. The
                             bench fails when that delay does not grow near the boundary.
Sizing                       Least energy is chosen only among sizings that meet a delay bound
                             against the nearest kit cell at every corner.
===========================  ================================================================

6. Routed block
===============

The block ``bridge`` (block/bridge.v) shows the library in a routed design.
Three request channels are joined by a tree of ``c2`` cells into a
three-stage Muller pipeline of ``c2r`` cells with ``inv`` on the
acknowledges. The pipeline output is forked through ``buf`` cells to two
sinks, whose acknowledges are joined by a ``c2``. A ``c2r`` with one input
tied high records the first token, and two ties drive a constant revision
code. Every drive of every row cell is used at least once. The synchroniser
side towards the clocked domain is added with ``sync2``.

``make block`` assembles an OpenROAD-flow-scripts platform in build/platform
(``make platform``) and runs the flow on it. The platform takes the
technology LEF, the tracks, the RC values and the KLayout technology of the
stock sky130hd platform, and this library's LEF, committed Liberty, GDS and
site (block/platform/config.mk). The block's own settings in block/config.mk
are given in the table below.

=============================  ==================================================
Setting                        Value
=============================  ==================================================
Site                           ``unitds``
Tap cell                       ``tap_1``, at most 14 um apart (``tapcell -distance 14``)
Fill cells                     ``fill_8``, ``fill_4``, ``fill_2``, ``fill_1``
Tie cells                      ``tie_1`` (HI and LO)
met1 followpins                0.48 um, on the cell rails
Kept instances                 every instance dont_touch before floorplanning
Port buffers                   none (DONT_BUFFER_PORTS = 1)
Incremental repair             skipped (SKIP_INCREMENTAL_REPAIR = 1)
Constraints                    block/bridge.sdc: 3.0 ns from every input to every output
Seed                           OR_SEED = 42
=============================  ==================================================

dont_touch keeps the flow from removing, resizing or adding buffers, but
OpenROAD's ``global_connect`` also skips the supply pins of such instances.
block/dont_touch.tcl therefore joins the supplies before it marks the
instances. ``make block`` refuses a netlist that names a cell missing from
the library before the flow starts, and it compares the count of each cell in
the routed database with the netlist afterwards. signoff's routed check then
judges the block in DRC and LVS.

The figures of the block (areas, cell counts, wire length and the worst path
at tt and ss) are in doc/block.rst, which ``make block-report`` writes.
