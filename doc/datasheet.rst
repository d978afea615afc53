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
C-element, the C-element with reset, the two-flop synchroniser ``sync2``, and
the tap and fill cells. The full names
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
same implant. For that gap the PMOS row starts at y = 1.355, so one p-finger
is at most 0.79 wide.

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
``sync2_1``                two-flop synchroniser                 65     71.1620    55.0528    two dfrtp_1 in series
``sync2_2``                two-flop synchroniser                 66     72.2568    57.8054    two dfrtp_2 in series
``sync2_4``                two-flop synchroniser                 68     74.4464    63.3107    two dfrtp_4 in series
``tap_1``                  well ties                             1      1.0948     1.2512     tapvpwrvgnd_1
``fill_1``                 none                                  1      1.0948     1.2512     fill_1
``fill_2``                 none                                  2      2.1896     2.5024     fill_2
``fill_4``                 none                                  4      4.3792     5.0048     fill_4
``fill_8``                 none                                  8      8.7584     10.0096    fill_8
=========================  ====================================  =====  =========  =========  ================================

``buf_1`` misses its bound by one site and stands in signoff/pending (section
3.3), and so do ``sync2_1``, ``sync2_2`` and ``sync2_4``, whose first stage
was chosen for MTBF before area (sections 3.8 and 4.4). ``c2r_1`` also meets its stretch row of 13.8258 um2.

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
3.7). Drawn at full height, ``c2_1`` used 1.04 times the construct's energy,
through its inputs. With the inner devices that the sizing study chose
(section 4), every drive uses less energy than the construct.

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

The first inverter of ``buf_1`` is narrower than the row (section 4). Its
diffusion steps at the rail column that it shares with the first output
finger, 0.075 um past the MNA gate and 0.25 um before the MNI0 gate.

``buf_1`` needs four sites. With one row of poly contacts, each of the two
gates needs its contact beside a column whose li1 stays out of the channel,
and the three-site row (ab, rail, X) offers one such column. The area row
of 3.7536 um2 stands in signoff/pending with this reason. ``buf_2`` fits four
sites with 0.005 um to spare at full height. The step of a narrower first
inverter needs 0.02 um more, which would take it to five sites.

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
the views of commit 2104c84, is given below, largest over the four states of A
and B. The
row, at most 50 pA, is the project's own. A stack that fought MPR would draw
microamps.

=========  ===========  ===========
Cell       tt pA        ss pA
=========  ===========  ===========
c2r_1      1.50         3.26
c2r_2      2.96         5.45
c2r_4      5.89         7.55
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
``signoff run signoff/library.toml`` on the views of commit 2104c84, whose logs
are build/signoff/library/spec/energy/CORNER/run.log. Each cell is simulated
in the same transient as its nearest sky130_fd_sc_hd construct, both extracted
by ``signoff extract``. Delays are at 50 % with a 50 ps input ramp and a load
of 5 fF per unit of drive, from A for the inverter and the buffer and from B,
the last input, for the C-elements. The construct of ``c2r`` is maj3_N whose X
drives and2_N with RESET_B, and whose C takes the and2 output, with RESET_B
held at 1 in both. Energy is one operation with a 5 fF load and the inputs
counted (characterisation, section 8). The bounds are a delay ratio of 1.2 and
an energy ratio of 1.0.

=====  ======  =============  =============  ===========  =========  ======  ============
Cell   Corner  Rise ps        Fall ps        Delay ratio  Energy fJ  Kit fJ  Energy ratio
=====  ======  =============  =============  ===========  =========  ======  ============
inv_1  tt      77.5 (67.9)    40.9 (36.0)    1.141        27.75      30.43   0.912
inv_2  tt      74.2 (64.7)    39.4 (34.6)    1.148        36.03      40.73   0.885
inv_4  tt      74.4 (65.3)    39.5 (34.9)    1.139        54.61      65.37   0.835
buf_1  tt      109.4 (105.0)  116.2 (101.2)  1.148        39.48      41.44   0.953
buf_2  tt      112.2 (114.6)  124.0 (142.0)  0.980        49.11      51.54   0.953
buf_4  tt      136.4 (120.0)  171.8 (156.4)  1.137        67.50      77.46   0.871
c2_1   tt      166.9 (191.2)  333.5 (372.8)  0.895        64.38      74.05   0.869
c2_2   tt      193.9 (216.8)  314.6 (331.7)  0.948        79.25      90.44   0.876
c2_4   tt      219.5 (216.3)  357.8 (350.0)  1.022        106.08     133.40  0.795
c2r_1  tt      229.8 (284.9)  418.4 (476.9)  0.877        70.22      96.89   0.725
c2r_2  tt      253.7 (319.9)  496.1 (473.2)  1.048        80.66      123.30  0.654
c2r_4  tt      331.4 (331.7)  489.2 (462.7)  1.057        105.48     194.82  0.541
inv_1  ss      106.1 (91.4)   59.3 (50.7)    1.171        22.11      24.31   0.910
inv_2  ss      101.1 (86.6)   56.8 (48.3)    1.176        28.75      32.58   0.882
inv_4  ss      101.3 (87.5)   56.9 (48.9)    1.165        43.78      52.48   0.834
buf_1  ss      163.7 (152.7)  175.7 (149.1)  1.178        31.51      33.14   0.951
buf_2  ss      164.8 (175.2)  181.9 (210.9)  0.940        39.11      41.03   0.953
buf_4  ss      203.3 (176.5)  252.1 (224.6)  1.152        53.64      61.57   0.871
c2_1   ss      265.6 (309.0)  568.3 (638.9)  0.889        50.42      58.16   0.867
c2_2   ss      319.1 (362.3)  489.4 (516.2)  0.948        62.45      71.07   0.879
c2_4   ss      349.4 (344.4)  545.5 (533.3)  1.023        83.62      105.17  0.795
c2r_1  ss      386.6 (469.2)  706.9 (816.5)  0.866        54.93      76.48   0.718
c2r_2  ss      435.1 (542.3)  842.6 (756.5)  1.114        63.18      97.02   0.651
c2r_4  ss      583.3 (534.1)  759.6 (699.5)  1.092        82.51      153.67  0.537
=====  ======  =============  =============  ===========  =========  ======  ============

The construct's delay is given in parentheses. Every delay and energy row is
met. The inverters meet the delay bound with the least margin, at ss, followed
by ``buf_1`` at 1.178, whose first inverter the sizing study narrowed, and
``buf_4`` at 1.152, whose x1 inner inverter drives four output fingers.
``c2r`` pays one more series NMOS in the pull-down of zb but saves the and2
stage of the construct.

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
c2_1       A            2.51 (2.75)  2.43 (2.63)
c2_1       B            3.07 (2.54)  2.99 (2.45)
c2_2       A            2.85 (3.25)  2.77 (3.20)
c2_2       B            3.37 (2.99)  3.30 (2.96)
c2_4       A            3.43 (4.38)  3.35 (4.42)
c2_4       B            3.94 (4.14)  3.87 (4.18)
buf_1      A            1.76 (2.10)  1.71 (2.06)
buf_2      A            2.08 (1.73)  2.03 (1.69)
buf_4      A            2.07 (2.40)  2.03 (2.41)
c2r_1      A            2.50 (2.75)  2.41 (2.63)
c2r_1      B            2.91 (2.54)  2.83 (2.45)
c2r_1      RESET_B      1.46 (1.50)  1.42 (1.42)
c2r_2      A            2.50 (3.25)  2.41 (3.20)
c2r_2      B            2.91 (2.99)  2.83 (2.96)
c2r_2      RESET_B      1.46 (1.47)  1.42 (1.41)
c2r_4      A            2.84 (4.38)  2.75 (4.42)
c2r_4      B            3.22 (4.14)  3.14 (4.18)
c2r_4      RESET_B      1.63 (2.42)  1.59 (2.44)
=========  ===========  ===========  ===============================

3.8 Synchroniser
----------------

``sync2`` is a two-flop synchroniser. Q takes the value of D two rising CLK
edges after D was sampled, and RESET_B at 0 clears Q to 0 at any time. Its
circuit was chosen by the study of section 4.4. The schematics ``sync2_1``,
``sync2_2`` and ``sync2_4`` are written by tools/draw_schematics.py from
schematics/sync2.toml, each latch drawn as a group, and the user symbol is
symbols/sync2.sym.

=========  =========  ===============================================
Pin        Direction  Function
=========  =========  ===============================================
CLK        input      clock, sampled on the rising edge
D          input      data from the other clock domain
RESET_B    input      clear, active low, asynchronous
Q          output     D after two rising CLK edges
=========  =========  ===============================================

CLK is buffered once for both stages (CLK to ``clkn`` to ``clkp``). Each stage
is a master latch, open while CLK is low, and a slave latch, open while CLK is
high. Each latch has a clocked-inverter input, a forward inverter and a
clocked-inverter feedback. The nets that the metastability bench and the
datasheet name are listed below.

=============  =====================================================================
Net            Role
=============  =====================================================================
m1, m1b        first master: input node and forward output
s1, q1         first slave: input node and forward output; q1 is the first stage's
               output, timed by the bench, and drives the second stage only
m2, m2b        second master
s2, q2         second slave; q2 drives the x1 inverter alone
qb             x1 inverter output, which drives the 1, 2 or 4 output fingers
=============  =====================================================================

RESET_B clears the stages through NAND gates. The feedback of every latch is
a clocked NAND of its forward output and RESET_B, which holds the latch's
input node at 1 while the latch holds. The first master's D driver is a
clocked NAND of D and RESET_B, which does the same while that latch is open,
so RESET_B cuts the D driver's pull-down outside the loop. Every later latch,
while open, takes its input from a latch that is held, so in reset no node
floats and no path fights another. The x1, x2 and x4 cells share every
device but the output fingers, so they share one tau.

Only the first stage's two latches enter the MTBF sum, so only they are sized
for tau. Every device of the first stage is ``nfet_01v8`` of 0.52 um or
``pfet_01v8`` of 0.42 um, because each shares a diffusion island with a loop
device. Its feedback NAND has two fingers, each a stack of its own, and its
forward inverter three. The second stage keeps 0.42 um devices with
``pfet_01v8_hvt``. Each clock buffer inverter has two fingers of
``nfet_01v8`` 0.52 um and ``pfet_01v8`` 0.46 um, the widest that closes its
HVTP opening inside the cell, and the x1 inverter and output stage use
``pfet_01v8_hvt``. The cell has 82 devices at x1, 84 at x2 and 88 at x4.

The layout is drawn by dimple_sync/clocked.py from the recipe ``sync2`` in
dimple_sync/recipes.py. A clocked inverter takes opposite clock phases in
its two rows, so a latch cannot put its four clock devices on shared poly.
Each latch is drawn with its input and feedback crossed. The input's PMOS
clock device and the feedback's NMOS clock device take the same phase, lie on
either side of the storage column and meet in poly under it, and the other
phase is one gate in each row. A post whose device is in one row leaves the
other row's diffusion running under it. The rows of one first-stage latch are
listed below, left to right, where ``.`` is such a post and ``|`` a cut in
both rows. The second feedback finger mirrors the first about the shared
VGND and bp column, and the three forward fingers share their output columns.

