=====================================
sky130_ds_sc_7t characterisation
=====================================

1. Method
=========

The Liberty files of sky130_ds_sc_7t are written by the characteriser of the
generator, ``python -m dimple_sync characterise``, from ngspice runs on the
netlists that ``signoff extract`` writes (build/extracted/CELL.spice). signoff
simulates the same netlists with the same models, so the tables and signoff's
own runs differ only by the simulator settings. The models are the kit's
``libs.tech/combined`` models, included as the section of the corner in
``sky130.lib.spice`` lists them.

The characteriser runs one job per cell and corner, and for a clocked cell
five more per corner for its constraints and pulse widths (section 6.1). A
job drives a single
ngspice process in pipe mode from its own folder under build/characterise,
with one thread (``num_threads=1`` in the folder's .spiceinit). Every sweep of
the job runs in that process, so the models are read once for the sweeps. The
leakage states form a second circuit, which is read into the same process at
the end of the job. Jobs run on as many workers as the process may use cores
(``-j`` sets fewer). The ss jobs run first, because every corner takes its
largest loads from ss.

Each job writes result.json in its folder. The Liberty writer then collects
the results of one corner into lib/sky130_ds_sc_7t__CORNER.lib, and
``python -m dimple_sync verilog`` writes the Verilog models from the tt
Liberty. ``make models`` runs both into build/lib and build/verilog, and
``make lib`` copies them to the committed lib/ and verilog/, which signoff
compares with a fresh build.

2. Corners
==========

The corners below are characterised. The Liberty files carry the kit's corner
names.

======  =======  ======  ===========  ==================================
Corner  Process  Supply  Temperature  Liberty file
======  =======  ======  ===========  ==================================
tt      tt       1.80 V  25 C         sky130_ds_sc_7t__tt_025C_1v80.lib
ss      ss       1.60 V  100 C        sky130_ds_sc_7t__ss_100C_1v60.lib
======  =======  ======  ===========  ==================================

No range between the corners is characterised.

3. Stimulus and thresholds
==========================

Delays are taken at 50 % of the supply on input and output. Slews are the
time from 20 % to 80 % of the supply. An input edge is a straight ramp from
rail to rail whose 20 % to 80 % time is the table's slew, so the ramp lasts
the slew divided by 0.6. The Liberty header states these thresholds and no
driver waveform, which is also signoff's default.

The inputs of the cell under test are driven by PWL sources, and its output
carries one capacitor. Every transient walks a tour of the cell's states by
single-input toggles. The tour reaches the start state of every arc by the
shortest path from where it stands, so a C-element enters its held states as
it does in use. The tour of ``c2`` holds eight toggles, of which four switch
Q. Each toggle opens a window of its own, which is given in the table below.

=======================  ==================================================
Part of a window         Length
=======================  ==================================================
quiet start              0.3 ns
input ramp               slew / 0.6
settling                 5 times (0.15 ns + 1.5 ns x load / largest load)
=======================  ==================================================

A job stops with an error that names the cell, corner, edge, state, slew and
load if an output does not cross its threshold in its window, if the output
has not settled to within 2 % of its rail at the end of the window, if a
transient ends before its stop time, or if ngspice prints an error. No table
entry is ever filled in by a default.

The transients use ``method=gear``, ``reltol=1e-4`` and ``chgtol=1e-16``. The
largest time step is a tenth of the shorter of the input ramp and the settling
estimate, and never below 0.5 ps. Crossings are interpolated linearly between
time points.

4. Tables
=========

Delay, transition and internal energy tables are 5 by 5. Input slews are
0.01, 0.035, 0.1225, 0.4287 and 1.5 ns. Loads run from 0.5 fF to the drive's
largest load in five steps evenly spaced on a log scale, rounded to 0.01 fF.

The largest load is the load at which the slower output edge has a 1.5 ns
transition at ss with a 1.5 ns input slew. The ss job finds it by a secant
search of four transients (20 fF and 60 fF per unit of drive, then two secant
steps), takes a last secant step and rounds down to 0.1 fF. Every corner uses
that load as its last index and writes it as ``max_capacitance``. Inputs and
outputs carry ``max_transition`` of 1.5 ns.

5. Measurements
===============

The figures of each table and pin are measured as listed below.

=======================  ==================================================================
Figure                   Measurement
=======================  ==================================================================
Delay                    output at 50 % less input at 50 %, over the event's window; under a
                         slow ramp the output can cross first, so a delay can be negative
Transition               output from 20 % to 80 % of the supply
Internal energy          energy from VPWR and VPB over the window, less the leakage power of
                         the state reached times the window, less the load's C V^2 on a
                         rising output
Input (hidden) energy    the same for toggles that leave the output unchanged, as
                         ``rise_power`` and ``fall_power`` of the input pin against its slew,
                         the mean over loads and states
Pin capacitance          charge drawn from the input's source over the window, divided by
                         the supply; ``rise_capacitance`` and ``fall_capacitance`` are the
                         means over every toggle of the pin, ``capacitance`` their mean
Leakage                  power of all sources, supplies and inputs, at an operating point of
                         each state with ``gmin`` of 1e-15 S; held outputs are set by
                         ``.nodeset``; ``cell_leakage_power`` is the mean over the states
=======================  ==================================================================

The leakage of a held C-element state is taken from an operating point, not
from the end of a transient. The nodes between series devices settle through
leakage alone, so a transient that stops nanoseconds after the last edge still
shows a charging current far above the leakage.

6. Functions and arcs
=====================

The inverter is written with ``function : "(!A)"`` and one timing arc from A
with both edges, and the buffer likewise with ``function : "(A)"``.

The tie has no input and no arc. Its job is one operating point of the cell
with ``.nodeset`` on HI at the supply and LO at 0, which checks that each
output settles within 2 % of its rail and gives the cell's leakage. Its pins
are written with ``function : "1"`` and ``function : "0"``.

The C-element is written as a ``statetable`` on inputs A and B with the
internal node IQ, which Q follows through ``internal_node`` and
``state_function``. signoff's liberty check reads it in OpenSTA and Yosys
without a warning. Each arc runs from one input to
Q under a ``when`` on the other input, and carries one edge: from A with B at
1 Q rises, from A with B at 0 Q falls, and B likewise. The energy of each arc
is an ``internal_power`` group of Q with the same ``related_pin`` and
``when``.

Where a ``when`` admits more than one side state, the delay table is the
slowest state's at every grid point, and the transition at that point is the
same state's. The energy table takes the largest value over the states. With
the conditions above, each arc of ``inv``, ``buf``, ``c2`` and ``c2r`` has
exactly one side state.

The C-element with reset is a ``statetable`` on A, B and RESET_B, in which
RESET_B at L sets IQ to L whatever A and B are, and the C-element rows apply
while RESET_B is H. Its arcs from A and B carry RESET_B in their ``when``
(``B&RESET_B`` and so on). The arcs from RESET_B are one fall of Q under each
of ``A&B``, ``!A&B`` and ``A&!B`` (the states where Q is 1) and one rise under
``A&B``, where releasing the reset lets the C-element set Q. They are written
as combinational arcs under ``when``, as for ``c2``, because the cell has no
clock to time a recovery or removal against. signoff notes the energy of
RESET_B as not simulated, because no sequence toggles RESET_B without a
change of Q in the states it allows.

A tour to an arc's start state may itself switch Q. In ``c2r`` some arcs are
therefore met more than once in a transient, and each meeting writes the same
table entry.

6.1 Clocked cells
-----------------

The synchroniser ``sync2`` is written with two ``ff`` groups, ``IQ1`` with
``next_state : "D"`` and ``IQ2`` with ``next_state : "IQ1"``, both
``clocked_on : "CLK"`` and ``clear : "!RESET_B"``, and Q has
``function : "IQ2"``. Its groups follow the kit's ``sky130_fd_sc_hd__dfrtp_1``.
CLK carries ``clock : "true"``, a ``rising_edge`` arc (``non_unate``) runs from
CLK to Q, and a ``clear`` arc (``positive_unate``, fall tables only) from
RESET_B to Q. D has ``setup_rising`` and ``hold_rising`` groups, RESET_B has
``recovery_rising`` and ``removal_rising``, and ``min_pulse_width`` groups
bound CLK high, CLK low and RESET_B low.

The arc job of each drive runs one transient for each point of the 5 by 5
grid over a fixed tour of 26 toggles. A first clock cycle with D low moves no
latch. The data sequence 1 0 1 1 then raises Q with the first stage switching,
lowers it likewise and raises it with the first stage holding. D then falls
and rises while CLK is high, so that its charge and energy are means over both
clock levels. The clear comes with CLK high, where the second stage is cleared through its master, so Q
falls over 50 % later than with CLK low. The sequence 1 0 0 then lowers Q with
the first stage holding, and RESET_B falls once more with Q already low. The
delay of each arc is that of the slower side state at every grid point. The
energy of an arc of Q is that of the side state in which the first stage
holds, and the energy of CLK is that of its toggles that move no latch. The
first stage's own switching, on the CLK edge after D changes, is therefore
left out of the Liberty, since most clock edges of a synchroniser move no
data.

The settling term of a window (section 3) is 0.3 ns for a toggle that leaves
Q unchanged, and 0.45 ns plus 1.5 ns times the load over the largest load for
one that switches Q. The first stage's output ``q1`` must also lie within 2 %
of its rail at the end of each window. The largest time step is
20 ps, or a 25th of the settling time where that is longer.

The leakage states are every level of the inputs with every stored value they
allow, 20 in all, since with RESET_B low both stages hold 0. Both nodes of
each latch are set by ``.nodeset`` from their levels in an operating point
of the cleared cell. The ``when`` of a state names the inputs and Q, so each
one holds the mean of the first stage's two values.

Setup, hold, recovery and removal are 3 by 3 tables of the CLK slew
(``index_1``) and the slew of D or RESET_B (``index_2``), at 0.01, 0.5 and
1.5 ns, and the pulse widths are rows of the pulsed pin's slew. Each figure
is the smallest value at which the cell stores correctly, found to 2 ps. Each
trial is a transient of its own, in which every edge that is not timed has a
10 ps slew. The trials are set up as listed below.

======================  ===================================  ========================================================
Figure                  Value                                Trial
======================  ===================================  ========================================================
setup, D rise (fall)    CLK less D, at 50 %                  D rises to 1 (falls to 0 after one CLK edge stored 1)
hold, D rise (fall)     D less CLK, at 50 %                  D holds 0 (1) from 1.5 ns or more before CLK, then moves
recovery                CLK less RESET_B rising, at 50 %     D is 1, RESET_B releases the cleared cell
removal                 RESET_B rising less CLK, at 50 %     D is 1, and the cell must stay cleared
CLK high pulse          CLK high, 50 % to 50 %               D is 1, and the cleared cell must store it
CLK low pulse           CLK low, 50 % to 50 %                D rises while CLK is high, and the low pulse must take it
RESET_B low pulse       RESET_B low, 50 % to 50 %            both stages hold 1 and must clear
======================  ===================================  ========================================================

A trial stores correctly when all of the following hold.

- ``q1`` crosses half the supply exactly once, towards the value to be
  stored, or never in a removal trial.
- Its delay from CLK (from RESET_B for the RESET_B pulse) at 50 % is at most
  10 % longer than in the nominal trial, in which D moves 1.5 ns or more
  before CLK, or RESET_B stays low for 4.7 ns.
- ``q1`` lies within 2 % of its rail 1 ns after the last ramp ends and at
  least 2 ns after the timed edge's ramp ends, and in a RESET_B pulse Q lies
  within 2 % of 0 then.
- At the value found, a full trial lets CLK fall and rise once more, and Q
  lies within 2 % of the stored value 2 ns after that edge. A job fails when
  it does not.

The delay is taken at ``q1`` and not at Q, because the second stage re-times
Q. Q moves on the next CLK edge whatever the first stage's delay was, until
the first stage fails outright.

The first point of a table is searched from 0 (the pulse widths from 0.2 ns)
in steps of 64 ps. Every other point starts from a guess made from the points
already found, the plane through three neighbours inside the table and a
straight line along its first row and column, in steps of 8 ps inside and
16 ps along the edges. The steps double until one trial stores and the one
beside it fails, and the bisection between them takes at most 12 steps,
enough to bring 4.7 ns below 2 ps. A job fails when no storing value lies
from -1.5 to 3.2 ns (0 to 4.7 ns for a pulse), when the cell stores at the
lower end, or when a bracket would need more than 12 steps. Both ramps of a
pulse keep the table's slew, so a pulse narrower than its ramp turns back
before it reaches the other rail. The trials run with a largest step of
50 ps, which moved three points at tt by at most 1.2 ps against a step of
10 ps.

The drives x2 and x4 share every stage of x1, so the constraints and pulse
widths of ``sync2_1`` are written for all three drives at each corner. The
constraint work of a corner runs as five jobs of its own (setup, hold,
recovery, removal and the pulse widths), which start ahead of the arc jobs.

The tests below hold the figures that signoff does not simulate, or compares
only roughly, to second simulations. A grid point is taken where the table
lies farthest from zero, and a table whose every point lies within 30 ps of
zero is a listed miss.

============================================================  ====================================================
Test                                                          Comparison
============================================================  ====================================================
test_constraint_stores_at_its_value_and_fails_short_of_it     ``sync2_1`` at tt stores at each table's value and
                                                              fails with the margin cut by the larger of 30 % of
                                                              the value and 10 ps, and cut by 4 ps, for the four
                                                              kinds and the pulse widths at 1.5 ns
test_larger_drives_agree_with_the_carried_constraints         a bisection from 8 ps either side finds each kind's
                                                              value on ``sync2_2`` and ``sync2_4`` within 4 ps of
                                                              ``sync2_1``'s
test_pin_capacitance_and_energy_against_a_second_simulation   a deck of its own gives the charge of D and CLK
                                                              within 2 %, and the energy of a CLK edge that
                                                              raises Q within 3 %
test_leakage_against_operating_points_of_its_own              state ``!CLK&D&RESET_B&Q`` with ``q1`` and ``q2``
                                                              steered alone gives the Liberty leakage within 2 %
============================================================  ====================================================

7. Verilog models
=================

verilog/CELL.v holds a functional model of each cell with logic. The
C-element is the user-defined primitive ``sky130_ds_sc_7t__udp_c2``, which
holds Q while A and B differ, and the C-element with reset is
``sky130_ds_sc_7t__udp_c2r``, which clears Q while RESET_B is 0 and acts as
``udp_c2`` while it is 1. The buffer is a ``buf`` primitive and the tie two
continuous assignments with no ``specify``. The ``specify`` delays are read from the tt
Liberty at an input slew of 50 ps and a load of 5 fF per unit of drive, by
bilinear interpolation in the tables. The inverter has one path with rise and
fall delays. The C-element has one conditional path for each arc, with the
single delay of its one edge.

8. Energy bench
===============

The energy bench is a command bench of signoff/library.toml (``python -m
dimple_sync energy``, in dimple_sync/bench_runs.py) that signoff runs at tt
and ss on the extracted netlists of the cells and of the nearest
sky130_fd_sc_hd constructs. It runs two decks as two ngspice processes side
by side, with signoff's model header and netlist, and prints every measure
of both: benches/energy.sp holds the cells without a clock in one transient
of 11 ns, and benches/energy_sync2.sp holds ``sync2`` in one of 60 ns. In a
trial at tt, one deck holding both took 346 s against 30 s for the 11 ns
deck alone, because every cell then runs the whole 60 ns. A measure missing from a log,
or named in both decks, fails the bench. The decks without a clock are
described first. The constructs
are ``sky130_fd_sc_hd__inv_N`` for ``inv_N``, ``sky130_fd_sc_hd__buf_N`` for
``buf_N``, ``sky130_fd_sc_hd__maj3_N`` with X fed back to input C for
``c2_N``, and ``sky130_fd_sc_hd__maj3_N`` whose X drives
``sky130_fd_sc_hd__and2_N`` with RESET_B and whose C takes the and2 output
for ``c2r_N``. RESET_B is held at 1 in both. Every instance has its own 0 V sense
sources on its supply (VPWR and VPB together) and on each input, so the
energies of the instances separate.

Inputs are 50 ps ramps from rail to rail. A rises at 2 ns, B at 4 ns, A falls
at 6 ns and B at 8 ns, so the inverters see one rise and one fall of A and the
C-elements one four-phase handshake. The energy instances carry 5 fF. The
figures are defined below.

=====================  ===========================================================================
Figure                 Definition
=====================  ===========================================================================
``CELL_fj``            supply energy from 1 ns to 11 ns, less the leakage current before 1 ns
                       times that window, plus the supply voltage times the charge into each input
                       from 0.5 ns before its rising edge to 0.5 ns before the next input edge
``CELL_ratio``         ``CELL_fj`` over the construct's figure
``CELL_rise_ps``,      delay at 50 % from the input edge that switches the output (A for the
``CELL_fall_ps``       inverter and buffer, B for the C-elements), on separate instances loaded
                       with 5 fF per unit of drive
``CELL_delay_ratio``   the larger of the rise and fall delay ratios to the construct
=====================  ===========================================================================

The construct's figures are printed as ``ref_CELL_fj``, ``ref_CELL_rise_ps``
and ``ref_CELL_fall_ps``. The input windows open 0.5 ns before each edge,
because a window that opened on the edge lost 1 % of the charge into a known
capacitor. The locked rows bind ``CELL_ratio`` at 1.0 and
``CELL_delay_ratio`` at 1.2.

The ``sync2`` deck places each drive beside two
``sky130_fd_sc_hd__dfrtp_N`` of the same drive in series, the first Q
driving the second D, each with its own sense sources on VPWR and VPB
together, on CLK and on D, and 5 fF on Q. RESET_B is released at 0.5 ns and
the leakage is taken from 2.5 ns to 4 ns with CLK and D low. CLK runs at
200 MHz with 50 ps ramps from 5 ns, and D changes only at falling CLK edges,
so setup and hold are met. Each figure covers two whole cycles from 0.5 ns
before a rising CLK edge, because with D toggling Q rises in one cycle and
falls in the next. The transient uses Gear integration, because the
trapezoidal rule rings on the supply current after the release, and
``gmin`` of 1e-15. The figures are defined below, for ``CELL`` = ``sync2_N``
and its construct ``ref_sync2_N``.

=========================  ====================================================================
Figure                     Definition
=========================  ====================================================================
``CELL_fj``                supply energy of the cycles from rising CLK edge 9 on, with D
                           toggling, less the leakage over them, plus the supply voltage times
                           the charge into CLK and D on their rising edges, a cycle
``CELL_clock0_fj``,        the same from edge 0 with D at 0, and from edge 5 with D at 1
``CELL_clock1_fj``
``CELL_clock_fj``          the larger of ``CELL_clock0_fj`` and ``CELL_clock1_fj``
``CELL_ratio``,            ``CELL_fj`` and ``CELL_clock_fj`` over the construct's
``CELL_clock_ratio``
=========================  ====================================================================

The locked rows bind ``sync2_N_ratio`` and ``sync2_N_clock_ratio`` at 1.25.
The circuit study of ``sync2`` takes its decks from the same module,
dimple_sync/clocked_bench.py, with one candidate or the construct alone.

Both decks are written by ``python -m dimple_sync energy-bench`` from
dimple_sync/energy_bench.py and dimple_sync/clocked_bench.py, and tests hold
the committed files to that output. The sizing study takes its one-cell decks from the same module, with
the library cell or the construct alone, so both measure by one definition.
For the study, the energy per operation is ``CELL_fj`` at tt plus the supply
voltage times ``CELL_i_leak`` (the leakage current with every input low) over
10 ns.

9. Reset, tap and fill benches
==============================

Four more benches of signoff/library.toml bind rows of the project's own
configuration at tt and ss.

=============  ==============================================================================
Bench          Method
=============  ==============================================================================
reset          benches/reset.sp holds each ``c2r_N`` with RESET_B at 0 in four copies, one
               for each state of A and B, with ``gmin`` at 1e-15. Each copy draws VPWR and
               VPB through its own sense source, and ``c2r_N_reset_pa`` is the largest mean
               current from 2 ns to 4 ns, at most 50 pA.
sync_reset     ``python -m dimple_sync sync-reset`` (dimple_sync/bench_runs.py) solves one
               operating point for each instance of ``sync2_N``, with ``gmin`` at 1e-15:
               RESET_B at 0 with each state of D and CLK, and RESET_B at 1 with each
               state of D and CLK and each stored value, every storage node set by
               ``.nodeset`` to its level. Each instance draws VPWR and VPB through its own
               sense source. Every storage node, ``q1`` and Q must lie within 10 % of its
               rail, or the bench fails. ``sync2_N_reset_pa`` and ``sync2_N_running_pa``
               are the largest currents with RESET_B at 0 and at 1, and
               ``sync2_N_reset_ratio``, their ratio, is at most 2. The storage pairs come
               from schematics/sync2.toml, one ngspice process a drive.
tap            benches/tap.py places ``tap_1`` beside ``inv_1`` from their GDS, extracts the
               pair with Magic, and solves its operating point with VPWR and VGND driven and
               every other net held through 1 GOhm to VDD/2. ``vpb_drop_mv`` and
               ``vnb_rise_mv`` are the distances of the inverter's PMOS and NMOS bodies
               from their rails, at most 1 mV. A well with no tie reads about VDD/2.
fill           benches/fill.sp feeds each fill cell through its own sense source, and
               ``fill_N_pa`` is the current between the rails, at most 1 pA.
=============  ==============================================================================

The tap and fill benches stand in for the logic and arcs checks of their
cells, through the ``bench`` key of each cell's [[cell]] entry.

10. Metastability bench
=======================

The metastability bench is a command bench of signoff/library.toml
(``python -m dimple_sync metastability``, in dimple_sync/metastability.py)
that signoff runs at tt and ss on the netlists of ``signoff extract``. It
measures ``sync2_1`` and the construct that the ``sync2`` rows compare
with, two ``sky130_fd_sc_hd__dfrtp_1`` in series, the first Q driving the
second D. Each cell at each corner is one ngspice process with one thread,
which loads the models once and runs every sweep and transient of the cell,
and the two cells run side by side.

Extraction names the flop's internal nets by position (``a_543_47`` and so
on), so the bench finds the storage pairs from the circuit. Nets joined
through source and drain form channel-connected groups, and two groups that
each gate a device of the other form a latch. Its pair is the net of each
group that gates the other. Latches are ordered by their distance from D
through gates and channels, and they alternate master and slave. The bench
stops when a pair of groups gates each other through more than one net, when
a pair is not reached from D, or when the latches do not come in master and
slave pairs. In ``dfrtp_1`` it finds ``a_543_47`` / ``a_761_289`` (master)
and ``a_1108_47`` / ``a_1283_21`` (slave).

