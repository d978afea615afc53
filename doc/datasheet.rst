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

This release contains the inverter, the majority-form C-element, the tap and
the fill cells. The full names follow the kit (``sky130_ds_sc_7t__c2_1``).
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
``c2_1``                   C-element                             9      9.8532     10.0096    maj3_1 with X fed back to C
``c2_2``                   C-element                             10     10.9480    11.2608    maj3_2 with X fed back to C
``c2_4``                   C-element                             11     12.0428    13.7632    maj3_4 with X fed back to C
``tap_1``                  well ties                             1      1.0948     1.2512     tapvpwrvgnd_1
``fill_1``                 none                                  1      1.0948     1.2512     fill_1
``fill_2``                 none                                  2      2.1896     2.5024     fill_2
``fill_4``                 none                                  4      4.3792     5.0048     fill_4
``fill_8``                 none                                  8      8.7584     10.0096    fill_8
=========================  ====================================  =====  =========  =========  ================================

The stretch row of ``c2_1`` (8.5082 um2, 7 sites) is missed by two sites. The
feedback device, the two-input stacks and the output stage need the channel
for four poly contacts and two output straps, so B and the inner nodes use
met1 and the output stage sits in a diffusion island of its own.

Delay and energy are given in section 3.3. Timing, power and leakage tables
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
c2        A, B       input      C-element inputs
c2        Q          output     rises when A and B are 1, falls when both are 0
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
3.3): ``c2_2`` and ``c2_4`` use less energy than the construct and ``c2_1``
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

3.3 Delay and energy
--------------------

The figures below come from the energy bench (benches/energy.sp) in the run of
``signoff run signoff/library.toml`` made by ``make check`` on 2026-12-19 on
the views of this release, whose logs are build/signoff/library/spec/energy/CORNER/run.log.
Each cell is simulated in the same transient as its nearest sky130_fd_sc_hd
construct, both extracted by ``signoff extract``. Delays are at 50 % with a
50 ps input ramp and a load of 5 fF per unit of drive, from A for the
inverter and from B, the last input, for the C-element. Energy is one
operation with a 5 fF load and the inputs counted (characterisation, section 8).
The bounds are a delay ratio of 1.2 and an energy ratio of 1.0.

=========  ======  ==============  ==============  ===========  =========  ===========  ============
Cell       Corner  Rise ps         Fall ps         Delay ratio  Energy fJ  Kit fJ       Energy ratio
=========  ======  ==============  ==============  ===========  =========  ===========  ============
inv_1      tt      77.5 (67.9)     40.9 (36.0)     1.141        27.75      30.43        0.912
inv_2      tt      74.2 (64.7)     39.4 (34.6)     1.148        36.03      40.73        0.885
inv_4      tt      74.4 (65.3)     39.5 (34.9)     1.139        54.61      65.37        0.835
c2_1       tt      174.1 (191.2)   228.0 (372.8)   0.911        76.81      74.05        1.037
c2_2       tt      184.7 (216.8)   269.7 (331.7)   0.852        87.06      90.44        0.963
c2_4       tt      219.5 (216.3)   357.8 (350.0)   1.022        106.09     133.40       0.795
inv_1      ss      106.1 (91.4)    59.3 (50.7)     1.171        22.12      24.31        0.910
inv_2      ss      101.1 (86.6)    56.8 (48.3)     1.176        28.75      32.58        0.882
inv_4      ss      101.3 (87.5)    56.9 (48.9)     1.165        43.78      52.48        0.834
c2_1       ss      269.1 (309.0)   349.0 (638.9)   0.871        60.62      58.16        1.042
c2_2       ss      289.6 (362.3)   411.9 (516.2)   0.799        68.85      71.07        0.969
c2_4       ss      349.4 (344.4)   545.5 (533.3)   1.023        83.62      105.17       0.795
=========  ======  ==============  ==============  ===========  =========  ===========  ============

The construct's delay is given in parentheses. ``c2_1`` misses its energy row.
Its supply energy is lower than the construct's, but its inputs, with every
finger at full height, draw more charge, and the row stands in signoff/pending
until the sizing study. The inverters meet the delay bound with the least
margin, at ss.

The input capacitance of each cell is listed below, from the Liberty files of
this release (charge over swing on the extracted netlist) beside the kit's own
Liberty files, in parentheses. For the construct, the figures are those of
pins A and B of maj3_N.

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
=========  ===========  ===========  ===============================

4. Devices
==========

NMOS devices are ``sky130_fd_pr__nfet_01v8`` and PMOS devices are
``sky130_fd_pr__pfet_01v8_hvt``. Every length is 0.15 um. Every finger is drawn
at the full height of its row in this release (NMOS 0.52 um, PMOS 0.79 um).
Drives x2 and x4 repeat the output stage as 2 and 4 fingers and keep the inner
devices at x1 size.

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