=========  ==================================================================================================
Row        Devices and nodes
=========  ==================================================================================================
NMOS       VGND [a] in [on] x . x [hold] bn . bn [xb] br [RB] VGND [RB] br' [xb] bn' . bn' [hold] x | xb [F] VGND [F] xb [F] VGND
PMOS       VPWR [a] ip . ip [on] x . x [hold] bp [xb] VPWR [RB] bp [RB] VPWR [xb] bp [hold] x . x | xb [F] VPWR [F] xb [F] VPWR
=========  ==================================================================================================

Every PMOS finger starts at the bottom of its row. A ``pfet_01v8`` finger of
0.42 um ends 0.605 um below VPWR, so the HVTP band opens 0.18 um round each
such gate and closes above it under a strip 0.425 um high that is whole along
the VPWR edge. A flipped row therefore always meets whole band (section 4.2).
With the PMOS fingers low there is room for one row of poly contacts only.
The gates of RESET_B reach a poly rail above the PMOS row (y = 2.115 to
2.265), clear of every other gate's end by a poly space, which holds every
PMOS under the rail to 0.42 um. The five met1 tracks carry the rest. The met1
tracks of a latch are listed below.

=========  =======  ==================================================================
Track      y um     Net
=========  =======  ==================================================================
1          0.51     the forward output xb, from the feedback gates to the inverter
2          0.85     ``clkp``, along the cell
3          1.19     ``clkn``, along the cell
4          1.53     the storage node x to the forward inverter's gate (master), bp (slave)
5          1.87     the feedback node bp between its columns (master), x (slave)
=========  =======  ==================================================================

The forward inverter's output feeds the next latch's input in li1 along the
poly contact row. The first stage is cut from the second, whose devices are
narrower. The clock buffer sits between the x1 inverter and the output stage,
so the clock wires end before the output fingers and load the buffer alike in
every drive, and ``qb`` crosses the buffer on track 1. The pins of RESET_B and
D (left end) and CLK (beside the output stage) cover tracks 2 and 3 beyond
the ends of the clock wires, and Q covers tracks 4 and 5, which are free over
the output stage. The drawer packs each column and post against every shape
already placed and then checks the spacing of li1, met1, mcon and poly
between nets itself, before Magic runs.

The cells are 29.9 to 31.3 um wide, wider than two tap reaches of 15 um
(LU.2 and LU.3), so one site between the x1 inverter and the clock buffer
holds body ties: a ptap and an ntap under the tap cell's implant bands, each
joined in li1 to a pad of its own on VNB and VPB, which the cell keeps apart
from VGND and VPWR. Magic's LEF writer puts the ntap's pad into PIN VPB,
where the router and the power grid check of the block would take it for a
connection to the rail, so the view writer moves both pads into OBS. In the
block, taps stand 32 um apart in each row (block/tapcell.tcl), which leaves
room for ``sync2_4`` between two.

The timing of ``sync2_1`` from the committed Liberty of this release is given
below beside ``dfrtp_1`` of the kit, one flop of the construct. Delays are
at a 50 ps input slew into 5 fF, constraints and pulse widths at 10 ps slews,
and a recovery or removal is the kit's own figure as its Liberty gives it.

=====================  ==========  ==========  ==========  ==========
Figure, ps             sync2_1 tt  dfrtp_1 tt  sync2_1 ss  dfrtp_1 ss
=====================  ==========  ==========  ==========  ==========
CLK to Q, rise         527         332         850         654
CLK to Q, fall         499         368         872         748
RESET_B to Q, fall     836         210         1466        427
setup, D rise          132         57          232         128
setup, D fall          322         107         496         268
hold, D rise           -116        -32         -200        -73
hold, D fall           -162        -40         -248        -90
recovery               136         -229        238         -465
removal                -132        301         -232        621
CLK high, least        184         154         286         326
CLK low, least         316         210         476         464
RESET_B low, least     292         181         508         372
=====================  ==========  ==========  ==========  ==========

Clock to Q is slower than the kit's flop. CLK passes two inverters whose
outputs run along the whole cell (8.2 fF on ``clkn`` and 7.7 fF on ``clkp``
in the extracted ``sync2_1``), and Q follows the second stage through the x1
inverter and the output stage. The cleared Q falls through the same two
gates. The setup of D falling is long because the first master's D driver is
a clocked NAND of 0.52 / 0.42 um devices that pulls ``m1`` up against the
three-finger forward inverter's gates.

``sync2_1`` is 65 sites wide, ``sync2_2`` 66 and ``sync2_4`` 68, past their
area rows (71.16, 72.26 and 74.45 um2 against 55.05, 57.81 and 63.31), which
stay in signoff/pending: no candidate of the study within 50 sites meets the
MTBF row (section 4.4). Against the one-finger cell of 50 sites, the second
feedback finger and the two extra forward fingers take 2.6 um a first-stage
latch, the cut between the stages of unlike widths 0.5 um, the clock
buffer's second fingers 0.9 um and the body ties 0.4 um more than the cut
they replace. In a slave latch x
takes track 5 and bp track 4, so that neither contact sits beside the clock
contact on the next track. A pin strip may lie up to 0.04 um beside its poly
contact or column, and RESET_B's poly contact sits in a cut at the left edge,
over the first column's channel, which together keep the three left pins
from costing a site each.

3.9 Synchroniser figures
------------------------

The figures below come from the energy, reset and metastability benches of
``signoff run signoff/library.toml``, whose logs are
build/signoff/library/spec/BENCH/CORNER/command.log. The energy and reset
figures are those of the two-core CI run on 6afd887, and the metastability
figures those of the run named with their table.
Each bench simulates the extracted ``sync2`` cells beside two extracted
``sky130_fd_sc_hd__dfrtp_N`` in series, the first Q driving the second D, in
the same run (characterisation, sections 8 to 10).

Energy is taken over whole cycles of a 200 MHz clock with 50 ps ramps and
5 fF on Q, with the charge into CLK and D counted and the leakage removed.
With D toggling, D changes at every falling CLK edge, so Q rises in one cycle
and falls in the next. With D held, the figure is the larger of the cycles
with D at 0 and at 1. The rows bound both ratios at 1.25, with a target
of 1.0. The energy per cycle is listed below.

=======  ======  =============  =============  =====  =============  =============  =====
Cell     Corner  Toggling fJ    Kit fJ         Ratio  Held fJ        Kit fJ         Ratio
=======  ======  =============  =============  =====  =============  =============  =====
sync2_1  tt      245.2          191.8          1.279  124.5          100.4          1.241
sync2_2  tt      249.0          201.5          1.236  124.5          100.4          1.241
sync2_4  tt      258.3          226.7          1.140  124.5          100.4          1.241
sync2_1  ss      195.0          150.8          1.292  99.0           79.5           1.246
sync2_2  ss      197.9          158.4          1.250  99.0           79.5           1.246
sync2_4  ss      205.1          177.8          1.154  99.0           79.5           1.246
=======  ======  =============  =============  =====  =============  =============  =====

``sync2_1`` misses its row with D toggling at both corners and stays in
signoff/pending. Every other energy row is met, the held ones by less than
1 % and ``sync2_2`` at ss by 0.04 % (1.2496). The first stage's fingers and
the two-finger clock buffer, which MTBF needs (section 4.4), load ``clkn`` and
``clkp`` with 8.2 and 7.7 fF,
against 6.3 and 5.9 fF in the one-finger cell of the previous release, and
the three drives draw the same with D held. With D toggling, the output
stage of x2 and x4 adds energy, and their kit pairs add more, so their
ratios fall.

The reset bench holds each drive in reset with D and CLK in each of their
four states, and released with both stored values in each of them, one
operating point an instance, with every storage node steered to its level
and checked within 10 % of its rail. The largest supply current in reset and
released, and their ratio, are listed below. The rows bound the ratio at 2
(architecture, section 3).

=======  ======  ==============  ===============  =====
Cell     Corner  Reset pA        Released pA      Ratio
=======  ======  ==============  ===============  =====
sync2_1  tt      129.1           139.6            0.925
sync2_2  tt      130.6           139.6            0.935
sync2_4  tt      133.5           139.8            0.955
sync2_1  ss      1213.2          1370.4           0.885
sync2_2  ss      1213.2          1371.2           0.885
sync2_4  ss      1215.3          1374.0           0.885
=======  ======  ==============  ===============  =====

In reset every node sits at a rail and no stack fights another, so the cell
draws leakage alone. The ``pfet_01v8`` first stage and clock buffer leak
about 9 times as much at ss as at tt.

The metastability figures of ``sync2_1``, whose stages the x2 and x4 cells
share, are listed below beside the pair of ``dfrtp_1``, from the run of
``signoff run signoff/library.toml`` in ``make check`` on 1344229 with eight
cores, and the two-core CI run on 6466ab5 gave the same figures. MTBF is
taken at f_clk = 200 MHz and f_data = 20 MHz. Its rows bound the tau ratio
(the largest tau of ``sync2_1`` over the largest of the pair) at 1.0 and MTBF
at 1e9 years, at the tt and ss corners. The bench times a rising and a
falling D, each with its own window, clock-to-output and setup, and MTBF
counts both, because the transitions of D alternate (characterisation,
section 10). The figures of one edge alone are those of a D that made only
that transition.

==============================  ==========  ==========  ==========  ==========
Figure                          sync2_1 tt  dfrtp_1 tt  sync2_1 ss  dfrtp_1 ss
==============================  ==========  ==========  ==========  ==========
tau, first master, ps           46.56       79.24       87.91       189.57
tau, first slave, ps            46.16       87.93       87.01       268.30
tau, second master, ps          82.99                   253.41
tau, second slave, ps           84.46                   257.95
tau ratio                       0.961                   0.961
T_w, rising D, ps               2.13        6.21        4.12        10.29
T_w, falling D, ps              243.2       10.98       265.9       31.14
t_cq, rising / falling D, ps    377 / 393   322 / 367   581 / 617   551 / 627
t_su, rising / falling D, ps    130 / 331   51 / 104    232 / 480   108 / 192
MTBF, rising D alone, years     4.65e30     1.38e12     1.22e9      1.67e-4
MTBF, falling D alone, years    3.68e26     2.44e11     7.28e5      2.70e-5
MTBF, both edges, years         7.37e26     4.15e11     **1.46e6**  4.65e-5
==============================  ==========  ==========  ==========  ==========

