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
one thread, up to ``--jobs`` decks at once. A round of a search is split over at most ``--jobs``
decks of at least 20 cases each.

The cache key is the SHA-256 of the deck text, the .spiceinit text, the contents of every model and
netlist file the deck reads, the whole output of ``ngspice --version`` and the digest of the ngspice
binary. A run that exits non-zero, prints an error line other than the failure of a measurement
listed as may-fail, lacks a required measurement, or prints a measurement line that does not parse
raises an error naming its folder. It is not cached and its folder is kept. The own checks bypass the
cache.

Constraint search
-----------------

The setup offset is the related edge's 50 % time minus the data edge's 50 % time. The hold offset is
the data edge's 50 % time minus the related edge's. A larger offset is always easier, and the table
value is the smallest passing offset.

A case first sets the cell's state to the opposite of the value to capture with a settling clock
edge. For setup, the data pin then moves once to the value to capture. For hold, it moves to the
value to capture well ahead of the related edge and away from it at the offset. Every edge other
than the related and the constrained one is at least 4 D0 away from them. The output carries the
smallest load of the cell's delay index (0.0005 pF for dfxtp_1).

The reference delay D0 of each arc, edge and slew pair is measured first, from a relaxed capture
with the data edge 3 time scales plus both full ramps away from the related edge. The time scale
starts at 1 ns and doubles until the relaxed delay lies within half of it. D0 sets the bracket ends,
the observation time and the time step (D0 / 50), so it never depends on the case being judged.

.. list-table::
   :header-rows: 1

   * - Criterion
     - A case passes when
   * - pass-fail
     - the output lies within 10 % of VDD of the correct rail at the observation time, the related
       edge plus 4 D0
   * - pushout
     - it passes pass-fail, and its delay from the related edge is at most (1 + f) D0, with
       f = 0.10 unless ``--pushout`` sets it. Where no output move is due, the output must stay
       within f VDD of its rail until the observation time

A crossing that is absent where a transition was due fails pushout, and it is an error where
pass-fail passed.

All searches of one cell and corner advance in lockstep. The four corner points of a table start
from the pass end 3 D0 plus both full ramps and the fail end at its negative. The other points start
from the bilinear interpolation of the solved corners plus and minus the larger of 64 ps and D0 / 8.
Round 0 judges both ends. An end that judges the wrong way becomes the near end of a bracket moved
outward by the bracket's width, which doubles each time, at most 4 times. Both ends judged the wrong
way mean an inverted sense. Either stops the search with an error naming the case. Each transient is
judged under both criteria and narrows the other criterion's bracket when it falls inside. A bracket
closes at 0.5 ps and the passing end is reported, so a value errs on the safe side by at most
0.5 ps.

Output arcs and capacitance
---------------------------

The delay deck measures cell_rise, cell_fall, rise_transition and fall_transition on the kit's 7 by 7
grid with three related edges: one settling capture, one that moves the output up and one that moves
it down. The phases start at 4 time scales plus 4 full ramps and double for any case whose output has
not settled within 1 % of a rail before the next edge. The capacitance deck drives each input with a
0.05 ns ramp from an ideal source and takes the charge delivered over the swing, rise and fall
separately. The Liberty capacitance is the mean of the two.

Own checks
----------

``covet check --direct`` re-measures D0 and runs fresh transients on the source netlist at every
table value plus 2 ps, which must pass, and minus 2 ps, which must fail, under both criteria. An
offset that coincides with a probe of the search is moved outward by 0.1 ps and marked so in the
report. ``covet check --reference`` compares the D0 of the setup points at the smallest slews with
the output-arc deck at the same clock slew and load, rise and fall, within 1 %.

Rules for parts not built yet
-----------------------------

These parts stand on ``signoff/pending`` and are built to the rules below.

SCE of sdfxtp_1 and DE of edfxtp_1 are constrained under a condition that covers two data polarities
(D = !SCD, D = !Q). Every edge of these pins is searched at both polarities for setup and hold, the
larger value is written, and the direct check runs on both.

Recovery and removal of RESET_B on dfrtp_4 apply to the release only. recovery_rising and
removal_rising carry rise_constraint alone, and the Verilog and SDF writers hold no check on the
asserting edge.

The flip-flop chain for minimum operating voltage runs the alternating pattern and its complement at
every VPWR step, and a tap is correct only when both pass, in the systematic, fit and check runs
alike. Its clock phases and wait scale with the cell's relaxed delay at each VDD and temperature, and
doubling them must move V_DDmin by no more than the 2 mV resolution, so that a slow register is not
judged a failed one.
