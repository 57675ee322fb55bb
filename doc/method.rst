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

Decks load section ``tt`` of ``sky130.lib.spice`` from ``libs.tech/combined`` through the cell's
model subset, which is described under Run pool. Every deck has one supply source on VPWR. VPB is
fed by a 0 V source in series with VPWR and VNB by one in series with VGND, and an input held at a
level is tied to its rail the same way. The instance line is written from the ``.subckt`` line of
the included file, because Magic orders ports differently from the kit.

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

A deck loads a subset of the combined library instead of the whole of it, because the whole library
takes several seconds to load and most of that is ``models_fet.spice``. ``covet/kit.py`` writes the
subset once per cell into ``build/kit/models``. It holds sections ``tt`` and ``tt_mm`` line for line
with every file named by its absolute path, and ``models_fet.spice`` is replaced by the ``.subckt``
blocks of the device types that the cell's netlist instantiates and of any type that a kept block
instantiates in turn. Every other file of the section is read from the kit unchanged.
``models_fet.spice`` holds nothing but comments outside its blocks, so leaving blocks out shifts no
random draw of ``tt_mm``. A statement outside a block stops the run. Some device types are defined
elsewhere in the section (``sky130_fd_pr__special_nfet_01v8`` in ``corners/tt.spice``), so every
device type of the netlist must be defined somewhere in the subset, and a type that is not is an
error naming it and the cell. The kit's files all carry one modification time, so the subset is named
by the digest of the kit files it reads and of the device list, not remade by date.
``tests/test_subset.py`` runs constraint, delay, capacitance and pulse decks of dfxtp_1 at 1.8 V and
0.9 V, and a constraint deck of ``tt_mm`` with ``.option seed``, once with the subset and once with the
whole library, and every printed measurement must be identical.