Each latch's tau is measured by a kick from its balance point. A copy of the
cell brings the pair out as ports, and a switch joins the first node of the
pair to a DC source. With CLK held in the latch's holding phase (1 for a
master, 0 for a slave), RESET_B at 1 and D at 0, a DC sweep of the source in
1 mV steps finds the one point between 5 % and 95 % of the supply where the
source current changes sign, and a sweep of 2 uV steps over 2 mV around it
places the balance by interpolation. The source is then set 1 uV above the
balance and the switch opens between 1 ps and 2 ps of a 4 ns transient, run at
``reltol = 1e-6`` and ``vntol = 1e-10``. Tau is the inverse slope of a
straight-line fit of ln|d| against time, where d is the difference of the pair
less its difference at the balance, from 0.3 mV over two decades. Each decade
is also fitted alone, and the fit fails when their taus differ by more than
5 %, when the difference does not grow through both decades, or when fewer
than 20 points lie in the window.

T_w comes from a bisection of the D-to-CLK offset, the time from the 50 %
point of D's edge to that of CLK's, with 50 ps ramps, once for a rising D and
once for a falling D. RESET_B is released at 0.5 ns, and a CLK pulse from
1.5 to 3.0 ns stores the level that D holds before its timed edge (0 before
a rising D, 1 before a falling one). The master has 1 ns after reset to take
that level, which the jamb candidates of the circuit study need at ss. CLK
rises again at 4.5 ns and stays high for 3 ns, so the first master resolves
alone. The bracket runs from -0.5 ns
(D after CLK, not taken) to 1.0 ns (taken), and 14 steps at the default
tolerance bring it below 0.1 ps. The timed output is the first stage's own
(Q of the first flop in the construct, the labelled net ``q1`` inside
``sync2``). A trial is taken when that output ends past half the supply in
the sense of D's edge, and the bench fails when the output does not hold
the stored level at the sampling edge. The delay runs from the 50 % point
of CLK to the first 50 % crossing of the output. The nominal delay t_cq is
the delay at 1.0 ns offset, and t_d is the delay at the taken end of the
final bracket. The bench fails when t_d - t_cq of either edge is less than
one tau of the first master, because the output timed is then not the
resolving stage's own.

