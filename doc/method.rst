Method
======

Netlists and models
-------------------

Each cell is extracted from the kit's GDS with Magic and sky130A.magicrc (``ext2spice lvs``,
``cthresh 0``) into ``build/extracted/sky130_fd_sc_hd__CELL.sp``. Magic lists coupling capacitors in
a different order from run to run, so the file is written with the capacitors sorted by node pair and
renumbered. This file is the source netlist. signoff simulates it, and the own checks include it.
``covet/netlist.py`` copies it to ``build/netlists`` for characterisation. With ``--netlist plain``
the source is the cell's subcircuit from the kit's plain SPICE, and every result goes under
``build/plain``.

Decks load ``sky130.lib.spice`` from ``libs.tech/combined`` with section ``tt``. Every deck has one
supply source on VPWR. VPB is fed by a 0 V source in series with VPWR and VNB by one in series with
VGND, and an input held at a level is tied to its rail the same way. The instance line is written
from the ``.subckt`` line of the included file, because Magic orders ports differently from the kit.

Units, thresholds, the driver waveform, templates and index vectors come from the header of the kit's
``sky130_fd_sc_hd__tt_025C_1v80.lib`` and from each cell's own groups there. Delays are taken at
50 % of VDD and slews from 20 % to 80 %. The driver is a straight ramp whose 20 % to 80 % time equals
the index value, so the full ramp lasts the index value divided by 0.6.

Run pool
--------

A deck holds many cases. Each case sets its parameters with ``alterparam``, resets, runs its
transient and prints its measurements as ``name_cN = value``, so the models are loaded once a deck.
The pool runs ``ngspice -b`` in a folder of its own under ``build/runs`` with a .spiceinit that sets
one thread, up to ``--jobs`` decks at once. How a round of the search is split into decks is given
under Search below, and the output arcs go in decks of 16 cases.

The cache key is the SHA-256 of the deck text, the .spiceinit text, the contents of every model and
netlist file the deck reads, the whole output of ``ngspice --version`` and the digest of the ngspice
binary. A run that exits non-zero, prints an error line other than the failure of a measurement
listed as may-fail, lacks a required measurement, or prints a measurement line that does not parse
raises an error naming its folder. It is not cached and its folder is kept. The own checks bypass the
cache.

SIGINT or SIGTERM stops the run. Every process below covet, loky workers and ngspice runs alike, is
first stopped and then killed before covet exits with status 130 or 143 and one line naming the
signal, so no result of the interrupted round can reach the cache afterwards. The resource trackers
of loky and multiprocessing are spared and leave by themselves. Each ngspice run also asks the kernel
to kill it when its worker dies.

Constraint search
-----------------

The setup offset is the related edge's 50 % time minus the data edge's 50 % time. The hold offset is
the data edge's 50 % time minus the related edge's. A larger offset is always easier, and the table
value is the smallest passing offset.

A relaxed case first stores the old value with a settling edge of the related pin. Every data edge
starts 4 time scales after that edge has returned, so the latch that the return reopens has settled,
and every other edge is at least 4 D0 away from the related and the constrained edge. For setup, the
data pin then moves once to the value to capture. For hold, it moves to the value to capture 4 time
scales ahead of the related edge and away from it at the offset. The output carries the smallest
load of the cell's delay index (0.0005 pF for dfxtp_1).

Up to the moment its first data edge may start, a relaxed case is the same for every offset of a
point, so that part is simulated once. The first cases of a point's search are whole relaxed cases
at the time scale D0, and they also read the voltage of every net of the cell at that moment. Every
later case of the point starts from that state with ``.ic`` on all those nets and on the output, and
replays the rest of the relaxed case moved up to one time step after that moment, so every net holds
one time step longer than in the relaxed case. The state is read at the time scale D0 and not in the
longer relaxed cases that measure D0, because the undriven nets of the latches drift while they
hold, and at low VDD a state read after a longer hold moves the constraints near the boundary. The
direct check runs whole relaxed cases, so it also tests the stored state. Each case reads the output
before its data edges and stops with an error unless it holds the old value within 10 % of VDD.

The reference delay D0 of each arc, edge and slew pair is measured first, from a relaxed capture
with the data edge 3 time scales plus both full ramps away from the related edge. The time scale
starts at 1 ns and doubles until the relaxed delay lies within half of it. D0 sets the bracket ends,
the observation time and the time step (D0 / 50), so it never depends on the case being judged.
After its last breakpoint a case cruises on a grid of time steps that lies half a step off that
breakpoint, and ngspice 45 stops with "Timestep too small" where the end time falls on that grid.
Every case therefore ends a whole number of time steps after its last breakpoint
(``tests/test_time_step.py`` runs two such cases both ways).

