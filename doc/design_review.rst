Design review
=============

The plan was worked through by reviewers who had only the requirements and the plan. Each finding
below is a case that failed on the plan as written, with the fix that the design now carries. Rows
whose covering part is not built yet stand on ``signoff/pending`` as ``own:build:review/N`` until that
part and its test exist. Rows 20 to 24 come from a second reading of the plan. Row 20 was then
shown by one short simulation, and the others hold by reasoning on the plan. Rows 25 to 29 come from
the reading of the plan's changes after the first landing, which recomputed its budgets from the
plan's own figures. Rows 30 to 36 come from the reading of the changes after the third landing, in
which removal of dfrtp_4 was searched again from other states of the cell, the latch's D0 was
worked through, the search cost was recomputed, and a small design was timed in OpenSTA with the
committed files beside the kit's Liberty. Row 36 comes from an independent check of the committed
0.9 V tables made during that reading. Row 37 comes from a second simulation of the committed
0.9 V pin capacitances, and row 38 from direct runs of the committed RESET_B pulse width.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - dfxtp_1 setup probed at the fail end: Q never crosses 50 %, ngspice 45 prints a failed
       measure and exits 0, and a pool that treats every error line as fatal never finishes a round.
     - high
     - Every case prints measurements that always exist. The template lists the crossing measures
       that may fail, and the pool accepts the failure of those and of nothing else.
     - ``tests/test_pool.py`` on the recorded log of a fail-end probe
   * - 2
     - Arcs where a correct capture moves no output (latch hold, clock gate holding GCLK low, enable
       flop keeping Q, removal) leave D0, the bracket ends and the observation time undefined.
       Latch setup D0 comes out negative, and GCLK has fallen again by the observation time.
     - high
     - D0 of each arc and slew pair comes from a relaxed case that always moves the output. Latch
       setup is timed from the data edge with the D to Q delay as its D0, and the clock gate's CLK
       does not fall again before a case ends, after its observation time. Where no move is due,
       pushout bounds the excursion from the rail.
     - removal of dfrtp_4: ``tests/test_clear.py`` (D0 from the recovery case of the same slews,
       and the recorded removal cases judged by their excursion); DE of edfxtp_1 keeping Q:
       ``tests/test_enable.py``; latch hold keeping Q: ``tests/test_latch.py`` (recorded dlxtp_1 cases
       judged by the excursion of Q, and a recorded setup case whose D to Q delay is checked against a
       subtraction of its crossing times); clock gate keeping GCLK low: ``tests/test_clock_gate.py``
       (recorded dlclkp_1 cases judged by the excursion of GCLK, and CLK held high to the end of every
       case)
   * - 3
     - An inverter chain swept with ``dc VPWR`` leaves VPB and the input-high level at the deck
       value. At VPWR = 0.2 V the inv_1 threshold reads 0.62 VDD instead of 0.38 VDD.
     - high
     - One supply source, with VPB and VNB sources in series with VPWR and VGND, and inputs tied to
       VPWR. The constraint, delay and capacitance decks already follow this rule.
     - pending, with the chain deck
   * - 4
     - A 101-stage register judged per stage: the mean does not grow with N and the fit check cannot
       fail.
     - high
     - Tap N is correct only when every stage up to N is correct.
     - pending, with the flip-flop chain deck
   * - 5
     - The sigma reference from sw_mm_vth0 over the square root of the area gives 10.7 mV for the
       inv_1 nfet_01v8, where the kit's whole expression gives 32.2 mV.
     - high
     - The reference evaluates the kit's whole delvto expression with its size factors, and each
       sample deck holds 100 devices of each type.
     - pending, with the sigma check
   * - 6
     - SDF with ``INSTANCE *`` makes OpenSTA warn, annotate nothing and crash. A lone posedge
       SETUPHOLD is reported as not annotated.
     - high
     - SDF is written per instance, for a one-instance wrapper and for the shift register, with
       posedge and negedge entries for every arc.
     - pending, with the SDF writer
   * - 7
     - ``covet sheet --out build/`` wrote OUT/CELL/CORNER.lib while signoff read
       build/lib/CORNER/\*.lib, so signoff found no Liberty.
     - medium
     - One path rule, OUT/lib/CORNER/CELL.lib, with the cell's full name.
     - ``signoff run signoff/covet.toml`` in CI on the sheet's own output
   * - 8
     - A seed set with setseed in the control block draws a new sample at each reset, so a voltage
       bisection mixes dies.
     - high
     - ``.option seed=N`` in the deck and no seed in the control block.
     - pending, with the Monte Carlo deck
   * - 9
     - A cache key from the first line of ``ngspice --version``, which is only asterisks, returns old
       results after an ngspice upgrade, and checks would compare stale against stale.
     - medium
     - The key covers the deck text, the .spiceinit text, every model and netlist file the deck
       reads, the whole version output and the binary's digest. Checks bypass the cache.
     - ``tests/test_pool.py`` (a changed version string misses)
   * - 10
     - On 2 cores one deck per cell and corner per round leaves a core idle, and the faults repeating
       whole runs take CI past 60 minutes.
     - high
     - The search and the split of its rounds follow row 25, and a fault rebuilds only what its check
       reads.
     - CI logs the time of each step, and ``reports/ci_time.md`` gives the measured run
   * - 11
     - dfxtp_1 V_DDmin at 200 samples and three temperatures is tens of core-hours, and 40 minutes even
       for 10 plus 10 samples in CI.
     - high
     - CI runs the inv_1 fit check. The dfxtp_1 fit and check run in the release run.
     - pending, with the release run
   * - 12
     - The kit's three points per axis interpolate poorly: a parabola through dfxtp_1's own values
       departs from linear interpolation by 18 to 27 ps at 1.0 ns.
     - high
     - The constraint grid gains points where the off-grid check misses, up to 7 per axis.
     - ``covet check --offgrid`` gating ``make check`` on every library of the CI sample, the grid of
       the grid files in ``covet/grids`` (dfxtp_1 for each netlist, dlclkp_1, dlxtp_1, edfxtp_1 and dfrtp_4)
       made by ``python -m covet.grow``, the fault ``kit_grid_only`` on dlclkp_1, ``tests/test_grid.py``,
       ``tests/test_offgrid.py`` and ``tests/test_grow.py``. ``tests/test_interpolation.py`` covers
       the interpolation
   * - 13
     - The fit with c fixed and taps from N = 1 drives b to its bound and misses 10 mV for about 40 %
       of dfxtp_1 seeds.
     - medium
     - Fit taps N >= 5 with b in (0, 5), and a sample count from the measured spread.
     - pending, with the fit
   * - 14
     - Doubling the length of the special_nfet_01v8 of the master transmission gate stops ngspice,
       because the model has no bin at L = 0.30 um. That is a crash and not a catch.
     - high
     - The fault is planted on the pfet_01v8_hvt of the same gate, named by its nets.
     - fault ``doubled_transmission_gate_length`` in ``signoff/covet.toml``
   * - 15
     - With the characterisation netlist named in signoff, the direct check would read the
       characteriser's own copy, so a fault in that copy would go unseen.
     - medium
     - The extraction writes the source netlist, covet/netlist.py prepares a copy from it, and the
       checks include the source.
     - fault ``doubled_transmission_gate_length``, caught by ``covet check --direct``
   * - 16
     - The comparison on plain netlists, the specification's own proof, was to run outside CI with
       its miss listed under a key that CI does not treat as accuracy.
     - high
     - ``signoff/plain.toml`` runs in CI with its locked limits and fails CI when missed.
     - ``signoff run signoff/plain.toml`` in CI
   * - 17
     - No command wrote a plain-netlist Liberty, so plain.toml would have judged the extracted model.
     - high
     - ``--netlist plain`` writes its results under build/plain.
     - ``tests/test_pool.py`` (the two builds include different netlist files)
   * - 18
     - Magic orders ports differently from the kit. A positional instance line connected the check
       deck's CLK to Q on the extracted dfxtp_1.
     - medium
     - Every template writes its instance line from the ``.subckt`` line of the file it includes.
     - ``tests/test_pool.py`` (a port-permuted copy measures the same)
   * - 19
     - Two extractions list the same capacitors in different orders, so every cache key changes after a
       re-extraction.
     - medium
     - Capacitors are sorted by node pair and renumbered, and extraction reruns only when the GDS,
       the magicrc or the Magic version changes.
     - ``tests/test_extract.py`` (two extractions are byte-identical)
   * - 20
     - SCE and DE are constrained with D = !SCD and D = !Q, and each condition covers two data
       polarities. A search at the faster polarity writes a constraint too small for the other.
       On the extracted sdfxtp_1 at tt_025C_1v80 with 10 ps slews, SCE rising needs 148 ps of
       setup with D = 0, SCD = 1 and 276 ps with D = 1, SCD = 0 (pushout, f = 0.10), from a
       one-off search with this project's constraint deck and bisection at commit 09e2576, run
       from a script that is not kept in the repository. The catalogue's own search, ``covet
       constrain --cells sdfxtp_1 --corner tt --vdd 1.8 --temp 25 --jobs 2`` at commit 4a0ce20,
       gives 148.2 ps and 275.8 ps.
     - high
     - Every SCE and DE edge is searched at both data polarities for setup and hold, the larger
       value is written, and the direct check runs on both.
     - DE of edfxtp_1: ``tests/test_enable.py`` (levels at both old values, the larger written, and
       recorded cases from each old value); SCE of sdfxtp_1: ``tests/test_scan.py`` (levels at both
       polarities, the larger written, and recorded cases from each polarity)
   * - 21
     - The flip-flop chain is loaded with one alternating pattern, so each stage is tested for one
       captured value only and the failures of the other are never seen.
     - high
     - Each VPWR step runs the pattern and its complement, and a tap is correct only when both pass,
       in the systematic, fit and check runs alike.
     - pending, with the flip-flop chain deck
   * - 22
     - Recovery and removal measured for the falling edge of RESET_B give a table set by the
       observation time, not by the cell.
     - high
     - recovery_rising and removal_rising carry rise_constraint only, and neither Verilog nor SDF
       holds a check on the asserting edge.
     - ``tests/test_clear.py`` for the Liberty (recovery and removal searched and written for the
       release alone); the Verilog and SDF writers are not built yet
   * - 23
     - The flip-flop chain has no settling rule, so at -40 C in subthreshold a register that would
       capture is judged failed, and V_DDmin measures the clock period.
     - high
     - Clock phases and the wait scale with the relaxed delay at each VDD and temperature, and
       doubling them must move V_DDmin by no more than the 2 mV resolution.
     - pending, with the flip-flop chain deck
   * - 24
     - A pending row naming an accuracy check with a reason that starts with 'tool:' let CI pass with
       the missed model still in the library.
     - high
     - The pending check fails on every row that names an accuracy check, whatever its reason.
     - ``tests/test_pending.py``
   * - 25
     - Targets of 12 transients a point and a 20 % share of model loading: the cold corners need
       about 17 rounds in sequence, so loading stays near 30 % however cheap the transients. A
       predicted bracket a few ps wide at tt_n40C_0v90 runs out of its 4 widenings on a 15 %
       misprediction and stops the cell.
     - high
     - The load share is recorded, not targeted. The target is half of the old search's simulator
       time, measured side by side. A predicted bracket falls back to the cold one after its
       widenings, and the old and new tables are compared point by point at 1 ps.
     - ``reports/search_cost.md``, and ``tests/test_search.py`` (fall back to the cold bracket)
   * - 26
     - A cell centre that misses the off-grid bound because of one axis splits both axes, so the
       kit's curvature asks for 9 points per axis and a 7 by 7 grid costs about 4900 transients for
       dfxtp_1 with its checks.
     - high
     - A missing centre is followed by searches at its edge midpoints, and only the axis whose edge
       midpoints miss is split. An arc that needs more than 7 points is left out and listed. The
       direct check may run on a fixed subset in CI and on every point in the release run.
     - ``checks.table_growth`` and ``grid.settle`` (``tests/test_offgrid.py``, ``tests/test_grid.py``),
       ``tests/test_left_out.py`` for arcs left out at the limit, ``--kit-points`` in ``make check``
       and every point in the release run (``tests/test_release.py``)
   * - 27
     - signoff/library.toml on the whole committed library at every landing: 54 cell-corners at
       about 15 s each, on top of the CI sample, leave no room in 60 minutes on 2 cores.
     - medium
     - The run's time per cell and corner goes to ``reports/ci_time.md``, and CI keeps the run only
       while the whole of CI stays within the budget.
     - the ``signoff-library`` step of ``make test``, timed per cell and corner by
       ``python -m covet.report ci-time --library``, ``tests/test_report.py``
   * - 28
     - The release run copied cells to liberty/ before signoff judged them, and signoff pools a
       corner's kit median over its cells, so a cell that misses could be masked by the others and
       committed.
     - high
     - signoff runs on build/lib first, each cell's own medians come from the reference file beside
       its report.json, a missing cell is dropped and signoff runs again, and only passing cells are
       copied.
     - ``python -m covet.release`` (``make library``), ``tests/test_release.py`` on a synthetic
       report with a cell that the pooled median hides
   * - 29
     - An arc left out of a present cell has no valid pending row: signoff only notes a missing arc
       and fails a row under which nothing fails, and an own row naming the check fails CI.
     - medium
     - Rows ``own:omitted:CELL/ARC/CORNER`` with the measured error, and a test that the arc is
       absent from every written Liberty.
     - ``tests/test_release.py``, which drops an arc through the release loop and checks every
       ``own:omitted`` row against liberty/
   * - 30
     - removal_rising of dfrtp_4 at tt_025C_1v80 (CLK 10 ps, RESET_B 500 ps): the settling pulse
       under reset leaves a_639_47# and a_805_47# at about 1.0 V, and the boundary is 346.5 ps from
       that state, 421.6 ps from the DC point and 434.2 ps after a capture and a fast clear. The
       direct check ran the same history as the search, so it could not see the difference.
     - high
     - Every case is judged from the histories that the method names for its arc (the stored
       pulse, the DC point and, for a clear pin, a capture followed by a fast assertion), and the
       table takes the largest value. The direct check runs every history.
     - ``tests/test_history.py`` (timelines, decks and the table value of each history),
       ``tests/test_history_cases.py`` on recorded removal cases from each history, and
       ``reports/history.md``
   * - 31
     - A direct check that requires every history to fail at the value less 2 ps: at 432.2 ps the
       pulse and DC histories of the case in row 30 pass, so the arc that the histories were added
       for would miss.
     - high
     - Every history must pass at the value plus 2 ps, and only the history that set the value must
       fail at the value less 2 ps.
     - ``tests/test_history.py::test_direct_plan_runs_every_history_and_fails_the_setter``
   * - 32
     - A relaxed D0 shared across constrained slews does not suit the latch. Its D to Q delay runs
       from the data edge and grows with the D slew (the kit's dlxtp_1 D to Q cell_fall goes from
       0.196 ns at 0.01 ns to 0.531 ns at 1.5 ns), so one shared value would stop the search at
       1.5 ns or pass a setup three times too small at 0.01 ns.
     - high
     - Only delays measured from the related edge are shared. Every latch point takes D0 from a
       relaxed setup case at its own constrained slew, so its reference group is keyed by that slew
       as well.
     - ``tests/test_latch.py`` (``test_reference_is_keyed_by_the_constrained_slew`` and
       ``test_reference_round_keeps_d_to_q_per_constrained_slew``)
   * - 33
     - Search-cost targets of 14 and 20 transients a point against measured gains that add up to
       about 16.3 and 21.8, and 0.4 of the first run's simulator time against about 0.44 even with
       model loading at zero. Searching every history of the case state at the table corners would
       also multiply dfxtp_1's count by 1.44.
     - medium
     - Targets of 15 transients a point at tt_025C_1v80 and 21 at tt_025C_0v90 from the first
       history, with pushout probes placed by a secant among the measures, and 0.45 of the first
       run's simulator time. Further histories are judged by one probe at the value found and are
       searched on only where they fail there, and their transients are reported beside the targets.
     - ``reports/search_cost.md``, the side-by-side run of the first search, the search before this
       change and the new one, with the tables compared point by point at 1 ps
   * - 34
     - The plain dfxtp_1 at tt_n40C_0v90 gives a Q transition of 4.68 ns already at the smallest load
       index, above the 1.5 ns max_transition, so no load meets the max_capacitance rule and it has
       no value.
     - medium
     - max_capacitance is then the smallest load index. The Liberty header names the table, the
       input slew and the transition measured there, and the release report lists the pin under
       Output limits.
     - ``tests/test_sheet.py`` (``test_output_limit_when_the_smallest_load_exceeds``, the empty
       case, and ``test_cell_model_at_a_load_past_the_limit``), ``tests/test_release.py``
       (``test_output_limit_lines``)
   * - 35
     - The default arc, written without a condition beside each conditioned constraint arc, reaching
       the Verilog model. An unconditioned ``$setuphold`` on D of edfxtp_1 or sdfxtp_1 reports false
       violations with DE low or in scan shift, where the kit's own model conditions the check.
     - low
     - The default arc is written in the Liberty alone, and the Verilog model keeps the conditions.
     - pending, with the Verilog writer's tests
   * - 36
     - dfxtp_1 at tt_025C_0v90: a_561_413# floats while CLK is low, and a settling pulse 7 D0 high
       instead of 4 D0 moves setup_rising fall_constraint by 6 to 7 ps, which the Liberty header did
       not state. The direct check, run at the search's own step, cannot show a step error, while
       off-grid values moved by up to 8 ps between steps of D0 / 200 and D0 / 800.
     - medium
     - A settling pulse 7 D0 high is a history of every arc of a cell whose catalogue names a
       floating net that follows the pulse, the Liberty header states the pulse and the histories,
       and the direct check runs at half the search's step.
     - ``tests/test_history.py`` (the long pulse and the header lines), and the direct check of the
       CI sample at tt_025C_0v90
   * - 37
     - dfxtp_1 at tt_025C_0v90: the capacitance step (a time scale over 100, 68 ps) spans the 83 ps
       ramp, and rise_capacitance of D and CLK came out 8 % low.
     - medium
     - The step is at most the full ramp over 100.
     - ``tests/test_capacitance.py``, ``tests/test_delay.py``
   * - 38
     - dfrtp_4 at tt_025C_1v80: RESET_B min_pulse_width was searched with CLK high alone. With CLK low
       after capturing 1, Q needs 344.4 ps, not the tabled 309.3.
     - high
     - Both CLK levels are searched and checked, and the larger is written.
     - ``tests/test_clear_width.py``, ``tests/test_clear.py``