The tau row is met at both corners. The MTBF row is met at tt and missed at
ss, where ``sync2_1`` reads 1.46e6 years against 1e9, so ``mtbf_sync2_1``
stands in signoff/pending. These figures hold at the two corners only. On
slow silicon at 1.6 V and 25 C, between them, the first stage resolves more
slowly than at 100 C and MTBF fails the 1e9 years of its row. At tt and ss
the falling D sets MTBF. It pulls ``m1`` up through two ``pfet_01v8`` of
0.42 um in series, against the gates of the three forward fingers, and the
first master's clocked inverters close on that pull-up only when ``clkp``
rises, after ``clkn`` has turned the feedback's pull-up on. ``m1`` is then
left near its balance point over a wide span of offsets, so the window of a
falling D is 65 times that of a rising one at ss and 114 times at tt, and its
setup 2.1 times as long at ss. The rising D alone would read 1.22e9 years at
ss.

The largest tau is the second stage's, whose ``pfet_01v8_hvt`` loops
resolve at 0.96 of the pair's slave, and it does not enter the MTBF sum. The
first stage resolves in 88 and 87 ps at ss, and the two-finger clock buffer
brings t_cq to 581 ps for a rising D, which leaves 1.92 ns of the 2.5 ns half
period to the first master.

The cell of the previous release, chosen on schematic netlists with a wiring
allowance, is compared below with this one, both as drawn and extracted. Its
t_cq, T_w and MTBF are those of the first candidate of the circuit study's
run on 1344229 (section 4.4), which is that cell.

=======================================  ==============  ==============
Figure                                   Release before  This release
=======================================  ==============  ==============
tau m1 / s1 at tt, ps                    57.7 / 58.0     46.6 / 46.2
tau m1 / s1 at ss, ps                    118.9 / 119.6   87.9 / 87.0
tau m2 / s2 at ss, ps                    118.9 / 118.1   253.4 / 258.0
t_cq at ss, rising / falling D, ps       793 / 490       581 / 617
T_w at ss, rising / falling D, ps        2.4 / 430       4.1 / 266
MTBF at ss, both edges, years            1.41e2          1.46e6
energy, D toggling, tt, fJ               177.6           245.2
energy, D held, tt, fJ                   89.6            124.5
sites                                    50              65
=======================================  ==============  ==============

In the extracted ``sync2_1`` each first-stage loop node carries 2.2 to 2.5
fF (``m1`` 2.15 fF, ``m1b`` 2.45 fF, ``s1`` 2.20 fF, ``q1`` 2.52 fF), against
1.31 to 1.39 fF with one finger, and each second-stage node 1.31 to 1.39 fF.
The fingers more than double each loop's drive while its wiring grows by
two thirds.

4. Devices and sizing
=====================

NMOS devices are ``sky130_fd_pr__nfet_01v8`` and PMOS devices are
``sky130_fd_pr__pfet_01v8_hvt`` in every drawn cell of this release, but for
the first stage and the clock buffer of ``sync2``, which use
``sky130_fd_pr__pfet_01v8`` (section 3.8). Every length is 0.15 um. The
output stage is drawn at the full height of its row (NMOS 0.52 um, PMOS 0.79
um), and drives x2 and x4 repeat it as 2 and 4 fingers. The inner
stage is sized for each drive by the sizing study of section 4.1. It is the
first inverter of the buffer (MNA, MPA), and in the C-elements the majority
network with its feedback pair (MNA, MNB, MNQ, MNA2, MNB2 and their PMOS
twins), together with the reset pair MNR and MPR of ``c2r``. An inner finger
narrower than the row keeps its diffusion at the outer edge of its row, so the
channel between the rows grows. In the buffer, MNA and MPA share the rail
column with the first output finger, and the diffusion steps at that column.

The sizing of each cell is listed below, from the study's run (section 4.3),
with the cell as drawn before the study (every finger at full height) and the
nearest sky130_fd_sc_hd construct. E is the energy per operation at tt in fJ,
C_A the charge into A on its rising edge over the swing in fF, and the delay
ratios are the larger of the rise and fall ratios to the construct at tt and
ss. The last column gives the chosen cell's delays at tt with the
construct's in parentheses.

=====  ============  ========  =======  ======  ===========  ==========  =========  =======  ==================  =================  =========================
Cell   Inner n/p um  E before  E after  E kit   Ratio after  C_A before  C_A after  C_A kit  Delay before tt/ss  Delay after tt/ss  Rise/fall tt ps (kit)
=====  ============  ========  =======  ======  ===========  ==========  =========  =======  ==================  =================  =========================
inv_1  -             27.75     27.75    30.43   0.912        2.01        2.01       2.42     1.141/1.171         1.141/1.171        77.5/40.9 (67.9/36.0)
inv_2  -             36.03     36.03    40.73   0.885        3.86        3.86       4.72     1.148/1.176         1.148/1.176        74.2/39.4 (64.7/34.6)
inv_4  -             54.61     54.61    65.37   0.835        7.61        7.61       9.68     1.139/1.165         1.139/1.165        74.4/39.5 (65.3/34.9)
buf_1  0.42/0.60     41.31     39.48    41.44   0.953        2.09        1.76       2.24     1.017/1.017         1.148/1.178        109.4/116.2 (105.1/101.2)
buf_2  0.52/0.79     49.12     49.12    51.54   0.953        2.08        2.08       1.92     0.980/0.940         0.980/0.940        112.2/124.0 (114.6/142.0)
buf_4  0.52/0.79     67.50     67.50    77.46   0.871        2.08        2.08       2.58     1.137/1.152         1.137/1.152        136.4/171.8 (120.0/156.4)
c2_1   0.42/0.42     76.81     64.38    74.05   0.869        3.37        2.47       2.71     0.911/0.871         0.895/0.889        166.9/333.5 (191.2/372.8)
c2_2   0.42/0.60     87.06     79.25    90.44   0.876        3.37        2.80       3.10     0.852/0.799         0.948/0.948        193.9/314.6 (216.8/331.7)
c2_4   0.52/0.79     106.08    106.08   133.40  0.795        3.37        3.37       4.19     1.022/1.023         1.022/1.023        219.5/357.8 (216.3/350.0)
c2r_1  0.42/0.42     83.52     70.22    96.89   0.725        3.38        2.47       2.71     0.838/0.824         0.877/0.866        229.8/418.4 (284.9/476.9)
c2r_2  0.42/0.42     93.58     80.66    123.30  0.654        3.38        2.47       3.10     0.794/0.769         1.048/1.114        253.7/496.1 (319.9/473.2)
c2r_4  0.42/0.60     113.31    105.48   194.82  0.541        3.38        2.81       4.19     0.916/0.943         1.057/1.092        331.4/489.2 (331.7/462.7)
=====  ============  ========  =======  ======  ===========  ==========  =========  =======  ==================  =================  =========================

The study leaves ``inv``, ``buf_2``, ``buf_4`` and ``c2_4`` as they were drawn,
because every other candidate of those cells misses a delay or area row or is
refused for its HVTP band (section 4.2). ``c2_1`` now meets its energy row
(0.869, against 1.037 before the study). The energy of ``c2_1``, ``c2r_1`` and
``c2r_2`` falls by 14 to 16 %, that of ``c2_2`` by 9 %, ``c2r_4`` by 7 % and
``buf_1`` by 4 %. Their delays grow, most of all the fall of Q through the
narrower PMOS stacks, and stay within the rows.

4.1 Sizing study
----------------

``python -m dimple_sync size FUNCTION`` sizes ``inv``, ``buf``, ``c2`` or
``c2r`` in drives 1, 2 and 4, each drive on its own. Its candidates are a fixed
list: the PMOS flavour of the output stage and of the inner stage, each
``pfet_01v8`` or ``pfet_01v8_hvt``, and the inner widths (NMOS / PMOS) 0.42 /
0.42, 0.42 / 0.60, 0.52 / 0.60 and 0.52 / 0.79 um. The inverter has no inner
stage, so it has two candidates a drive and the other functions sixteen. Every
candidate is written as a schematic by the schematic writer, netlisted by
xschem, drawn by the generator and extracted by ``signoff extract`` in a
folder of its own. It is then simulated alone in the energy bench's deck for
one cell (benches/energy.sp is written by the same module) at tt and ss, one
ngspice thread a run, with the runs spread over the cores. The kit construct
is simulated once for each drive and corner in the same way.

Energy per operation is the energy bench's figure at tt (1.8 V, 25 C) plus the
leakage power with every input low over 10 ns. A candidate must meet its delay
row (at most 1.2 at tt and at ss) and its area row. The winner is the
candidate with the least energy among those. The area row of ``buf_1`` is a
listed miss (section 3.3), so its candidates are held to the committed cell's
four sites instead. A candidate whose HVTP band opens at the VPWR edge is
refused (section 4.2). The winners are written to schematics/sizing.toml, from
which tools/draw_schematics.py writes the committed schematics, so the normal
build draws them. The study is not rerun in CI. Its selection is covered by
tests/test_size.py, and tests/test_energy_bench.py runs the study's one-cell
measurement on the drawn ``c2_1`` and ``c2r_4`` and compares it with the whole
bench within 2 %.

Every drive has a candidate with a full-height inner stage that meets its delay
row (``c2_4`` at 1.022 and 1.023, ``buf_4`` at 1.137 and 1.152), so no
candidate with a second inner finger was needed.

4.2 PMOS flavour
----------------

A ``pfet_01v8`` is drawn in an opening of the HVTP band, 0.18 um or more from
the band, with every piece of the band at least 0.38 um wide and a piece at
each side edge of the cell. A finger at the top of the PMOS row ends 0.235 um
below VPWR, which leaves less band above the opening than hvtp.1 allows, so the
opening runs through the VPWR edge and meets the band of the flipped row
above. In signoff's abutment check, run on this machine during this release on
drawn variants of ``inv``, ``buf``, ``c2`` and ``c2r`` beside ``tap_1``, every
cell that mixed the two flavours failed (hvtp.1 and hvtp.2 at the VPWR edge),
and a row of ten cells with only ``pfet_01v8`` failed at one corner where two
whole bands met diagonally. Those variants passed drc, lvs and lef. The study
therefore refuses every candidate whose band opens at the VPWR edge, and every
PMOS of this release is ``pfet_01v8_hvt``.

The refusal costs little here. The cheapest refused candidates of ``c2_4``
(``pfet_01v8`` inner stage at 0.42 / 0.60 um, 99.64 fJ) and ``c2r_4`` (0.42 /
0.42 um, 101.74 fJ) use 6 % and 4 % less energy than the winners. The
cheapest refused candidate of ``c2_1`` (``pfet_01v8`` output stage, 64.33 fJ)
saves 0.05 fJ, and no other cell would gain. A ``pfet_01v8`` finger that ends
at least 0.56 um below VPWR, at most 0.465 um wide at the bottom of the PMOS
row, closes its opening inside the cell. The loops of ``sync2`` are drawn so
(section 3.8), and signoff's abutment check passes them beside every cell in
every flip.

4.3 Study tables
----------------

The tables below were written by ``python -m dimple_sync size FUNCTION`` on
commit 6967711 with eight cores, one run for each function. A candidate is
named by its cell, the flavours of its output and inner stages (hvt for
``pfet_01v8_hvt``, svt for ``pfet_01v8``) and its inner widths in nm. The
result gives the kinds of row that a candidate misses.