The taken end lies somewhere within the final bracket of the boundary, so a
second trial is run four bracket widths farther out. Near the boundary each
delay follows t_d = t_cq + tau ln(T_w / dt), so exp(-(t_d - t_cq) / tau) is
dt / T_w at each point, and the known spacing of the two points gives

    T_w = (c_far - c_near) / (exp(-g_far / tau_m1) - exp(-g_near / tau_m1))

with c the offset and g the growth t_d - t_cq of each point. The near point's distance dt and
the boundary follow, and T_w = dt exp(g_near / tau_m1) as the architecture
writes it. The bench fails when the far delay is not the shorter, or when the
boundary so placed lies outside 1.5 bracket widths of the near point. Taking
the bracket width for dt instead would only bound T_w from above, by the
ratio of the width to the true distance. In the circuit study's run on
2d1d096, which did so, two candidates that differ only in their reset
devices read 7.2 ps and 91.0 ps. The setup time t_su is the
boundary offset plus the distance at which the delay has grown by 10 % of
t_cq under the same law, T_w exp(-0.1 t_cq / tau_m1).

MTBF at f_clk = 200 MHz and f_data = 20 MHz sums one phase for each latch
that resolves between the sampling edge and the edge that samples the last
stage. For two stages these are the first master during the high half of the
cycle, less t_cq, and the first slave during the low half, less t_su. Each D
edge e has its own T_w, t_cq and t_su, and so its own figure

    MTBF_e = exp((T/2 - t_cq,e) / tau_m1 + (T/2 - t_su,e) / tau_s1) / (T_w,e f_clk f_data)

