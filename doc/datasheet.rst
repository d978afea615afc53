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

Delay, energy and leakage figures are not measured yet. They come with the
characteriser and the energy bench, and their rows stand in signoff/pending.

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
energy bench of release 1 will measure the form against the kit's maj3
construct. The symmetric form is to be drawn if the majority form misses its
energy row.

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