``inv_1``: the kit construct takes 30.43 fJ with C_A 2.42 fF, and its delays are 67.9 / 36.0 ps (rise / fall) at tt and 91.4 / 50.7 ps at ss. The rows are delay_inv_1 (at most 1.2) and area_inv_1 (at most 3.7536 um2).

=========  ======  =====  ============  ========  =====  =======  ======  ========  ========  =====================
candidate  output  inner  inner n/p um  area um2  E fJ   E ratio  C_A fF  delay tt  delay ss  result
=========  ======  =====  ============  ========  =====  =======  ======  ========  ========  =====================
inv_1.hvt  hvt     -      -             3.2844    27.75  0.912    2.01    1.141     1.171     **winner**
inv_1.svt  svt     -      -             4.3792    27.91  0.917    2.06    1.137     1.175     misses abutment, area
=========  ======  =====  ============  ========  =====  =======  ======  ========  ========  =====================

``inv_2``: the kit construct takes 40.73 fJ with C_A 4.72 fF, and its delays are 64.7 / 34.6 ps (rise / fall) at tt and 86.6 / 48.3 ps at ss. The rows are delay_inv_2 (at most 1.2) and area_inv_2 (at most 3.7536 um2).

=========  ======  =====  ============  ========  =====  =======  ======  ========  ========  =====================
candidate  output  inner  inner n/p um  area um2  E fJ   E ratio  C_A fF  delay tt  delay ss  result
=========  ======  =====  ============  ========  =====  =======  ======  ========  ========  =====================
inv_2.hvt  hvt     -      -             3.2844    36.03  0.885    3.86    1.148     1.176     **winner**
inv_2.svt  svt     -      -             5.4740    36.26  0.890    3.97    1.141     1.179     misses abutment, area
=========  ======  =====  ============  ========  =====  =======  ======  ========  ========  =====================

``inv_4``: the kit construct takes 65.37 fJ with C_A 9.68 fF, and its delays are 65.3 / 34.9 ps (rise / fall) at tt and 87.5 / 48.9 ps at ss. The rows are delay_inv_4 (at most 1.2) and area_inv_4 (at most 6.256 um2).

=========  ======  =====  ============  ========  =====  =======  ======  ========  ========  =====================
candidate  output  inner  inner n/p um  area um2  E fJ   E ratio  C_A fF  delay tt  delay ss  result
=========  ======  =====  ============  ========  =====  =======  ======  ========  ========  =====================
inv_4.hvt  hvt     -      -             5.4740    54.61  0.835    7.61    1.139     1.165     **winner**
inv_4.svt  svt     -      -             7.6636    54.99  0.841    7.83    1.131     1.168     misses abutment, area
=========  ======  =====  ============  ========  =====  =======  ======  ========  ========  =====================

``buf_1``: the kit construct takes 41.44 fJ with C_A 2.24 fF, and its delays are 105.1 / 101.2 ps (rise / fall) at tt and 152.7 / 149.1 ps at ss. The rows are delay_buf_1 (at most 1.2) and area_buf_1 (at most 3.7536 um2).

======================  ======  =====  ============  ========  =====  =======  ======  ========  ========  ======================
candidate               output  inner  inner n/p um  area um2  E fJ   E ratio  C_A fF  delay tt  delay ss  result
======================  ======  =====  ============  ========  =====  =======  ======  ========  ========  ======================
buf_1.hvt-hvt.n420p420  hvt     hvt    0.42/0.42     4.3792    38.45  0.928    1.59    1.389     1.522     misses delay
buf_1.hvt-hvt.n420p600  hvt     hvt    0.42/0.60     4.3792    39.48  0.953    1.76    1.148     1.178     **winner**
buf_1.hvt-hvt.n520p600  hvt     hvt    0.52/0.60     4.3792    40.24  0.971    1.90    1.165     1.198     meets rows
buf_1.hvt-hvt.n520p790  hvt     hvt    0.52/0.79     4.3792    41.31  0.997    2.09    1.017     1.017     meets rows
buf_1.hvt-svt.n420p420  hvt     svt    0.42/0.42     5.4740    38.59  0.931    1.56    1.166     1.168     misses abutment, area
buf_1.hvt-svt.n420p600  hvt     svt    0.42/0.60     5.4740    39.66  0.957    1.75    1.046     1.076     misses abutment, area
buf_1.hvt-svt.n520p600  hvt     svt    0.52/0.60     5.4740    40.42  0.975    1.89    0.998     0.997     misses abutment, area
buf_1.hvt-svt.n520p790  hvt     svt    0.52/0.79     5.4740    41.49  1.001    2.09    1.007     1.009     misses abutment, area
buf_1.svt-hvt.n420p420  svt     hvt    0.42/0.42     4.3792    38.58  0.931    1.57    1.403     1.542     misses abutment, delay
buf_1.svt-hvt.n420p600  svt     hvt    0.42/0.60     4.3792    39.63  0.956    1.75    1.159     1.193     misses abutment
buf_1.svt-hvt.n520p600  svt     hvt    0.52/0.60     4.3792    40.40  0.975    1.89    1.176     1.213     misses abutment, delay
buf_1.svt-hvt.n520p790  svt     hvt    0.52/0.79     4.3792    41.44  1.000    2.07    1.025     1.028     misses abutment
buf_1.svt-svt.n420p420  svt     svt    0.42/0.42     5.4740    38.71  0.934    1.57    1.177     1.183     misses abutment, area
buf_1.svt-svt.n420p600  svt     svt    0.42/0.60     5.4740    39.80  0.961    1.76    0.976     0.960     misses abutment, area
buf_1.svt-svt.n520p600  svt     svt    0.52/0.60     5.4740    40.57  0.979    1.90    0.990     0.975     misses abutment, area
buf_1.svt-svt.n520p790  svt     svt    0.52/0.79     5.4740    41.65  1.005    2.11    0.872     0.847     misses abutment, area
======================  ======  =====  ============  ========  =====  =======  ======  ========  ========  ======================

``buf_2``: the kit construct takes 51.54 fJ with C_A 1.92 fF, and its delays are 114.6 / 142.0 ps (rise / fall) at tt and 175.2 / 210.9 ps at ss. The rows are delay_buf_2 (at most 1.2) and area_buf_2 (at most 5.0048 um2).

======================  ======  =====  ============  ========  =====  =======  ======  ========  ========  ============================
candidate               output  inner  inner n/p um  area um2  E fJ   E ratio  C_A fF  delay tt  delay ss  result
======================  ======  =====  ============  ========  =====  =======  ======  ========  ========  ============================
buf_2.hvt-hvt.n420p420  hvt     hvt    0.42/0.42     5.4740    45.97  0.892    1.58    1.263     1.377     misses area, delay
buf_2.hvt-hvt.n420p600  hvt     hvt    0.42/0.60     5.4740    47.12  0.914    1.76    1.038     1.031     misses area
buf_2.hvt-hvt.n520p600  hvt     hvt    0.52/0.60     5.4740    47.92  0.930    1.90    1.026     1.045     misses area
buf_2.hvt-hvt.n520p790  hvt     hvt    0.52/0.79     4.3792    49.12  0.953    2.08    0.980     0.940     **winner**
buf_2.hvt-svt.n420p420  hvt     svt    0.42/0.42     5.4740    46.18  0.896    1.55    1.037     1.026     misses abutment, area
buf_2.hvt-svt.n420p600  hvt     svt    0.42/0.60     5.4740    47.39  0.919    1.75    1.039     1.033     misses abutment, area
buf_2.hvt-svt.n520p600  hvt     svt    0.52/0.60     5.4740    48.18  0.935    1.89    0.972     0.932     misses abutment, area
buf_2.hvt-svt.n520p790  hvt     svt    0.52/0.79     5.4740    49.40  0.958    2.08    0.981     0.942     misses abutment, area
buf_2.svt-hvt.n420p420  svt     hvt    0.42/0.42     5.4740    46.27  0.898    1.57    1.279     1.403     misses abutment, area, delay
buf_2.svt-hvt.n420p600  svt     hvt    0.42/0.60     5.4740    47.34  0.919    1.75    1.026     1.049     misses abutment, area
buf_2.svt-hvt.n520p600  svt     hvt    0.52/0.60     5.4740    48.14  0.934    1.88    1.039     1.064     misses abutment, area
buf_2.svt-hvt.n520p790  svt     hvt    0.52/0.79     5.4740    49.29  0.956    2.06    0.883     0.877     misses abutment, area
buf_2.svt-svt.n420p420  svt     svt    0.42/0.42     5.4740    46.40  0.900    1.57    1.051     1.045     misses abutment, area
buf_2.svt-svt.n420p600  svt     svt    0.42/0.60     5.4740    47.58  0.923    1.76    0.887     0.854     misses abutment, area
buf_2.svt-svt.n520p600  svt     svt    0.52/0.60     5.4740    48.36  0.938    1.90    0.855     0.831     misses abutment, area
buf_2.svt-svt.n520p790  svt     svt    0.52/0.79     5.4740    49.57  0.962    2.10    0.830     0.768     misses abutment, area
======================  ======  =====  ============  ========  =====  =======  ======  ========  ========  ============================

``buf_4``: the kit construct takes 77.46 fJ with C_A 2.58 fF, and its delays are 120.0 / 156.4 ps (rise / fall) at tt and 176.5 / 224.6 ps at ss. The rows are delay_buf_4 (at most 1.2) and area_buf_4 (at most 7.5072 um2).