Where D0 / 50 exceeds 20 ps (at tt_025C_0v90 it is about 150 ps), that step leaves the delay near
the pushout boundary short of the converged value and not monotone in the offset, so the direct
check misses, and a case from a stored state parts from the relaxed case by mV within a D0. Such a
case carries 300 breakpoints in a source that drives nothing but a resistor. They are evenly spaced
from D0 / 4 before the earliest of the moving constrained edge's start (the late edge for hold), the
related edge's start and D0 / 2 before the related edge, to one spacing short of 1.5 D0 after the
related edge. ngspice lands on each and restarts with a short step after it.
``tests/test_time_step.py`` runs one case at tt_025C_0v90 three ways and requires the delay with the
breakpoints within 0.5 ps of a run at D0 / 400, and the plain one more than 5 ps short of it.

.. list-table::
   :header-rows: 1

   * - Criterion
     - A case passes when
   * - pass-fail
     - the output lies within 10 % of VDD of the correct rail at the observation time, the related
       edge plus 4 D0
   * - pushout
     - it passes pass-fail, the output crosses 50 % once, in the expected direction, and that
       crossing is at most (1 + f) D0 after the related edge, with f = 0.10 unless ``--pushout``
       sets it. Where no output move is due, the output must stay within f VDD of its rail until
       the observation time

The crossing is measured in the expected direction, and the last crossing in either direction is
measured too. A glitch that crosses and comes back before the real transition fails pushout, because
the output did not stay on its new side. A crossing that is absent where a transition was due fails
pushout, and it is an error where pass-fail passed.

Search
~~~~~~

All searches of one command advance in lockstep, for every cell and corner it names, so that the
decks of one round go to the pool together. Every point starts in the first round, from a predicted
bracket on the usual side of zero: for setup from 0 up to W, for hold from -W up to 0, with
W = D0 / 4 + 0.25 times the data ramp + 0.1 times the clock ramp (full ramps). An end that judges the
wrong way is moved outward by the bracket's width, which doubles each time, at most 4 times. The
bracket then falls back to the cold one, the pass end 3 D0 plus both full ramps and the fail end at
its negative, and what was judged inside it still narrows it. Four widenings already reach beyond
the cold ends, so with verdicts that are monotone in the offset the fall-back only confirms that no
boundary lies within them. A cold bracket whose ends judge the wrong way stops the search with an
error that names the point and criterion, and so do a pass end that fails and a fail end that
passes.

Each transient is judged under both criteria and narrows the other criterion's bracket when it
falls inside it, and an offset judged once is never simulated again. Where the samples allow, one
probe a round is placed by false position on a quantity that meets zero at the boundary, and the
midpoint is probed otherwise:

.. list-table::
   :header-rows: 1

   * - Criterion
     - Steering
   * - pushout
     - Near the boundary the excess of the delay over D0 grows about exponentially as the offset
       shrinks, so the quantity is ln((D - D0) / (f D0)) between the bracket ends. A failing end
       without a measurable delay (its output never crossed, or it failed pass-fail) lies where the
       excess has run away and places nothing. The two lowest passing samples then extrapolate on
       the same scale where both exceed D0 by at least f D0 / 4, because slow data edges bend the
       curve farther out, and the midpoint is probed otherwise.
   * - pass-fail
     - Where the capture is slow rather than metastable (at low VDD), the output at the
       observation time moves smoothly across the 10 % band. Once the failing end's output has
       left the old rail by 5 % of VDD, the quantity is the logarithm of the output's distance from
       the correct rail over the band, with the distance taken as at least 1e-4 VDD. A settling
       output approaches its rail exponentially, so the logarithm stays close to a line on the
       passing side, where the distance itself bends flat. A failing end still at the old rail
       leaves the midpoint. Where the capture is metastable (at tt_025C_1v80), the output at the
       observation time sits at one rail or the other, so pass-fail is then bisected.