with T = 5 ns, given in years of 365.25 days. The transitions of D at f_data
alternate between rising and falling, so the failure rate is the mean of the
two edges' rates, and

    MTBF = 2 / (1 / MTBF_rise + 1 / MTBF_fall)

The figures are printed for the labels ``dfrtp_1`` (the construct) and
``sync2_1``, and the row ``mtbf_sync2_1`` binds the figure of both edges.

=============================  ================================================================
Figure                         Definition
=============================  ================================================================
``CELL_tau_m1_ps``,            tau of each latch by the kick (m1, s1 for the construct; m1, s1,
``CELL_tau_s1_ps``, ...        m2, s2 for ``sync2_1``)
``CELL_tau_ps``                the largest of them
``CELL_tw_EDGE_ps``            T_w of a rising (``rise``) or falling (``fall``) D
``CELL_tcq_EDGE_ps``           t_cq of that edge, delay to the first stage's output at 1 ns
                               offset
``CELL_tsu_EDGE_ps``           t_su of that edge
``CELL_mtbf_EDGE_years``       MTBF as if every transition of D were that edge
``CELL_mtbf_years``            MTBF with both edges, at 200 MHz and 20 MHz
``CELL_tau_ratio``             ``CELL_tau_ps`` over ``dfrtp_1_tau_ps`` of the same run
                               (``sync2_1``)