======================  ======  =====  ============  ========  =====  =======  ======  ========  ========  ============================
candidate               output  inner  inner n/p um  area um2  E fJ   E ratio  C_A fF  delay tt  delay ss  result
======================  ======  =====  ============  ========  =====  =======  ======  ========  ========  ============================
buf_4.hvt-hvt.n420p420  hvt     hvt    0.42/0.42     6.5688    64.49  0.832    1.58    1.685     1.913     misses delay
buf_4.hvt-hvt.n420p600  hvt     hvt    0.42/0.60     6.5688    65.48  0.845    1.76    1.313     1.386     misses delay
buf_4.hvt-hvt.n520p600  hvt     hvt    0.52/0.60     6.5688    66.37  0.857    1.89    1.325     1.401     misses delay
buf_4.hvt-hvt.n520p790  hvt     hvt    0.52/0.79     6.5688    67.50  0.871    2.08    1.137     1.152     **winner**
buf_4.hvt-svt.n420p420  hvt     svt    0.42/0.42     7.6636    64.55  0.833    1.55    1.356     1.387     misses abutment, area, delay
buf_4.hvt-svt.n420p600  hvt     svt    0.42/0.60     7.6636    65.81  0.850    1.75    1.239     1.310     misses abutment, area, delay
buf_4.hvt-svt.n520p600  hvt     svt    0.52/0.60     7.6636    66.68  0.861    1.89    1.128     1.142     misses abutment, area
buf_4.hvt-svt.n520p790  hvt     svt    0.52/0.79     7.6636    67.90  0.877    2.08    1.137     1.153     misses abutment, area
buf_4.svt-hvt.n420p420  svt     hvt    0.42/0.42     7.6636    66.80  0.862    1.57    1.709     1.958     misses abutment, area, delay
buf_4.svt-hvt.n420p600  svt     hvt    0.42/0.60     7.6636    66.90  0.864    1.74    1.332     1.417     misses abutment, area, delay
buf_4.svt-hvt.n520p600  svt     hvt    0.52/0.60     7.6636    67.69  0.874    1.88    1.344     1.432     misses abutment, area, delay
buf_4.svt-hvt.n520p790  svt     hvt    0.52/0.79     7.6636    68.43  0.883    2.06    1.114     1.146     misses abutment, area
buf_4.svt-svt.n420p420  svt     svt    0.42/0.42     7.6636    66.14  0.854    1.56    1.376     1.419     misses abutment, area, delay
buf_4.svt-svt.n420p600  svt     svt    0.42/0.60     7.6636    66.79  0.862    1.76    1.089     1.117     misses abutment, area
buf_4.svt-svt.n520p600  svt     svt    0.52/0.60     7.6636    67.57  0.872    1.90    1.082     1.088     misses abutment, area
buf_4.svt-svt.n520p790  svt     svt    0.52/0.79     7.6636    68.64  0.886    2.10    0.990     0.970     misses abutment, area
======================  ======  =====  ============  ========  =====  =======  ======  ========  ========  ============================

``c2_1``: the kit construct takes 74.05 fJ with C_A 2.71 fF, and its delays are 191.2 / 372.8 ps (rise / fall) at tt and 309.0 / 638.9 ps at ss. The rows are delay_c2_1 (at most 1.2) and area_c2_1 (at most 10.0096 um2).

=====================  ======  =====  ============  ========  =====  =======  ======  ========  ========  =====================
candidate              output  inner  inner n/p um  area um2  E fJ   E ratio  C_A fF  delay tt  delay ss  result
=====================  ======  =====  ============  ========  =====  =======  ======  ========  ========  =====================
c2_1.hvt-hvt.n420p420  hvt     hvt    0.42/0.42     9.8532    64.38  0.869    2.47    0.895     0.889     **winner**
c2_1.hvt-hvt.n420p600  hvt     hvt    0.42/0.60     9.8532    68.86  0.930    2.80    0.926     0.923     meets rows
c2_1.hvt-hvt.n520p600  hvt     hvt    0.52/0.60     9.8532    72.08  0.973    3.04    0.864     0.821     meets rows
c2_1.hvt-hvt.n520p790  hvt     hvt    0.52/0.79     9.8532    76.81  1.037    3.37    0.911     0.871     meets rows
c2_1.hvt-svt.n420p420  hvt     svt    0.42/0.42     10.9480   65.76  0.888    2.55    0.885     0.883     misses abutment, area
c2_1.hvt-svt.n420p600  hvt     svt    0.42/0.60     10.9480   70.72  0.955    2.92    0.940     0.948     misses abutment, area
c2_1.hvt-svt.n520p600  hvt     svt    0.52/0.60     10.9480   73.95  0.999    3.16    0.875     0.840     misses abutment, area
c2_1.hvt-svt.n520p790  hvt     svt    0.52/0.79     10.9480   79.26  1.070    3.53    0.925     0.895     misses abutment, area
c2_1.svt-hvt.n420p420  svt     hvt    0.42/0.42     9.8532    64.33  0.869    2.47    0.900     0.897     misses abutment
c2_1.svt-hvt.n420p600  svt     hvt    0.42/0.60     9.8532    68.72  0.928    2.80    0.791     0.771     misses abutment
c2_1.svt-hvt.n520p600  svt     hvt    0.52/0.60     9.8532    71.91  0.971    3.04    0.741     0.679     misses abutment
c2_1.svt-hvt.n520p790  svt     hvt    0.52/0.79     9.8532    76.59  1.034    3.37    0.772     0.718     misses abutment
c2_1.svt-svt.n420p420  svt     svt    0.42/0.42     10.9480   65.08  0.879    2.51    0.750     0.730     misses abutment, area
c2_1.svt-svt.n420p600  svt     svt    0.42/0.60     10.9480   70.03  0.946    2.89    0.801     0.789     misses abutment, area
c2_1.svt-svt.n520p600  svt     svt    0.52/0.60     10.9480   73.24  0.989    3.12    0.737     0.686     misses abutment, area
c2_1.svt-svt.n520p790  svt     svt    0.52/0.79     10.9480   78.55  1.061    3.50    0.784     0.737     misses abutment, area
=====================  ======  =====  ============  ========  =====  =======  ======  ========  ========  =====================

``c2_2``: the kit construct takes 90.44 fJ with C_A 3.10 fF, and its delays are 216.8 / 331.7 ps (rise / fall) at tt and 362.3 / 516.2 ps at ss. The rows are delay_c2_2 (at most 1.2) and area_c2_2 (at most 11.2608 um2).

=====================  ======  =====  ============  ========  =====  =======  ======  ========  ========  ======================
candidate              output  inner  inner n/p um  area um2  E fJ   E ratio  C_A fF  delay tt  delay ss  result
=====================  ======  =====  ============  ========  =====  =======  ======  ========  ========  ======================
c2_2.hvt-hvt.n420p420  hvt     hvt    0.42/0.42     10.9480   74.97  0.829    2.47    1.250     1.372     misses delay
c2_2.hvt-hvt.n420p600  hvt     hvt    0.42/0.60     10.9480   79.25  0.876    2.80    0.948     0.948     **winner**
c2_2.hvt-hvt.n520p600  hvt     hvt    0.52/0.60     10.9480   82.45  0.912    3.04    0.998     1.004     meets rows
c2_2.hvt-hvt.n520p790  hvt     hvt    0.52/0.79     10.9480   87.06  0.963    3.37    0.852     0.799     meets rows
c2_2.hvt-svt.n420p420  hvt     svt    0.42/0.42     12.0428   76.27  0.843    2.55    0.998     0.956     misses abutment, area
c2_2.hvt-svt.n420p600  hvt     svt    0.42/0.60     12.0428   81.13  0.897    2.92    0.908     0.903     misses abutment, area
c2_2.hvt-svt.n520p600  hvt     svt    0.52/0.60     12.0428   84.31  0.932    3.16    0.826     0.777     misses abutment, area
c2_2.hvt-svt.n520p790  hvt     svt    0.52/0.79     12.0428   89.57  0.990    3.53    0.865     0.820     misses abutment, area
c2_2.svt-hvt.n420p420  svt     hvt    0.42/0.42     10.9480   75.80  0.838    2.47    1.262     1.393     misses abutment, delay
c2_2.svt-hvt.n420p600  svt     hvt    0.42/0.60     10.9480   79.65  0.881    2.80    0.957     0.961     misses abutment
c2_2.svt-hvt.n520p600  svt     hvt    0.52/0.60     10.9480   82.80  0.916    3.04    1.007     1.017     misses abutment
c2_2.svt-hvt.n520p790  svt     hvt    0.52/0.79     10.9480   87.19  0.964    3.37    0.819     0.807     misses abutment
c2_2.svt-svt.n420p420  svt     svt    0.42/0.42     12.0428   76.15  0.842    2.51    1.002     0.966     misses abutment, area
c2_2.svt-svt.n420p600  svt     svt    0.42/0.60     12.0428   80.77  0.893    2.89    0.792     0.769     misses abutment, area
c2_2.svt-svt.n520p600  svt     svt    0.52/0.60     12.0428   83.92  0.928    3.12    0.805     0.757     misses abutment, area
c2_2.svt-svt.n520p790  svt     svt    0.52/0.79     12.0428   89.07  0.985    3.51    0.750     0.692     misses abutment, area
=====================  ======  =====  ============  ========  =====  =======  ======  ========  ========  ======================

``c2_4``: the kit construct takes 133.40 fJ with C_A 4.19 fF, and its delays are 216.3 / 350.0 ps (rise / fall) at tt and 344.4 / 533.3 ps at ss. The rows are delay_c2_4 (at most 1.2) and area_c2_4 (at most 13.7632 um2).

=====================  ======  =====  ============  ========  ======  =======  ======  ========  ========  ============================
candidate              output  inner  inner n/p um  area um2  E fJ    E ratio  C_A fF  delay tt  delay ss  result
=====================  ======  =====  ============  ========  ======  =======  ======  ========  ========  ============================
c2_4.hvt-hvt.n420p420  hvt     hvt    0.42/0.42     12.0428   95.41   0.715    2.47    1.650     1.858     misses delay
c2_4.hvt-hvt.n420p600  hvt     hvt    0.42/0.60     12.0428   98.77   0.740    2.80    1.229     1.256     misses delay
c2_4.hvt-hvt.n520p600  hvt     hvt    0.52/0.60     12.0428   101.94  0.764    3.04    1.276     1.311     misses delay
c2_4.hvt-hvt.n520p790  hvt     hvt    0.52/0.79     12.0428   106.08  0.795    3.37    1.022     1.023     **winner**
c2_4.hvt-svt.n420p420  hvt     svt    0.42/0.42     13.1376   95.35   0.715    2.51    1.299     1.270     misses abutment, delay
c2_4.hvt-svt.n420p600  hvt     svt    0.42/0.60     13.1376   99.64   0.747    2.89    1.111     1.182     misses abutment
c2_4.hvt-svt.n520p600  hvt     svt    0.52/0.60     13.1376   102.80  0.771    3.12    1.010     0.988     misses abutment
c2_4.hvt-svt.n520p790  hvt     svt    0.52/0.79     13.1376   107.79  0.808    3.51    1.024     1.033     misses abutment
c2_4.svt-hvt.n420p420  svt     hvt    0.42/0.42     13.1376   101.92  0.764    2.47    1.672     1.898     misses abutment, delay
c2_4.svt-hvt.n420p600  svt     hvt    0.42/0.60     13.1376   102.96  0.772    2.80    1.243     1.281     misses abutment, delay
c2_4.svt-hvt.n520p600  svt     hvt    0.52/0.60     13.1376   105.96  0.794    3.04    1.291     1.335     misses abutment, delay
c2_4.svt-hvt.n520p790  svt     hvt    0.52/0.79     13.1376   108.85  0.816    3.37    1.033     1.041     misses abutment
c2_4.svt-svt.n420p420  svt     svt    0.42/0.42     14.2324   99.95   0.749    2.51    1.315     1.296     misses abutment, area, delay
c2_4.svt-svt.n420p600  svt     svt    0.42/0.60     14.2324   102.62  0.769    2.89    0.997     1.034     misses abutment, area
c2_4.svt-svt.n520p600  svt     svt    0.52/0.60     14.2324   105.56  0.791    3.12    1.021     0.979     misses abutment, area
c2_4.svt-svt.n520p790  svt     svt    0.52/0.79     14.2324   109.73  0.823    3.51    0.913     0.895     misses abutment, area
=====================  ======  =====  ============  ========  ======  =======  ======  ========  ========  ============================