False position follows the Illinois rule. An end that stays put for a second steered round in a
row has its value halved, and again for each further round, so that the estimates cannot keep
landing on one side of the boundary. An estimate within 0.45 ps of an end is moved 0.45 ps inside
it, so that a right estimate closes the bracket at once. Every probe is held where it leaves either
side of the bracket no wider than bisection from the first judged bracket would leave it with two
rounds to spare, and a probe outside that range is moved to its edge. A steered search therefore
takes at most two rounds more than bisection, whatever the samples. A bracket closes at
0.5 ps and the passing end is reported, so a value errs on the safe side by at most 0.5 ps. Where
verdicts are not monotone (a failure above a pass), the highest failure bounds the boundary from
below and the lowest pass above it from above, so the value stays on the safe side. This holds for a
failure that the other criterion's case brings in at any time, also one above the cold bracket, and a
failure above every pass stops the search and with it the command.

The cases of a round go to one deck for each cell, corner and arc, with relaxed and stored cases and
cases with and without the breakpoints in decks of their own. A case is weighed by its time steps,
its length over its step plus 5 for each grid point, and a model load takes about as long as 25000
steps of dfxtp_1. A round is split into more decks only while a core is free and each deck keeps
that much work. At tt_025C_1v80 one cell at one corner therefore keeps one core busy and a command
with two corners keeps two, while the costlier cases at tt_025C_0v90 are spread over every core. The
results header gives the transients, the rounds, the simulator time, the share of it spent loading
models and the share of the cores kept busy.

``covet constrain --points KEY,...`` searches the named points again (a key is
``PIN/TIMING_TYPE/TABLE/ROW/COLUMN`` as in the probes file) and replaces their rows in the existing
results, and ``covet check --direct --points`` checks only those points. The planted faults use
them to remake only what their check reads.

Output arcs and capacitance
---------------------------

The delay deck measures cell_rise, cell_fall, rise_transition and fall_transition on the kit's 7 by 7
grid with three related edges: one settling capture, one that moves the output up and one that moves
it down. The phases start at 4 time scales plus 4 full ramps and double for any case whose output has
not settled within 1 % of a rail before the next edge. The capacitance deck drives each input with a
0.05 ns ramp from an ideal source and takes the charge delivered over the swing, rise and fall
separately. The Liberty capacitance is the mean of the two.

An input that a deck does not drive is held at the side level of the arc where the catalogue gives
one, otherwise at the idle level of the cell, and otherwise at 0. RESET_B of dfrtp_4 idles at 1, so
its clock to Q arc and the capacitances of CLK and D are measured out of reset.

The clear arc of dfrtp_4 (RESET_B to Q, positive_unate) carries cell_fall and fall_transition only, on
the same 7 by 7 grid indexed by the RESET_B slew and the Q load. Its deck first stores 1 with a
clock capture of D = 1 while RESET_B is high, the clock at the fastest slew of the grid, and then
lets RESET_B fall at the tabled slew. cell_fall runs from the 50 % point of RESET_B to that of Q, and
fall_transition between the slew thresholds. Q must lie within 1 % of VDD when RESET_B starts to fall
and within 1 % of ground a phase after its ramp, and the phases double as in the delay deck. In the
results file the tables that an arc does not carry are left empty, and ``covet sheet`` stops with an
error where such a table holds a value or a carried one is missing.

Pulse width
-----------

min_pulse_width of each clock pin is searched by bisection on the width of a clock pulse, at every
clock slew of the constraint grid, under both criteria. The width is taken between the 50 % points of
the pulse's two edges, which both have the tabled slew. A settling edge first stores the old value,
the data moves to the new value with the fastest slew a settling time later, and the pulse starts a
settling time after that. A high pulse starts with the capturing rising edge, so a short one closes
the slave latch before it has settled. A low pulse ends with it, so a short one leaves the master
latch too little time to take the data. The observation time is the pulse's last edge plus 4 D0, and
D0 is the clock to Q delay of the same case with a pulse one time scale longer than its floor.

Widths are searched between a floor and a first pass end of the floor plus 2 D0, which widens while it
fails. The floor is one full ramp of the slew plus 0.5 ps, the narrowest pulse that reaches the rail.
A floor that passes is the value, as it is for the kit's slow clock slews. Both captured values are
searched, and the Liberty takes the larger width at each slew, high pulses as rise_constraint and low
ones as fall_constraint of a min_pulse_width group related to the clock pin. The pulse searches share
the rounds of the constraint search after their own reference and first-bracket rounds, and their
results go to build/results/pulse/CORNER/CELL.csv.

A clear pin (RESET_B of dfrtp_4) gets a min_pulse_width for its asserted level, as fall_constraint
related to the pin itself. The clock first captures a 1 with the pin released, and the low pulse
must then clear the output. D0 is the pin's clear delay with a pulse one time scale longer than its
floor, and the pushout criterion measures the output's fall from the pulse's first edge.