=============================  ================================================================

The offset method is the second simulation of tau (``python -m dimple_sync
offset`` and tests/test_offset_method.py). It bisects the offset of a rising D at
``reltol = 1e-6`` in 28 steps, to within 1e-17 s of the boundary, then takes
the delay at ten offsets spread evenly in ln over the three decades from
1e-16 s to 1e-13 s past the boundary. The slope of the delay against ln of
that distance is the first master's tau. For the first slave, CLK is held high
only for the first stage's nominal delay t_cq, so that a master near its
boundary has not resolved when CLK falls, and the same fit is meant to give
the slave's tau. It reads 30 to 39 % low on ``dfrtp_1`` and 47 % low on
the extracted ``sync2_1`` at tt (datasheet, section 4.5).

tests/test_mtbf_row.py runs the bench on the extracted ``sync2_1`` at ss in
CI and holds MTBF with both edges against ``mtbf_sync2_1``. While the cell
misses the row, the comparison is a listed miss of the test, and the test
fails once the row is met, so that the list stays true.

11. Tests
=========

The measurements are compared with hand calculations and with second
simulations by the tests listed below.

===================================================  ==========================================================
Test                                                 Comparison
===================================================  ==========================================================
test_energy_of_a_charged_capacitor                   supply energy of a cycle of inv_1 grows by C V^2 within
                                                     2 % when its load grows from 0.5 fF to 200 fF, and only
                                                     the rising output draws it