``c2r_1``: the kit construct takes 96.89 fJ with C_A 2.71 fF, and its delays are 284.9 / 476.9 ps (rise / fall) at tt and 469.2 / 816.5 ps at ss. The rows are delay_c2r_1 (at most 1.2) and area_c2r_1 (at most 16.2656 um2).

======================  ======  =====  ============  ========  =====  =======  ======  ========  ========  ===============
candidate               output  inner  inner n/p um  area um2  E fJ   E ratio  C_A fF  delay tt  delay ss  result
======================  ======  =====  ============  ========  =====  =======  ======  ========  ========  ===============
c2r_1.hvt-hvt.n420p420  hvt     hvt    0.42/0.42     13.1376   70.22  0.725    2.47    0.877     0.866     **winner**
c2r_1.hvt-hvt.n420p600  hvt     hvt    0.42/0.60     13.1376   74.94  0.774    2.81    0.862     0.892     meets rows
c2r_1.hvt-hvt.n520p600  hvt     hvt    0.52/0.60     13.1376   78.63  0.812    3.04    0.789     0.771     meets rows
c2r_1.hvt-hvt.n520p790  hvt     hvt    0.52/0.79     13.1376   83.52  0.862    3.38    0.838     0.824     meets rows
c2r_1.hvt-svt.n420p420  hvt     svt    0.42/0.42     14.2324   70.97  0.733    2.51    0.814     0.841     misses abutment
c2r_1.hvt-svt.n420p600  hvt     svt    0.42/0.60     14.2324   76.20  0.786    2.89    0.871     0.911     misses abutment
c2r_1.hvt-svt.n520p600  hvt     svt    0.52/0.60     14.2324   79.90  0.825    3.12    0.797     0.786     misses abutment
c2r_1.hvt-svt.n520p790  hvt     svt    0.52/0.79     14.2324   85.40  0.881    3.51    0.848     0.844     misses abutment
c2r_1.svt-hvt.n420p420  svt     hvt    0.42/0.42     13.1376   70.28  0.725    2.47    0.881     0.873     misses abutment
c2r_1.svt-hvt.n420p600  svt     hvt    0.42/0.60     13.1376   74.89  0.773    2.81    0.754     0.765     misses abutment
c2r_1.svt-hvt.n520p600  svt     hvt    0.52/0.60     13.1376   78.54  0.811    3.04    0.724     0.659     misses abutment
c2r_1.svt-hvt.n520p790  svt     hvt    0.52/0.79     13.1376   83.38  0.861    3.38    0.729     0.700     misses abutment
c2r_1.svt-svt.n420p420  svt     svt    0.42/0.42     14.2324   70.94  0.732    2.51    0.709     0.717     misses abutment
c2r_1.svt-svt.n420p600  svt     svt    0.42/0.60     14.2324   76.10  0.785    2.89    0.763     0.782     misses abutment
c2r_1.svt-svt.n520p600  svt     svt    0.52/0.60     14.2324   79.77  0.823    3.12    0.691     0.664     misses abutment
c2r_1.svt-svt.n520p790  svt     svt    0.52/0.79     14.2324   85.23  0.880    3.51    0.739     0.718     misses abutment
======================  ======  =====  ============  ========  =====  =======  ======  ========  ========  ===============

``c2r_2``: the kit construct takes 123.30 fJ with C_A 3.10 fF, and its delays are 319.9 / 473.2 ps (rise / fall) at tt and 542.3 / 756.5 ps at ss. The rows are delay_c2r_2 (at most 1.2) and area_c2r_2 (at most 18.768 um2).

======================  ======  =====  ============  ========  =====  =======  ======  ========  ========  ===============
candidate               output  inner  inner n/p um  area um2  E fJ   E ratio  C_A fF  delay tt  delay ss  result
======================  ======  =====  ============  ========  =====  =======  ======  ========  ========  ===============
c2r_2.hvt-hvt.n420p420  hvt     hvt    0.42/0.42     14.2324   80.66  0.654    2.47    1.048     1.114     **winner**
c2r_2.hvt-hvt.n420p600  hvt     hvt    0.42/0.60     14.2324   85.15  0.691    2.81    0.840     0.859     meets rows
c2r_2.hvt-hvt.n520p600  hvt     hvt    0.52/0.60     14.2324   88.80  0.720    3.04    0.839     0.817     meets rows
c2r_2.hvt-hvt.n520p790  hvt     hvt    0.52/0.79     14.2324   93.58  0.759    3.38    0.794     0.769     meets rows
c2r_2.hvt-svt.n420p420  hvt     svt    0.42/0.42     15.3272   81.24  0.659    2.51    0.825     0.816     misses abutment
c2r_2.hvt-svt.n420p600  hvt     svt    0.42/0.60     15.3272   86.35  0.700    2.89    0.848     0.875     misses abutment
c2r_2.hvt-svt.n520p600  hvt     svt    0.52/0.60     15.3272   89.99  0.730    3.12    0.760     0.737     misses abutment
c2r_2.hvt-svt.n520p790  hvt     svt    0.52/0.79     15.3272   95.44  0.774    3.51    0.803     0.785     misses abutment
c2r_2.svt-hvt.n420p420  svt     hvt    0.42/0.42     14.2324   82.05  0.665    2.47    1.057     1.129     misses abutment
c2r_2.svt-hvt.n420p600  svt     hvt    0.42/0.60     14.2324   85.95  0.697    2.81    0.795     0.773     misses abutment
c2r_2.svt-hvt.n520p600  svt     hvt    0.52/0.60     14.2324   89.53  0.726    3.04    0.845     0.827     misses abutment
c2r_2.svt-hvt.n520p790  svt     hvt    0.52/0.79     14.2324   94.04  0.763    3.38    0.704     0.665     misses abutment
c2r_2.svt-svt.n420p420  svt     svt    0.42/0.42     15.3272   82.13  0.666    2.51    0.832     0.772     misses abutment
c2r_2.svt-svt.n420p600  svt     svt    0.42/0.60     15.3272   86.87  0.705    2.89    0.755     0.763     misses abutment
c2r_2.svt-svt.n520p600  svt     svt    0.52/0.60     15.3272   90.43  0.733    3.12    0.672     0.635     misses abutment
c2r_2.svt-svt.n520p790  svt     svt    0.52/0.79     15.3272   95.71  0.776    3.51    0.712     0.679     misses abutment
======================  ======  =====  ============  ========  =====  =======  ======  ========  ========  ===============

``c2r_4``: the kit construct takes 194.82 fJ with C_A 4.19 fF, and its delays are 331.7 / 462.7 ps (rise / fall) at tt and 534.1 / 699.5 ps at ss. The rows are delay_c2r_4 (at most 1.2) and area_c2r_4 (at most 22.5216 um2).

======================  ======  =====  ============  ========  ======  =======  ======  ========  ========  ======================
candidate               output  inner  inner n/p um  area um2  E fJ    E ratio  C_A fF  delay tt  delay ss  result
======================  ======  =====  ============  ========  ======  =======  ======  ========  ========  ======================
c2r_4.hvt-hvt.n420p420  hvt     hvt    0.42/0.42     15.3272   102.12  0.524    2.47    1.425     1.613     misses delay
c2r_4.hvt-hvt.n420p600  hvt     hvt    0.42/0.60     15.3272   105.48  0.541    2.81    1.057     1.092     **winner**
c2r_4.hvt-hvt.n520p600  hvt     hvt    0.52/0.60     15.3272   109.08  0.560    3.04    1.108     1.144     meets rows
c2r_4.hvt-hvt.n520p790  hvt     hvt    0.52/0.79     15.3272   113.31  0.582    3.38    0.916     0.943     meets rows
c2r_4.hvt-svt.n420p420  hvt     svt    0.42/0.42     16.4220   101.74  0.522    2.51    1.115     1.093     misses abutment
c2r_4.hvt-svt.n420p600  hvt     svt    0.42/0.60     16.4220   106.12  0.545    2.89    1.007     1.108     misses abutment
c2r_4.hvt-svt.n520p600  hvt     svt    0.52/0.60     16.4220   109.69  0.563    3.12    0.884     0.912     misses abutment
c2r_4.hvt-svt.n520p790  hvt     svt    0.52/0.79     16.4220   114.79  0.589    3.51    0.924     0.959     misses abutment
c2r_4.svt-hvt.n420p420  svt     hvt    0.42/0.42     16.4220   110.76  0.569    2.47    1.443     1.646     misses abutment, delay
c2r_4.svt-hvt.n420p600  svt     hvt    0.42/0.60     16.4220   111.35  0.572    2.81    1.069     1.106     misses abutment
c2r_4.svt-hvt.n520p600  svt     hvt    0.52/0.60     16.4220   114.66  0.589    3.04    1.120     1.164     misses abutment
c2r_4.svt-hvt.n520p790  svt     hvt    0.52/0.79     16.4220   117.39  0.603    3.38    0.895     0.907     misses abutment
c2r_4.svt-svt.n420p420  svt     svt    0.42/0.42     17.5168   108.05  0.555    2.51    1.128     1.113     misses abutment
c2r_4.svt-svt.n420p600  svt     svt    0.42/0.60     17.5168   110.47  0.567    2.89    0.911     0.979     misses abutment
c2r_4.svt-svt.n520p600  svt     svt    0.52/0.60     17.5168   113.70  0.584    3.12    0.879     0.845     misses abutment
c2r_4.svt-svt.n520p790  svt     svt    0.52/0.79     17.5168   117.80  0.605    3.51    0.834     0.842     misses abutment
======================  ======  =====  ============  ========  ======  =======  ======  ========  ========  ======================

4.4 Circuit study of ``sync2``
------------------------------

``python -m dimple_sync size sync2`` chooses the circuit of the synchroniser
(section 3.8) from a fixed list of 22 candidates. Each is written as a SPICE
netlist by dimple_sync/sync2.py, drawn by the clocked recipe, extracted by
``signoff extract`` in a folder of its own and measured on that netlist, with
no wiring allowance. Its width in sites is counted from the recipe's packing
before it is drawn, and a candidate that the recipe or the drawer cannot draw
is listed with the drawer's reason. The benches are those of signoff's run:
the metastability bench (the tau of every latch, T_w, t_cq and t_su of a
rising and a falling D, and MTBF with both, at tt and ss), the clocked energy deck at tt (5 ns cycles into 5 fF, with D
toggling and held) and the reset deck at tt and ss. The runs go side by side
on the cores, one ngspice thread each. The filters are an MTBF of at least
1e9 years at tt and ss, the largest tau of the four latches at most that of
two ``dfrtp_1`` at tt and ss, a supply current with RESET_B at 0 of at most
twice the largest with RESET_B at 1, and 50 sites. The winner has the least
energy with D toggling. If no candidate passes every filter, the winner is
the least-energy candidate that misses the area row alone. If none does
either, the study names no winner and writes no schematic.