Recovery and removal
--------------------

Recovery and removal of a clear pin apply to its release (rise) alone, so recovery_rising and
removal_rising carry rise_constraint alone. Both are searched like setup and hold against the
clock's rising edge, with the data held at 1. Recovery is the setup of the release: the pin is
asserted through the settling cycle, which stores the cleared state, and is released the offset
before the clock, which must then capture the 1. Removal is the hold of the release: the pin is still
asserted at the clock and released the offset after it, and the output must stay cleared, so the
pushout criterion bounds its excursion to f VDD. A removal case moves no output, so its D0 comes from
the relaxed recovery case of the same slews. Both first brackets run from 0 to the predicted width,
because a release that must come after the clock is the usual removal.

Enable pins
-----------

DE of edfxtp_1 is searched with D held at the complement of Q's old value, so that a capture through
the enabled mux moves Q and a capture of Q keeps it. Every table point is searched from both old
values, and both are kept in the results with their old value. The settling capture stores the old
value with DE at 1 and D at that value, and both pins take their case levels half a settling time
later, before the state is read. A case whose DE level at the clock edge is 0 must keep Q, so its
pushout criterion bounds the excursion, and its D0 comes from the relaxed DE setup rise of the same
slews and old value. The Liberty takes the larger value of the two old values at each slew pair, and
the direct check runs on both, with the Liberty's value failing 2 ps short only at the old value that
set it. D of edfxtp_1 is constrained when DE, with DE held at 1.

Pin limits
----------

Each input pin's max_transition is the largest slew that any table of the cell indexes at that pin,
whether as related or as constrained pin, and each output pin's max_capacitance is the largest load of
its delay tables. No limit is taken from the kit's Liberty, so a limit never lies outside what was
simulated.

Own checks
----------

``covet check --direct`` re-measures D0 and runs fresh transients on the source netlist at every
table value plus 2 ps, which must pass, and minus 2 ps, which must fail, under both criteria. An
offset that coincides with a probe of the search is moved outward by 0.1 ps and marked so in the
report. The direct check also simulates every searched pulse width, which must pass, and the same
width less 2 ps, which must fail unless it lies below the floor. The Liberty's width at each slew must
pass at both captured values and fail 2 ps short at the one that set it.
``covet check --reference`` compares the D0 of the data pin's setup points at the smallest slews
with the clock to output deck at the same clock slew and load, rise and fall, within 1 %. Recovery
points are left out, because their D0 follows the release of the clear.

``covet check --offgrid`` runs fresh searches on the source netlist at the centre of every cell of
each constraint table of the written Liberty, so that every point lies off the grid in both axes and
the last interval of each axis is tested. Each search uses the criterion that the Liberty states and
starts from a bracket two bounds to either side of the value that bilinear interpolation of the table
gives there, widening and falling back like any other search. A value misses where the interpolated
one departs from it by more than the larger of 5 % of the searched value and 2 ps, and the worst error
against its bound is reported for each table. The points come from the grid alone.

With ``--grow``, the midpoints of the edges of each cell whose centre misses are searched as well.
Each lies off the grid in one axis only. An axis whose edge midpoints miss gains the midpoint of the
cell's interval, and where neither does, the axis with the larger error gains it. The added values
hold for every constraint table of the cell and at every corner, so they are kept in
``covet/grids/CELL.json`` and merged into the kit's index vectors whenever the cell is
characterised, and the Liberty header lists them. An axis holds at most 7 points. Growth that would
pass that stops with an error, because leaving the arc out is not built yet.

Rules for parts not built yet
-----------------------------

These parts stand on ``signoff/pending`` and are built to the rules below.

SCE of sdfxtp_1 is constrained under a condition that covers two data polarities (D = !SCD). Every
edge is searched at both polarities for setup and hold, the larger value is written, and the direct
check runs on both, as for DE of edfxtp_1.

The Verilog and SDF writers hold no recovery or removal check on the asserting edge of a clear pin.

The flip-flop chain for minimum operating voltage runs the alternating pattern and its complement at
every VPWR step, and a tap is correct only when both pass, in the systematic, fit and check runs
alike. Its clock phases and wait scale with the cell's relaxed delay at each VDD and temperature, and
doubling them must move V_DDmin by no more than the 2 mV resolution, so that a slow register is not
judged a failed one.