test_pin_capacitance_of_a_known_capacitor            a 10 fF capacitor on A raises the rise and fall
                                                     capacitance by 10 fF within 1 %
test_largest_load_gives_the_target_slew              the slower edge at the largest load has a 1.5 ns slew
                                                     within 1 %, and 5 % more load exceeds it
test_output_load_adds_c_v_squared                    ``inv_1_fj`` grows by C V^2 within 1 % for 45 fF more load
test_input_load_adds_c_v_squared                     ``inv_2_fj`` grows by C V^2 within 0.2 % for 50 fF on A
test_state_00_matches_the_liberty_leakage            ``c2r_1_reset_00_pa`` at tt equals the Liberty leakage of
                                                     state !A&!B&!RESET_B&!Q over 1.8 V within 5 %
test_planted_path_against_the_row                    a resistor of 1.8 V over 1.05 and 0.9 times the row adds
                                                     its current to ``c2r_1_reset_00_pa`` within 2 %
test_fill_current_is_v_over_r                        a fill netlist with 3.6 TOhm between the rails reads
                                                     V/R within 1 %
test_fit_recovers_tau                                a growth of 50 ps (and 80 ps, falling) is fitted within
                                                     0.1 %
test_boundary_from_two_delays                        delays of a known boundary 0.06 ps from the near point
                                                     place it there within 1e-9