The candidates cover the latch style of the first stage (the clocked-inverter
latch and a jamb latch), its widths (nfet 0.42 and 0.52 um, pfet_01v8 0.42
and 0.46 um), two fingers of every loop device, three forward fingers, a
second stage in ``pfet_01v8_hvt``, the clock buffer in both flavours with one
and two fingers, and a reset device for each latch in place of the NAND. A
jamb latch holds x and xb with two plain inverters and is written through a
clocked NMOS pair on each side, and its first stage takes rst and the
reset-gated data pair from three gates of its own. Every candidate has the
nand-reset second stage at 0.42 um and the ``pfet_01v8_hvt`` x1 inverter and
output stage.

The table below was written by that command on 1344229 with six jobs, in 34
minutes beside a run of ``make check``. Fingers are given as feedback /
forward / clock buffer, T_w and t_cq at ss are given for a rising and a
falling D, and the reset ratio is the largest supply current at ss with
RESET_B at 0 over that with RESET_B at 1.

=======  ============  ====  ====  =====  ======  =========  ===========  =============  =============  =============  ==========  ==========  =====  =========  =======  ==============  =====  ======================================
style    first n/p um  loop  late  clock  reset   fingers    m1/s1 tt ps  m1/s1 ss ps    MTBF tt years  MTBF ss years  T_w ss ps   t_cq ss ps  E fJ   E held fJ  E ratio  reset ratio ss  sites  result
=======  ============  ====  ====  =====  ======  =========  ===========  =============  =============  =============  ==========  ==========  =====  =========  =======  ==============  =====  ======================================
clocked  0.42 / 0.42   svt   svt   hvt    nand    1 / 1 / 1  57.7 / 58.0  118.9 / 119.6  1.11e+20       1.41e+02       2.4 / 430   793 / 490   177.6  89.6       0.926    0.56            50     misses MTBF
clocked  0.52 / 0.42   svt   svt   hvt    nand    1 / 1 / 1  57.5 / 56.6  108.5 / 107.4  3.07e+20       3.76e+03       1.9 / 500   777 / 490   182.3  91.4       0.951    0.56            51     misses MTBF, area
clocked  0.52 / 0.46   svt   svt   hvt    nand    1 / 1 / 1  -            -              -              -              -           -           -      -          -        -               -      misses drawing
clocked  0.42 / 0.42   svt   svt   hvt    nand    2 / 2 / 1  47.5 / 47.5  97.2 / 97.6    3.28e+20       1.57e+02       1.9 / 1423  977 / 663   216.1  108.6      1.127    0.64            61     misses MTBF, area
clocked  0.52 / 0.42   svt   svt   hvt    nand    2 / 2 / 1  47.7 / 47.2  89.5 / 88.9    5.20e+20       1.84e+03       1.5 / 1634  954 / 672   223.2  110.9      1.164    0.64            62     misses MTBF, area
clocked  0.52 / 0.42   svt   svt   hvt    nand    2 / 3 / 1  -            87.9 / 87.4    -              1.13e+02       1.5 / 2187  979 / 729   234.5  112.7      1.223    0.76            64     misses MTBF, area, measure, tau
clocked  0.52 / 0.42   svt   svt   hvt    nand    2 / 3 / 2  46.6 / 46.1  87.9 / 87.4    4.90e+26       8.93e+05       3.2 / 358   643 / 644   246.5  125.0      1.285    0.76            65     misses MTBF, area
clocked  0.52 / 0.42   svt   svt   svt    nand    2 / 3 / 1  -            87.9 / 87.4    -              8.58e+03       1.7 / 1237  868 / 681   234.2  112.5      1.221    0.80            64     misses MTBF, area, measure, tau
clocked  0.52 / 0.42   svt   svt   svt    nand    2 / 3 / 2  46.6 / 46.1  87.9 / 87.4    7.20e+26       1.27e+06       4.1 / 269   582 / 617   246.0  124.7      1.283    0.83            65     misses MTBF, area
clocked  0.52 / 0.42   svt   hvt   svt    nand    2 / 3 / 2  46.6 / 46.2  87.9 / 87.0    7.37e+26       1.46e+06       4.1 / 266   581 / 617   245.2  124.5      1.279    0.89            65     misses MTBF, area
clocked  0.52 / 0.42   svt   svt   hvt    device  2 / 3 / 1  -            -              -              -              -           -           -      -          -        -               -      misses drawing
jamb     0.42 / 0.42   svt   svt   hvt    nand    1 / 1 / 1  56.2 / 48.0  120.4 / 99.5   4.83e+23       8.86e+01       7.7 / 7.3   987 / 770   225.7  78.3       1.177    0.62            56     misses MTBF, area
jamb     0.52 / 0.42   svt   svt   hvt    nand    1 / 1 / 1  58.1 / 47.8  112.1 / 92.2   4.79e+23       1.59e+04       7.8 / 6.2   857 / 657   226.0  80.1       1.178    0.62            56     misses MTBF, area
jamb     0.52 / 0.46   svt   svt   hvt    nand    1 / 1 / 1  -            -              -              -              -           -           -      -          -        -               -      misses drawing
jamb     0.42 / 0.42   svt   svt   hvt    nand    2 / 2 / 1  -            -              -              -              -           -           304.7  502.8      1.589    0.69            62     misses MTBF, area, measure, tau
jamb     0.52 / 0.42   svt   svt   hvt    nand    2 / 2 / 1  40.8 / 37.8  -              1.56e+26       -              -           -           469.5  79.6       2.448    -               62     misses MTBF, area, measure, reset, tau
jamb     0.52 / 0.42   svt   svt   hvt    nand    1 / 1 / 2  58.1 / 47.8  112.2 / 92.2   3.15e+23       1.10e+04       50 / 39     628 / 430   233.3  93.2       1.216    0.62            58     misses MTBF, area
jamb     0.52 / 0.42   svt   svt   svt    nand    1 / 1 / 1  57.1 / 47.8  112.2 / 92.2   7.92e+23       1.47e+04       14 / 11     776 / 578   226.4  79.9       1.181    0.69            56     misses MTBF, area
jamb     0.52 / 0.42   svt   svt   svt    nand    1 / 1 / 2  58.1 / 47.8  112.2 / 92.2   2.73e+23       9.29e+03       69 / 55     583 / 385   233.1  93.0       1.216    0.73            58     misses MTBF, area
jamb     0.52 / 0.42   svt   hvt   svt    nand    1 / 1 / 2  58.1 / 47.8  112.2 / 91.5   2.78e+23       1.08e+04       69 / 54     581 / 384   232.4  92.9       1.212    0.78            58     misses MTBF, area
jamb     0.52 / 0.42   svt   svt   hvt    device  1 / 1 / 1  -            -              -              -              -           -           -      -          -        -               -      misses drawing
jamb     0.52 / 0.42   hvt   hvt   hvt    nand    2 / 2 / 1  60.5 / 56.2  180.7 / 159.5  1.21e+17       1.83e-05       17 / 15     1221 / 801  316.3  79.4       1.649    0.96            62     misses MTBF, area
=======  ============  ====  ====  =====  ======  =========  ===========  =============  =============  =============  ==========  ==========  =====  =========  =======  ==============  =====  ======================================

Candidates that were not drawn, with the drawer's reason:

- clocked-nand-loopsvt-edgehvt-n520p460: sky130_ds_sc_7t__sync2_1: post m1g reaches within a poly space of the rail
- clocked-device-loopsvt-edgehvt-n520p420-f2-fw3: sky130_ds_sc_7t__sync2_1: recipe device MPM1IR is not in the netlist
- jamb-nand-loopsvt-edgehvt-n520p460: sky130_ds_sc_7t__sync2_1: post M1B reaches within a poly space of the rail
- jamb-device-loopsvt-edgehvt-n520p420: sky130_ds_sc_7t__sync2_1: recipe device MPM2BR is not in the netlist

Candidates with a figure missing, with the bench's reason:

- clocked-nand-loopsvt-edgehvt-n520p420-f2-fw3: tt: boundary: the delays place the boundary 1.74e-13 s from the near point, outside the final bracket of 9.16e-14 s
- clocked-nand-loopsvt-edgehvt-n520p420-f2-fw3-clocksvt: tt: boundary: the delays place the boundary 1.39e-13 s from the near point, outside the final bracket of 9.16e-14 s
- jamb-nand-loopsvt-edgehvt-n420p420-f2: tt: sync2_1: D rise 1 ns before CLK was not captured; ss: sync2_1: D rise 1 ns before CLK was not captured
- jamb-nand-loopsvt-edgehvt-n520p420-f2: ss: sync2_1: D rise 1 ns before CLK was not captured; reset_tt: clocked reset bench: stored0_d0_clk0: q1 is at 0.818093 V, not 0, drawing 3.27465e-05 A; reset_ss: clocked reset bench: stored0_d0_clk0: q1 is at 0.769144 V, not 0, drawing 8.41566e-05 A

With both D edges counted, no candidate meets ``mtbf_sync2_1`` at ss, so the
study names no winner. The cell of this release keeps the circuit that the
study chose in its run on 7d81e66, when the bench timed a rising D alone. It
doubles the first stage's feedback NANDs and triples its forward inverters
at 0.52 / 0.42 um, buffers CLK with two fingers of ``pfet_01v8``, and keeps
the second stage at 0.42 um in ``pfet_01v8_hvt``. Its 1.46e6 years at ss are
the most of the list, at 65 sites against the row's 50, and
``mtbf_sync2_1`` and ``area_sync2_1`` stay in signoff/pending. It takes
245.2 fJ a cycle with D toggling, 1.279 of two ``dfrtp_1``, past the energy
row of 1.25, which the study does not filter, and ``energy_sync2_1`` stays
in signoff/pending too. Its second stage in ``pfet_01v8_hvt`` resolves in
258 ps at ss, 0.961 of the slower ``dfrtp_1`` latch.

Each loop finger added to the first stage shortens tau at ss (119 ps with
one finger, 97 ps with two at 0.42 um, 89 ps at 0.52 um, 88 ps with a third
forward finger), but it also loads the clock, which lengthens t_cq of a
rising D to 954 to 979 ps. The two-finger clock buffer brings it back to
581 to 643 ps, and the ``pfet_01v8`` buffer with 0.52 um NMOS is the faster
one. The window of a falling D follows the clock buffer too. It is 1.2 to
2.2 ns in the fingered first stages with one buffer finger, 358 ps with two
fingers of ``pfet_01v8_hvt`` and 266 to 269 ps with two of ``pfet_01v8``,
against 1.5 to 4.1 ps for a rising D in every clocked candidate (section 3.9
gives the cause).