The cache key is the SHA-256 of the deck text, the .spiceinit text, the contents of every model and
netlist file the deck reads (the kit's files of the section and the subset), the whole output of
``ngspice --version`` and the digest of the ngspice binary. A run that exits non-zero, prints an
error line other than the failure of a measurement listed as may-fail, lacks a required measurement,
or prints a measurement line that does not parse raises an error naming its folder. It is not cached
and its folder is kept. The own checks bypass the cache.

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

Histories of the case state
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The state before the judged edge is more than the stored bit. A net that no gate drives in that
state keeps the charge that came before, and the charge can decide the capture. On the extracted
dfrtp_4 at tt_025C_1v80 (CLK 10 ps, RESET_B 500 ps), a settling pulse given while RESET_B is low
leaves a_639_47# and a_805_47# of the master's clocked reset path at about 1.0 V, and the removal
boundary is then 346.5 ps. From the DC point it is 421.6 ps, and after a capture of 1 and a fast
assertion of RESET_B it is 434.2 ps, because coupling pulls those nets below 0 V. On dfxtp_1 at
tt_025C_0v90, a_561_413# floats while CLK is low and keeps 0.552 V after a settling pulse 4 D0 high
but 0.529 V after one 7 D0 high. An arc without a condition must hold from every state the cell can
reach, so every case is judged from each history that its arc uses, and the table takes the largest
value:

.. list-table::
   :header-rows: 1

   * - History
     - State before the judged edge
     - Arcs
   * - pulse
     - a settling pulse of the related pin 4 D0 high, read 4 D0 after its return and before any data
       edge, as above
     - every arc
   * - long
     - the same with a settling pulse 7 D0 high
     - every arc of a cell whose catalogue names a floating net that follows the pulse's length
       (a_561_413# of dfxtp_1)
   * - dc
     - the DC operating point with the case's levels and no earlier pulse, the output's old value
       given as ``.nodeset`` so that a cell that could hold either value starts from the right one
     - every arc
   * - clear
     - a settling pulse that captures the value that the clear pin must overturn with the pin
       released, then the pin's assertion at the fastest slew 2 D0 after the pulse and at least
       4 D0 before the related edge
     - recovery and removal of a clear pin

Each point is searched from one history: the stored pulse in the first row and column of a table,
and elsewhere the history that set the pushout value at the first point of the point's row. Every
other history is then judged with one case at the value found under each criterion. A history that
passes there has no higher boundary and costs nothing more. One that fails is searched on from the
bracket between that value and a pass end the predicted width above it, which widens like any
other bracket. The table takes the largest value, the results keep which history set it and what
the first history found, and the Liberty header states the histories and the rule. An interior
point of a table waits until every history of its row's and column's first points has closed.

The reference delay D0 is measured first, from a relaxed capture with the data edge 3 time scales
plus both full ramps away from the related edge. A delay measured from the related edge does not
depend on the constrained slew (the 36 D0 values of dfxtp_1 fell into 6 groups within 0.08 ps at
tt_025C_1v80 and 4.4 ps at tt_025C_0v90), so one relaxed case serves every point of an arc with the
same related slew and output edge, setup and hold alike, and the min_pulse_width points of the clock
with that slew and output edge too. It is the setup case of the arc at the fastest constrained slew.
The time scale starts at 1 ns and doubles for every group together until the relaxed delay lies
within half of it. D0 is then measured once more at that time scale with a step of a 1600th of it,
because at tt_025C_0v90, where the scale reaches 16 ns, a step of a 200th moved D0 (6.65 ns) by up to
2.5 ps from one constrained slew to another, while 3200 steps held it within 0.1 ps. D0 sets the bracket ends, the observation time and the time step (D0 / 50), so it
never depends on the case being judged. A delay measured from the data edge, such as the latch's D to
Q delay, depends on the constrained slew and is never shared this way.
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
decks of one round go to the pool together. The points of each table's first row and first column
start in the first round, from a predicted bracket on the usual side of zero: for setup from 0 up to
W, for hold from -W up to 0, with W = D0 / 4 + 0.25 times the data ramp + 0.1 times the clock ramp
(full ramps). Every other point of a table waits until its three neighbours towards the table's
first point are solved under both criteria, and then starts from the sum of the moves along its row
and column from the diagonal one, v(i, j) = v(i, j - 1) + v(i - 1, j) - v(i - 1, j - 1) for each
criterion. Each criterion's bracket runs around its own prediction, to each side by 1 % of the two
full ramps' moves from the diagonal neighbour and at least 4 ps. On the 5 by 5 grid of dfxtp_1 the
prediction missed the searched value by a median of 0.8 to 1.3 ps and at most 15 ps (growth run at
a335878). With one bracket around both criteria's predictions, as before, the 5 by 5 grid at
tt_025C_1v80 took 13.4 transients a point (the growth run at a335878), and with a bracket for each
criterion 13.8 (covet constrain at 74dbbf6 on the same grid, --jobs 2): each criterion then needs fewer verdicts (8.5 and 5.9 a point against 9.7 and
6.8), but they share fewer probes. At the first interior point that is the sum from the table's first point,
which missed the searched value on the 3 by 3 tables of dfxtp_1, dfrtp_4 and edfxtp_1 by up to 2 %
of the two full ramps (0.8 % for dfxtp_1). On a grid that the off-grid check has grown, the
neighbours lie closer, so the prediction and its bracket narrow with the grid. An end that judges the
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
its length over its step plus 5 for each grid point, and a model load of the subset takes about as
long as 1500 steps of dfxtp_1 (with the whole library it took about 25000). A round is split into
more decks only while a core is free and each deck keeps that much work, so a round of two cases or
more keeps two cores busy. The same 3 by 3 search of dfxtp_1 at tt_025C_1v80 gave identical
constraint and pulse-width results with both weights, in 164 s with 1500 and 179 s with 25000 on
--jobs 2 (two runs at 9ea033a side by side on a machine that other runs shared). The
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
0.05 ns ramp from an ideal source (83 ps full swing) and integrates the charge delivered from the
start of each ramp over a window of the ramp plus 4 time scales, rise and fall separately. The time
scale is the largest relaxed output delay of the cell's arcs at the smallest slew and load. The
step is the smaller of a time scale over 100 and the full ramp over 100 (0.83 ps), because at low
VDD a time scale over 100 can span nearly the whole ramp (68 ps for dfxtp_1 at 0.9 V). The Liberty capacitance is the mean of the two.
``tests/test_capacitance.py`` compares the D capacitances of the committed dfxtp_1 lib at
tt_025C_0v90 with a second simulation of its own deck, which loads section tt of the combined
library and steps at 0.5 ps, within 5 %.

A combinational arc (D to Q of dlxtp_1 with GATE high, CLK to GCLK of dlclkp_1 with GATE high) has
a deck of its own. The related pin rises and falls once to settle the cell, and then rises and falls
again for the measured edges, with the same phases and doublings as the capture deck. These arcs
carry the kit's timing types, combinational and positive_unate for both.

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
D0 is the clock to Q delay of the relaxed capture that the constraint search measures at the same
clock slew and output edge. The latch and the clock gate are searched at one level alone, as described
under Latches and clock gates.

Widths are searched between a floor and a first pass end of the floor plus 2 D0, which widens while it
fails. The floor is one full ramp of the slew plus 0.5 ps, the narrowest pulse that reaches the rail.
A floor that passes is the value, as it is for the kit's slow clock slews. Widths are searched at a
step of D0 / 100, because at D0 / 50 the low pulses of dfxtp_1 at the fastest clock slew came out 0.26
to 0.28 ps under the value on which D0 / 100 to D0 / 400 agree. The direct check runs a width at the
search's own step, unlike a constraint. A width has no margin there, and at half the step some
searched widths failed at their own value: the CLK low pulse of dfrtp_4 at a 0.01 ns slew under
pass-fail at tt_025C_1v80, and the CLK low pulse of dfxtp_1 at a 1.5 ns slew under pushout at
tt_025C_0v90. Both captured values are
searched, and the Liberty takes the larger width at each slew, high pulses as rise_constraint and low
ones as fall_constraint of a min_pulse_width group related to the clock pin. The pulse searches share
the relaxed round and the bisection rounds of the constraint search, with one round of their own for
the first brackets, and their results go to build/results/pulse/CORNER/CELL.csv.

A clear pin (RESET_B of dfrtp_4) gets a min_pulse_width for its asserted level, as fall_constraint
related to the pin itself. The clock first captures a 1 with the pin released and D at 1. It then
either stays high or returns low, and 4 D0 later the low pulse must clear the output. Both clock
levels are searched at every slew, because STA applies the one width whatever the clock does, and
the Liberty takes the larger. With the clock high the reset only has to overturn the master latch,
while with it low the master is transparent to D, so the slave alone must hold the cleared state
after the release. In the release run at 7ab048d (tt_025C_1v80, pushout) the clock low set the width
at the three fastest slews, 344.5, 431.8 and 537.9 ps at 0.01, 0.1325 and 0.255 ns against 310.1,
380.7 and 492.7 ps with it high, and both levels passed at the floor at the slower slews. Each clock level has its own D0, the pin's clear
delay with a pulse one time scale longer than its floor, measured in the same relaxed round as the
clock's D0, and the pushout criterion measures the output's fall from the pulse's first edge. The
direct check runs both levels. ``tests/test_clear_width.py`` runs the committed width of RESET_B at
the 0.01 ns slew in both clock levels and requires it to pass both criteria.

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

Enable and scan pins
--------------------

DE of edfxtp_1 is searched with D held at the complement of Q's old value, so that a capture through
the enabled mux moves Q and a capture of Q keeps it. Every table point is searched from both old
values, and both are kept in the results with their old value. The settling capture stores the old
value with DE at 1 and D at that value, and both pins take their case levels half a settling time
later, before the state is read. A case whose DE level at the clock edge is 0 must keep Q, so its
pushout criterion bounds the excursion, and its D0 comes from the relaxed DE setup rise of the same
slews and old value. The Liberty takes the larger value of the two old values at each slew pair, and
the direct check runs on both, with the Liberty's value failing 2 ps short only at the old value that
set it. D of edfxtp_1 is constrained when DE, with DE held at 1.

SCE of sdfxtp_1 selects D while low and SCD while high, and the two are held at complementary levels,
so Q moves wherever it takes the input that SCE selects at the clock edge. Every table point is
searched at both polarities (D = 0 with SCD = 1, and D = 1 with SCD = 0), and both are kept in the
results with the level of D. The settling capture is made at the level that SCE holds before its
first edge, which selects the other input, so it stores the complement of the value to capture
without any change of D or SCD. The Liberty takes the larger value of the two polarities at each slew
pair, and the direct check runs on both, as for DE.

D of sdfxtp_1 is constrained when !SCE, with SCE held at 0, and SCD when SCE, with SCE held at 1. In
their cases the other data input holds the complement of the value to capture, so a capture through
the wrong input would leave Q where it was. The clock to Q arc, the capacitances and the pulse width
of CLK are measured with SCE and SCD at 0.

Latches and clock gates
-----------------------

The latch dlxtp_1 is transparent while GATE is high, and D is constrained against the fall of GATE
(setup_falling and hold_falling). The settling cycle closes the latch on the old value and opens it
again, so Q follows every data edge before GATE falls. A setup case therefore moves Q at the data edge, and its
delay is timed from the data edge's 50 % point. D0 is the D to Q delay of the relaxed setup case at the
point's own slews. That delay depends on the D slew, so each latch point has a reference group of its
own related slew, output edge and constrained slew, and no D0 is shared across D slews. The
observation time is still the fall of GATE plus 4 D0. A hold case holds D at the value to keep from the
start, so Q already shows it when GATE falls, and the late edge must not reach Q. That case moves no
output, so pushout bounds the excursion of Q, and its D0 is that of the setup case of the same slews
and output edge. The relaxed round of ``covet constrain --cells dlxtp_1,dlclkp_1 --corner tt --vdd
1.8 --temp 25 --jobs 2`` at commit 8f19839 gave these D0 values for a GATE slew of 0.01 ns:

.. list-table::
   :header-rows: 1

   * - D slew (ns)
     - D0, Q rising (ps)
     - D0, Q falling (ps)
   * - 0.01
     - 310.4
     - 212.5
   * - 0.5
     - 385.9
     - 389.3
   * - 1.5
     - 400.8
     - 594.8

The clock gate dlclkp_1 holds GCLK low while CLK is low, whatever its latch holds, and GATE is
constrained against the rise of CLK (setup_rising and hold_rising). Before CLK rises the output is
therefore always 0, and only a capture of 1 moves it. Setup with GATE rising must let GCLK pulse
with the CLK high phase that follows, while setup with GATE falling and hold with GATE rising must
keep GCLK low, so pushout bounds their excursion. Hold with GATE falling must keep the pulse. D0 of
every point is the CLK to GCLK delay of the relaxed capture of 1, shared by the points of one CLK
slew, and CLK does not fall again in any case, so GCLK is still high at the observation time.

min_pulse_width is searched at one level of the clock alone, the level at which the cell's latch is
open: GATE high for the latch (rise_constraint) and CLK low for the clock gate (fall_constraint), as
the kit tabulates them. A high pulse of GATE opens the latch on its first edge, so its D0 is GATE to Q
from that edge, measured in a relaxed case of its own with a pulse one time scale wider than its
floor. A low pulse of CLK that captures 1 ends with the rise that makes GCLK pulse and shares the
relaxed capture of the constraint search. One that captures 0 lets GCLK fall with its first edge, and
the second edge must leave it low. It is timed from the first edge with a D0 of its own, so its
pushout criterion checks that GCLK falls once in time and does not cross 50 % again. A bump of GCLK
that stays below 50 % after the second edge passes pushout there and is caught only where it is still
above 10 % of VDD at the observation time.

These criteria set the clock gate's setup further from the kit's values than any other table of the
library. In signoff's comparison of the dlclkp_1 made by ``covet constrain`` at commit 8f19839 (the run
above) with the kit's Liberty (``signoff run`` on a configuration of the two cells at tt_025C_1v80),
setup_rising lies 36.3 % (rise_constraint) and 54.2 % (fall_constraint) from the kit's values at the
median, and the cell's constraints 28.9 %, over the goal of 20 %. With GATE rising the kit's value
lies between the pass-fail and pushout values at all nine points, and with GATE falling it lies
below both. The clock gate's D0 at the fastest clock is 92 ps, so the pushout allowance f D0 is 9.2 ps
there.

The latch is written as a latch group (enable GATE, data_in D). The clock gate carries
clock_gating_integrated_cell latch_posedge with clock_gate_enable_pin, clock_gate_clock_pin and
clock_gate_out_pin on GATE, CLK and GCLK, and its state is a statetable of CLK and GATE with the
internal node M0, GCLK having the state_function CLK&M0. That is the kit's form. A latch group would
name other internal pins than the kit's cell, and OpenSTA then warns (Warning 1110) when the file is
read after the kit's Liberty. Yosys reads the statetable form with ``read_liberty -lib``, as it reads
the kit's own dlclkp_1.

Pin limits
----------

Each input pin's max_transition is the largest slew that any table of the cell indexes at that pin,
whether as related or as constrained pin. An output pin's max_transition is the largest input slew of
its delay tables, which is also the largest slew that the inputs of the library accept. Its
max_capacitance is the largest load at which every rise_transition and fall_transition table of the
pin stays within that max_transition. Each slew row of a table is interpolated linearly in the load,
as OpenSTA interpolates it, and the row's limit is the load at which it first exceeds max_transition,
or its largest load where it never does. The least limit over every row of every table is written,
so the worst input slew sets it. Because the interpolation between rows is linear in the slew too, a
load within the limit of every row is within it at every slew of the index range. No limit is taken
from the kit's Liberty, so a limit never lies outside what was simulated.

Where a row already exceeds max_transition at the smallest load index, no load meets the rule, and
max_capacitance is the smallest load index. The Liberty header then names the table, the input slew
and the transition measured there, and the release report lists the pin under Output limits. That is
a finding about the cell at that corner, not a defect of the file.

Conditions and default arcs
---------------------------

A constraint arc with a condition carries ``when`` and ``sdf_cond`` in the form of the kit's
Liberty (``DE``, ``!SCE``, ``SCE``). Each such arc is also written without a condition, for the same
pin, related pin and timing type, with the largest value of its conditions at each point. This
default arc is the one that a tool which does not evaluate conditions reads. OpenSTA links the first
library that holds a cell and takes each arc's tables from the last library read that holds an arc
of the same pins, role and condition. The kit's D arcs of edfxtp_1 and D and SCD arcs of sdfxtp_1
have no condition, so without the default arc a library read after the kit's leaves the kit's tables
in use for them, with only Warning 1111 to show it. With it, OpenSTA times the project's tables and still gives Warning 1111
for the conditioned arc, which the kit's cell lacks. The default arc is written in the Liberty only.

``tests/test_opensta.py`` reads every committed lib of tt_025C_1v80 after the kit's Liberty, times
one instance of each cell at a clock slew of 0.8 ns and a data slew of 0.27 ns, off the grid in both
axes, and requires each setup, hold, recovery and removal time that OpenSTA reports to equal bilinear
interpolation of the project's table within 5 fs. Warning 1111 is accepted only for a conditioned
arc beside its default arc and for the kit's arc where signoff/pending lists the project's as left
out.

Own checks
----------

``covet check --direct`` re-measures D0 and runs fresh transients on the source netlist at every
table value plus 2 ps, which must pass from every history of the arc, and minus 2 ps, which must fail
from the history that set the value, under both criteria. The other histories may pass there, as the
pulse and DC histories of the removal case above do at 432.2 ps. Every constraint case of the check
runs at half the search's time step (D0 / 100), so that a step too coarse for the boundary shows up as
a miss. An offset that coincides with a probe of the search is moved outward by 0.1 ps and marked so
in the report. The direct check also simulates every searched pulse width at the search's step
(D0 / 100), which must pass, and the same width less 2 ps, which must fail unless it lies below the
floor. The Liberty's width at each slew must
pass at both captured values and fail 2 ps short at the one that set it.
``covet check --reference`` compares the D0 of the data pin's setup points at the smallest slews
with the output-arc deck that times the same move at the same slew and load, within 1 %, for each
output edge that those points move: the clock to output deck for a flip-flop, the D to Q deck with
GATE high for the latch, and the CLK to GCLK deck for the clock gate, rise alone. Recovery points are
left out, because their D0 follows the release of the clear.

``covet check --offgrid`` runs fresh searches on the source netlist at the centre of every cell of
each constraint table of the written Liberty, so that every point lies off the grid in both axes and
the last interval of each axis is tested. Each search uses the criterion that the Liberty states and
starts from a bracket two bounds to either side of the value that bilinear interpolation of the table
gives there, widening and falling back like any other search. It closes at an eighth of the bound
at the interpolated value, and at 0.5 ps at least, so that the value lies within an eighth of the
bound of the boundary (the table's own 0.5 ps is a quarter of the 2 ps floor); at 0.9 V, where 5 %
of the value is tens of ps, that spares the bisection its last halvings. A value misses where the interpolated
one departs from it by more than the larger of 5 % of the searched value and 2 ps, and the worst error
against its bound is reported for each table. The points come from the grid alone.

With ``--grow``, the midpoints of the edges of each cell whose centre misses are searched as well.
Each lies off the grid in one axis only. An axis whose edge midpoints miss gains the midpoint of the
cell's interval, and where neither does, the axis with the larger error gains it, or the other axis
where that one already holds 7 points, since neither edge then shows which axis the error comes from. The added values
hold for every constraint table of the cell's library and at every corner, so they are kept in
``covet/grids/CELL.json`` for the extracted netlist and ``covet/grids/CELL.plain.json`` for the
plain one, and merged into the kit's index vectors whenever that netlist is characterised, and the
Liberty header lists them. Each netlist grows its own grid because each is its own library, under
its own name; one grid for both would let the points that one netlist asks for take the room on an
axis that the other needs. An axis holds at most 7 points. An arc whose own
missing centres ask for points that would take an axis past 7 is left out at that corner and
netlist. Where the other arcs' points together would, the axis takes them in the order of the worst
error of the arcs that ask for each, up to 7, and the others wait for the next round's check. Its entry in
the netlist's grid file keeps its worst error, ``covet constrain`` no longer searches it there,
``covet sheet`` writes neither it nor a default arc built from it, the off-grid and direct checks
pass it by, ``covet check --reference`` takes a flip-flop's hold points where its setup arc is left
out (both share the relaxed capture of each output edge), and the release run lists it on
``signoff/pending`` as ``own:omitted:CELL/RELATED-PIN/TIMING_TYPE/CORNER``. The first rule of this
kind left out every arc that asked for a point on a full axis; in the growth run at a335878 that
took both arcs of dfxtp_1 at tt_025C_1v80 out after the second round, whose misses asked for
0.1325 ns at 1.8 V and for other midpoints at 0.9 V, although each arc alone still fitted.

``python -m covet.grow`` (``make grid``) repeats the whole loop for one cell and netlist: it
characterises and writes the library at every corner it is given, checks it off the grid with
``--grow``, and starts again until a round adds no point and leaves no arc out. The last round's checks therefore ran on the final grid.
The grid file records each round's additions and the command and commit of the run, and the run
refuses a work tree with local changes other than that file.

In CI the off-grid check runs on every library of the sample without ``--grow`` and fails the run
on any miss, and the direct check runs on the points at the kit's own index values
(``--kit-points``), because a grown grid multiplies its items; the release run checks every point
and leaves out each arc whose off-grid table misses. The CI sample holds dlclkp_1 at tt_025C_1v80
beside dfxtp_1, because its grown grid keeps setup and hold, while every table of dfxtp_1 that needed
the added points is left out. A Liberty of dlclkp_1 written without the added points is caught by
the off-grid check, which signoff/covet.toml plants as the fault ``kit_grid_only``.

Rules for parts not built yet
-----------------------------

These parts stand on ``signoff/pending`` and are built to the rules below.

The Verilog model keeps the condition of each constraint in its ``$setuphold`` (``&&&``) and has no
default arc, as the kit's own model conditions D of edfxtp_1 on DE, because an unconditioned check on
D would report false violations with DE low or in scan shift.

The Verilog and SDF writers hold no recovery or removal check on the asserting edge of a clear pin.

The flip-flop chain for minimum operating voltage runs the alternating pattern and its complement at
every VPWR step, and a tap is correct only when both pass, in the systematic, fit and check runs
alike. Its clock phases and wait scale with the cell's relaxed delay at each VDD and temperature, and
doubling them must move V_DDmin by no more than the 2 mV resolution, so that a slow register is not
judged a failed one.