test_mtbf_against_the_formula_in_both_orders         T_w and MTBF of master 80 ps and slave 107 ps, and the
                                                     reverse, equal the formulas written out step by step
                                                     (2.687e9 and 1.467e10 years)
test_mtbf_of_both_edges_in_both_orders               windows of 20 ps and 300 ps, given to either edge, give
                                                     2 / (1 / 2.687e9 + 1 / 2.97e7) = 5.87e7 years, the
                                                     formula written out step by step with each edge's own
                                                     t_su
test_trial_times_its_own_edge                        an output crossing half the supply 300 ps after CLK is
                                                     timed at 300 ps by the trial of its own edge, and the
                                                     trial of the other edge fails on the level it held
test_first_master_agrees_with_the_offset_slope       the offset slope on ``sync2_1`` at tt is within 30 % of
                                                     the bench's first master
test_first_slave_agrees_with_a_short_clock_pulse     the slope with a short CLK pulse is within 30 % of the
                                                     bench's first slave
test_known_loads_add_their_energy                    20 fF on D or Q of the clocked energy deck adds
                                                     C V^2 / 2 a cycle within 0.5 % (own) and 3 % (two flops)
test_cycle_energy_against_the_liberty                ``sync2_1_clock_fj`` at tt is the Liberty's CLK rise
                                                     and fall energy plus C V^2 of CLK, and ``sync2_1_fj``
                                                     adds half of Q's and D's energies and of the load's
                                                     C V^2, each within a factor of 1.35
test_kit_pair_energy_against_the_kit_liberty         ``ref_sync2_1_clock_fj`` at tt is twice the CLK energy
                                                     of dfrtp_1 in sky130_fd_sc_hd's own Liberty within a
                                                     factor of 1.35
test_reset_current_against_the_liberty_leakage       ``sync2_1_reset_pa`` at tt times 1.8 V equals the
                                                     largest Liberty leakage with RESET_B low within 5 %
test_largest_current_in_either_order                 the reset figures take the larger of two unequal
                                                     currents given in either order
test_planted_path_against_the_ratio                  a resistor from VPWR to RESET_B inside ``sync2_1``,
                                                     sized to bring the reset current to 1.95 and 2.05
                                                     times the released one, reads those ratios within
                                                     0.2 %, one inside the row's 2 and one past it
===================================================  ==========================================================

signoff's arcs check compares the delay, slew, capacitance, leakage and
energy of the Liberty files with its own ngspice runs at every corner. The
energy bench figures are not simulated again by signoff, so the energy
bench tests stand for them, the metastability tests for tau, T_w and MTBF,
and the reset and fill tests stand for the figures
of their benches. The constraints, pulse widths, capacitance, energy and
leakage of the clocked cells have tests of their own (section 6.1).