The jamb latches resolve their slave faster (92 ps at ss) but not their
master (112 ps), because each storage node reaches the next latch's write
gate across a whole latch of met1 (2.0 to 2.7 fF a node, against 1.3 to 1.4
fF in the clocked latch). With two loop fingers, the write pair no longer
overcomes the loop at ss (D 1 ns before CLK is not captured), and the reset
device no longer clears ``q1`` (0.77 to 0.82 V in reset). A jamb loop in
``pfet_01v8_hvt`` writes, but resolves in 181 ps. The jamb windows are
nearly even (6.2 to 69 ps for either edge at ss), because each side is
written by one clocked NMOS pair on one phase, but no jamb candidate reaches
2e4 years at ss. Loop PMOS wider than 0.42
um cannot be drawn under the reset rail in either style, and a reset device
per latch has no recipe.

4.5 Metastability
-----------------

The metastability bench (characterisation, section 10) runs in ``signoff
run`` at tt and ss on the extracted ``sync2_1`` (section 3.9) and on two
extracted ``sky130_fd_sc_hd__dfrtp_1`` in series, the construct that the
``sync2`` rows compare with. The construct's figures are listed below, from
``signoff sim signoff/library.toml metastability`` on 5abb063, and the run
on 9073c45 gave the same figures. The bench finds the master pair
``a_543_47`` / ``a_761_289`` and the slave pair ``a_1108_47`` /
``a_1283_21`` from the circuit.

On its extracted netlist the flop is slower to resolve than the kit's SPICE
netlist suggests (about 45 ps at tt by the offset method, architecture,
section 8.2), because extraction adds the junction and wiring capacitance
that the kit's netlist lacks. The slave of ``dfrtp_1`` is its slower latch,
and with ``pfet_01v8_hvt`` in both loops the construct reaches about an hour
of MTBF at ss, far from the 1e9 years that ``sync2`` must meet.

The offset method was run once on the same extracted netlist outside CI
(``python -m dimple_sync offset``). The master's runs are from 7588c49. The
slave's runs, from f38573d, hold CLK high only for the first stage's nominal
delay t_cq (321.7 ps at tt, 551.0 ps at ss), so that normal data just reaches
Q1 and a master near its boundary has not resolved when CLK falls.

==============  ===========  ===========  ==========
Latch, corner   Bench        Offset       Difference
==============  ===========  ===========  ==========
master, tt      79.24 ps     76.45 ps     -3.5 %
master, ss      189.57 ps    179.89 ps    -5.1 %
slave, tt       87.93 ps     61.47 ps     -30.1 %
slave, ss       268.30 ps    163.33 ps    -39.1 %
==============  ===========  ===========  ==========

The master's slope holds within 1 % over the three decades and agrees with
the bench. The slave's does not, and its slope changes along the decades.
The waveforms of a trial near the boundary show that when CLK falls, the
slave's storage node is still far from its balance point (1.07 to 1.30 V
against 0.79 V in ``dfrtp_1`` at tt), while the master, open again, is driven
by D as the slave's input closes. The delay then follows that race as well
as the slave's own growth, so the short-pulse run reads low. The bench's kick
measures each latch alone at its balance point and is not subject to it.

tests/test_offset_method.py runs the same pair on the extracted netlist of
``sync2_1`` at tt in CI, the two bisections and the bench's kick in three
processes side by side, so the second simulation sees the drawn cell's
wiring. Extraction keeps the labelled ``q1`` that both methods time. In a
run of the test on 1344229, with the cell and the bench of this release, the
first master's slope was 44.60 ps against the bench's 46.56 ps (-4.2 %),
within the test's 30 %. The first slave's was 24.47 ps against 46.16 ps
(-47.0 %), and the slave comparison is a listed miss of the test again. On the one-finger cell of
the previous release it had read 22.5 % low. The waveforms of this cell's
slave trials were not examined. The short pulse mixes the master's
resolution into the slave's (paragraph above), and the slave's tau rests on
the bench's kick.

The run time of CI with ``sync2`` was measured with a clean clone and an
empty HOME, ``bash .ci/run`` under ``taskset -c 0,1``: 1817 s on b3e2a55 and
2385 s on 927513f, against 841 s on 3cf7c33 before ``sync2``, 2530 s on
9073c45, the first run with the figures of the drawn ``sync2`` in signoff's
energy, metastability and reset benches, 3066 s on 6afd887 with the
``sync2`` of this release, whose extracted netlists are larger, and 2749 s on
6466ab5, whose metastability bench times both D edges and whose tests hold
``sync2_1`` at ss against its MTBF row. The stages are listed below in
seconds. The machine's speed varied between the first two runs, which ran
the same work, and between the last two, whose characterisation ran the same
jobs in 1251 s and 1016 s. At the speed of the run on 6afd887 the run on
6466ab5 would take about 3400 s.

=================================================  =======  =======  =======  =======  =======
Stage                                              b3e2a55  927513f  9073c45  6afd887  6466ab5
=================================================  =======  =======  =======  =======  =======
install                                            25       22       21       15       18
views                                              23       25       32       32       18
extraction                                         29       28       30       25       23
characterisation (the block beside it)             882      1046     983      1251     1016
block                                              182      205      199      220      185
tests                                              408      538      561      659      830
``signoff run``                                    449      724      902      1082     843
total                                              1817     2385     2530     3066     2749
=================================================  =======  =======  =======  =======  =======

In the runs on 6afd887 and 6466ab5 the checks of ``signoff run`` took the
times below, side by side on the two cores, with those of the run on
9073c45. The spec check holds the benches, of which the metastability bench
(``sync2_1`` and the pair of ``dfrtp_1``, one process each) is the longest.

==========================  =======  =======  =======
Check                       9073c45  6afd887  6466ab5
==========================  =======  =======  =======
arcs                        615      778      603
logic                       497      631      493
spec                        471      609      476
faults                      284      302      237
abutment                    205      72       78
routed                      41       77       105
drc                         48       34       102
lvs, pex                    28       27       22
original, lef               23       22       18
liberty, rebuilt, lock      4        5        4
==========================  =======  =======  =======

The block runs beside the first jobs, which are the constraint jobs at tt,
so those read high. The jobs of ``sync2`` in the runs on b3e2a55 and
927513f, with the one-finger cell, are listed below in seconds, each one
ngspice process.

=================================  =============  =============
Job                                tt             ss
=================================  =============  =============
``sync2_1`` setup                  142 / 144      66 / 92
``sync2_1`` hold                   126 / 137      66 / 105
``sync2_1`` recovery               41 / 24        18 / 28
``sync2_1`` removal                26 / 30        15 / 19
``sync2_1`` pulse widths           44 / 68        42 / 63
``sync2_1`` arcs                   124 / 129      99 / 124
``sync2_2`` arcs                   124 / 133      92 / 115
``sync2_4`` arcs                   122 / 134      104 / 125
=================================  =============  =============

The fifteen cells without a clock took 438 s and 538 s of jobs at both
corners together, and ``sync2`` 1251 s and 1470 s. Projected from these
jobs, the cells of release 2 (``sync3`` with three stages at about 1.3 times
the arc time of ``sync2``, ``mhdfrtp`` with one at about 0.8, each with
constraint jobs like those of ``sync2``) and release 3 (``c3``, ``c4``,
``or2`` and ``drlatch``, estimated from ``c2`` and ``c2r``) bring the
characterisation of the whole library to 4,700 to 5,600 CPU-s at tt and ss,
39 to 47 minutes on two cores, against 25 minutes in the architecture's
budget (section 11). With the ff corner the jobs grow to 6,500 to 7,800
CPU-s, 55 to 65 minutes, and CI to well over 60. The characteriser must
therefore become faster before the cells of release 2 are added, and the ff
corner stays in signoff/pending.

5. Planned cells
================

The parts of later issues carry the rules below, which come from the reviews
of the architecture and from the sizing study. Each rule stands in
signoff/pending until its part is built.

===========================  ================================================================
Part                         Rule
===========================  ================================================================
``mhdfrtp``                  The last stage drives the output stage through an x1 inverter in
                             every drive, so the loop nodes of x1, x2 and x4 carry the same
                             devices.
A ``pfet_01v8`` loop         Its fingers end at least 0.56 um below VPWR, so that the HVTP
                             opening closes inside the cell (section 4.2).
===========================  ================================================================

6. Routed block
===============

The block ``bridge`` (block/bridge.v) shows the library in a routed design.
Three request channels are joined by a tree of ``c2`` cells into a
three-stage Muller pipeline of ``c2r`` cells with ``inv`` on the
acknowledges. The pipeline output is forked through ``buf`` cells to two
sinks, whose acknowledges are joined by a ``c2``. A ``c2r`` with one input
tied high records the first token, and two ties drive a constant revision
code. Every drive of every row cell is used at least once.

The clocked side runs on ``clk`` at 200 MHz. The pipeline's last request
enters the clock domain through ``sync2_1``. ``sync2_2`` takes that
synchronised request as a clocked input, so its two flops act as a delay,
and its output is the clocked acknowledge. A ``c2`` joins it with the
acknowledges of the two sinks, and that join re-enters the clock domain
through ``sync2_4``, which drives the output ``taken``.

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
Constraints                    block/bridge.sdc: 3.0 ns from every input, and from ``u_ack_clk/CLK``, to every output; ``clk`` at 5.0 ns; false paths into D of the two synchronisers
Clock tree                     ``buf_1``, ``buf_2`` and ``buf_4`` (CTS_BUF_LIST)
Timing repair after CTS        skipped (SKIP_CTS_REPAIR_TIMING = 1)
Seed                           OR_SEED = 42
=============================  ==================================================

dont_touch keeps the flow from removing, resizing or adding buffers, but
OpenROAD's ``global_connect`` also skips the supply pins of such instances.
block/dont_touch.tcl therefore joins the supplies before it marks the
instances. Clock tree synthesis must reach the CLK pins of the
synchronisers, so block/pre_cts.tcl releases those three instances from
dont_touch, and block/post_cts.tcl joins the tree's supplies and keeps every
instance again. ``make block`` refuses a netlist that names a cell missing
from the library before the flow starts, and it compares the count of each
cell in the routed database with the netlist afterwards. A cell beyond the
netlist is admitted only under the tree's instance names (``clkbuf_``,
``delaybuf_``, ``clkload``) and only as a library ``buf``. signoff's routed
check then judges the block in DRC and LVS.

The figures of the block (areas, cell counts, the clock's skew and slacks,
wire length and the worst handshake path at tt and ss) are in doc/block.rst,
which ``make block-report`` writes. In the run named there, clock tree
synthesis added three ``buf_4`` and one ``buf_1`` as a dummy load, the skew
is 4.5 ps at tt and 6.5 ps at ss, the worst setup slack 3.145 ns (tt) and
2.625 ns (ss) and the worst hold slack 0.393 ns (tt) and 0.635 ns (ss). The
worst handshake path at ss (from ``req_b`` through five C-elements and
``buf_4``) takes 3.716 ns and misses the 3.0 ns of block/bridge.sdc by
0.716 ns, where the full-height cells took 2.693 ns. The narrower inner
stages of the sizing study slow the fall of Q, and each cell stays within its
own delay row. signoff does not judge the block's timing, and the budget is
left as it is.
