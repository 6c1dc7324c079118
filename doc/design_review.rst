Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below is a failing case worked from the kit's
models and Liberty tables with no simulation, the fix that went into the plan, and the test or run that covers it now. A
second reading of the plan, also without simulation, added the cases R2-1 to R2-6.

Status words: *covered* means the named test or run exists and passes in CI,
*partly covered* means some of the named runs exist, *not covered yet* means
the run is still to be built and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - A four-stage segment with 16 entry gates on each tap node came to 320 to
       800 ps at ss, against the 281 ps a segment that the lowest-code row
       allows, so the line could not reach one 800 MHz period.
     - fatal
     - Turn-around NAND element (two NANDs at the lowest code, one segment
       input on each tap node), fine bank on the segment output, line bench at
       ss before any other block.
     - ``line`` bench at ss (``line.delay_min_ps``), see ``doc/line.md``;
       ``loop`` at ss and 800 MHz.
     - covered: ``line`` at ss gives 1072.9 ps against 1125, and ``loop`` at ss 800 MHz locks at coarse 0 (``--out build/signoff/bhitti_line.sim.loop_ss800``)
   * - DR-1b
     - With 63 fine units a coarse step of 185 ps at ss needs 3.7 ps units, a
       14.7 ps line step against 12 ps.
     - fatal
     - 7-bit fine code, 127 units, range of at least 1.5 coarse steps.
     - ``line`` bench at every corner (``fine_step_max_ps``,
       ``fine_range_coarse_steps``).
     - partly covered: fine range met at ss and tt; the fine-step rows are open through time-step error of the bench
   * - DR-2
     - L0 carried about 52 fF and the copy output about 10 fF, so the detector
       clock led and the quarter tap locked 11 to 34 ps early.
     - serious
     - Every tap node (L0 to L4, P0) has the same output stage and the same
       load, dummies included.
     - ``loop.quarter_error_ps`` at tt; the ``quarter`` bench at ss and ff is
       not built yet.
     - partly covered: quarter error -5.5 ps (800 MHz) and +2.7 ps (667 MHz) at tt, +3.5 and +2.6 ps at ss; ff gives no figure yet, and the quarter bench is not built
   * - DR-3
     - With the copy always enabled the detector fired on every reference
       edge, overwrote the trial result, and the loop pulled to 2T at ff 667.
     - fatal
     - The copy's run input is the ``sample`` strobe, so the detector fires
       once per controller cycle through the same path as L0.
     - Model scenario with the line between T and 2T; the transistor trial
       bench at ff 667 and ss 800 is not built yet.
     - partly covered: model scenario 3 passes; transistor trials not built
   * - DR-4
     - A launch retimed on a falling edge gave the step T/2 to cross the line,
       and a launch through one flop biased the search by its clock-to-output.
     - fatal
     - Step flop A launches on a rising edge and an identical flop B clocks the
       detector one period later through the gate copy.
     - ``trial`` bench at tt: trial threshold against the free-running
       threshold within 2 fine codes.
     - partly covered: trial offset -1 code at tt; ss and ff windows not found yet
   * - DR-5
     - A lock code at a fine end let a 5% step or a droop force a carry that
       moved the quarter tap by a coarse element with lock high.
     - serious
     - Coarse search at ``fine_offset``, carry moves coarse and fine in one
       update and clears lock.
     - Model scenarios locked near a fine end and through a carry.
     - partly covered: model scenarios 7 and 8 pass; the loop started near a fine end is not run
   * - DR-6
     - A coarse release landing while the segment input is high makes a low
       pulse up to one element wide on the tap.
     - serious
     - Code changes on a fixed reference phase, one coarse element per update,
       and a glitch check. See R2-1, which shows that one fixed phase is not
       enough.
     - Line transient with coarse changes swept over one period at ss 667 and
       ff 800 (not built yet).
     - partly covered: ``line_glitch`` at ss 667 MHz counted no runt on the present cells (scratch run
       ``glitchF-ss``, schematic); ff 800 not run, and no row judges it
   * - DR-7
     - At ss and 800 MHz the right lock is at coarse 0, and a flag taken from
       the search result held lock low.
     - serious
     - ``out_of_range`` only after four votes past a code end, cleared when a
       vote moves back.
     - Model scenarios: ss 800 MHz lock at coarse 0 with the flag low, and
       the cases that cannot succeed at both ends.
     - covered: model scenarios 2 and 4, and the transistor loop at ss 800 MHz locks at coarse 0 with ``out_of_range`` low
   * - DR-8
     - The transistor loop needs 12 to 100 minutes for a settle, and five full
       ISF sweeps took 50 minutes a corner.
     - fatal for the loop rows
     - Time a 20-cycle loop first, preset within 4 codes, two-run form where a
       settle passes 30 minutes, ISF pulses spaced in one transient.
     - CPU time of each bench, recorded in ``doc/loop.md`` and the README.
     - covered: CPU time of each bench in the README
   * - DR-9
     - A 5% step at 667 MHz is 19 to 20 fine codes at ff, more than five
       geared votes cover.
     - moderate
     - Relock budgeted as six votes with overshoot.
     - Model relock at ff and 667 MHz.
     - covered: model relock at ff 667 MHz, 199 cycles

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R2-1
     - An upward carry releases the turn NAND at once when its forward input
       is high, while the return input falls two NAND delays later, so the
       segment output gets a low pulse of about two NAND delays. The safe half
       cycle flips with the parity of the code, so no fixed update phase
       serves every carry.
     - serious
     - Retime the first segment's coarse controls on a reference edge chosen
       by code parity.
     - Upward carries from an odd and an even code on transistors at every
       corner (not built yet).
     - not covered yet: the dip reached 0.64 V on the cell's return node and
       none reached the segment output in one-segment scratch decks at ss and
       ff (``doc/notes/coarse-latch-cost.md``, ``carry_runt`` in
       ``signoff/pending``)
   * - R2-2
     - Tracking follows ripple aliased to a slow drift at the sampled cycle,
       so the other cycles see the ripple shift minus the tracked shift, up to
       twice the fixed-code figure.
     - serious
     - Include tracking in the supply-jitter figure, with ripple near
       multiples of an eighth of the reference frequency.
     - Model run with tracking under ripple (not built yet).
     - not covered yet (``supply_tracking`` in ``signoff/pending``)
   * - R2-3
     - The fine bank loaded L1 to L4 but not L0 or P0, so the taps saw
       different edges and the error moved with the fine code.
     - serious
     - The same fine bank, driven by the same code, on L0 and P0.
     - ``spice/line.spice`` and ``spice/dll_core.spice`` carry the bank on
       every tap node; ``loop.quarter_error_ps``.
     - covered: bank on every tap node; quarter error at tt within 5.5 ps
   * - R2-4
     - Releasing an override resumes tracking from any code, so a line near 2T
       locks with lock high, and a line under T/2 sticks at the lowest code.
     - serious
     - On release the controller checks the restored code with two bracketing
       trials and restarts acquisition when they disagree.
     - Model scenarios releasing from coarse 0 and from coarse 5 at tt
       800 MHz.
     - covered: model scenario 6 and the logic fault ``override_skips_verify``
   * - R2-5
     - With a fine range of 1.5 coarse steps and a lock code at fine 20, a 5%
       step at ff runs past fine 0 and needs a carry.
     - moderate
     - Fine range of at least 1.75 coarse steps at tt and ff, default
       ``fine_offset`` of 27.
     - ``line`` bench (``fine_range_coarse_steps``); model relock from both
       ends of the lock-code range.
     - partly covered: fine range 2.21 (tt) and 2.36 (ff) coarse steps in the model bench, ``fine_offset`` 27, relock from both ends passes; the line bench at ff is still to confirm it
   * - R2-6
     - A carry that moves fine by a per-corner number cannot be built, because
       the chip does not know its corner; with a constant, carries land up to
       20 codes off.
     - moderate
     - One fixed ``CarryFineCodes`` in the RTL for every corner.
     - Model scenario with a drift-driven carry against each corner's line
       model.
     - superseded by DR-38: the controller measures the count of each element
       at its own corner, so no fixed count is needed (``tb_carry``)

Review of the first loop on transistors
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-10
     - The nfet switch and pmos capacitor of the fine unit load rising edges
       far more than falling ones; at ss and 800 MHz the pulse at L4 dies near
       fine 76.
     - fatal
     - A transmission gate onto a 0.42 by 0.28 um pmos capacitor, with a third
       of the units on the tap stage's inner node, so that the stage's pmos to nmos
       ratio drops out of the balance; both stages share that ratio, and the
       line feeds the segments' banks in rotated orders so that the inner
       units' larger steps are spread over the codes. The earlier candidates
       and the chosen one are measured in ``doc/notes/fine-unit-choice.md``.
     - ``fine_bank`` rows ``fine_bank_rise_monotonic``,
       ``fine_bank_fall_monotonic`` and ``fine_bank_mismatch`` at every corner;
       ``line`` row ``line_pulse_width`` (``benches/line.sp``, both phases at
       the codes of ``doc/line.md`` under 800 MHz); the model's pulse-loss
       check.
     - covered on the schematic, on the segment where it sits since DR-35
       (``doc/line.md``)
   * - DR-11
     - 8 fF on a tap node that carries a 127-unit spine; the least delay at ss
       had 52 ps of margin.
     - serious
     - Wire estimates with reasons for every node (22 fF on a tap node from
       the bank spine and the routes to its loads, ``doc/line.md``); a 5/2.5
       and 16/8 um tap stage and 2.5 um NANDs in cell 0 bring the line under
       1000 ps at ss with those loads.
     - ``line`` at ss (``line.delay_min_ps``); the one-segment budget
       (``make segment-budget``); ``segment`` extracted, when drawn.
     - covered on the schematic: 960.2 ps at ss (line bench, scratch run
       ``lineF-ss``); the extracted segment is still to come
   * - DR-12
     - ``tran 50p ... 200p`` with trtol 7 put a stage delay 14 ps early and a
       unit step 10 to 30% off.
     - serious
     - trtol 1, reltol 1e-4, 10 ps maximum step, with the halving check
       recorded.
     - ``doc/notes/line-bench-numerics.md`` (line at tt and ss);
       ``doc/notes/loop-convergence.md``.
     - partly covered: the line check is recorded; the loop's timing figures
       still come from a 25 ps step without a halving check
   * - DR-13
     - Step flop B had no dummy load in the core, so A rose 4.2 ps after B at
       ss.
     - moderate
     - Dummy flop input on B in ``dll_core``.
     - ``trial`` bench at tt (``trial.trial_offset_codes``).
     - partly covered: ss and ff trials are open (``trial_corners``)
   * - DR-14
     - The loop's finish flag fell while every code driver switched, and the ff
       run ended in a convergence failure.
     - serious
     - A stop on the falling ``clk_div`` edge still ended both tt runs in a
       convergence message, so the loop deck has no stop and runs its full
       52 controller cycles; any ``doAnalyses`` message is an error of the
       bench (``doc/notes/loop-stop-iterlim.md``).
     - ``loop`` at tt (``lock_typical``); at ff with the two-run form.
     - partly covered: tt runs to full length in the sign-off; ss and ff wait
       for the two-run form (``lock_corners`` in ``signoff/pending``)
   * - DR-15
     - A reset of one clock domain alone dropped host settings.
     - serious
     - Host fields resent after either reset.
     - Model scenario 9 ``domain_reset``; ``tb_loop`` resets of each domain.
     - covered
   * - DR-16
     - An override moved the coarse code several elements in one edge while
       the line ran.
     - serious
     - One coarse element a controller cycle; the model's coarse-jump check is
       always on.
     - Model scenario 6 (overrides to coarse 5, 9 and 0); ``tb_loop``
       coarse-step check.
     - covered
   * - DR-17
     - Lock stayed high with the reference stopped.
     - serious
     - See DR-33.
     - Model scenario 10 ``ref_stop``; ``tb_loop`` ``stop_reference``.
     - covered
   * - DR-18
     - Lock stayed high for one cycle after tracking was left.
     - moderate
     - Lock from the next state; the restart test waits for lock to fall.
     - ``tb_loop`` lock check outside tracking; model check in trials.
     - covered
   * - DR-19
     - ``out_of_range`` stayed set outside tracking.
     - moderate
     - Cleared when tracking is left.
     - ``tb_loop``.
     - covered
   * - DR-20
     - The reset test could not see unknown control flops.
     - moderate
     - Reset test on the synthesised netlist as well.
     - ``tests/rtl/run.sh``; the deletion of the ``host_ack`` reset gives 160
       unknown outputs there (``tests/cases/logic/host_ack_no_reset.patch``).
     - covered
   * - DR-21
     - The model could not show pulse loss: one delay for both edges, a
       2.5 ps detector aperture, one divider delay.
     - moderate
     - Rise and fall equations with a pulse-loss check, the aperture from a
       0.5 ps sweep in both directions, a delay for each divider output.
     - ``model`` at every corner; ``tests/test_model_pulse.py``.
     - covered; the check now fails the relock cases from the high end of the
       lock window at tt (DR-10)
   * - DR-22
     - The logic bench read committed ss and ff parameters.
     - serious
     - The ss and ff cases run in the ``model`` bench at their corner, on the
       parameters measured in that run; ``model/corners`` is gone.
     - ``model.scenario_failures`` at every corner.
     - partly covered: the row is open (``signoff/pending``)
   * - DR-23
     - Tests missed the code that prints the figures.
     - serious
     - Known-answer tests of the worst-case picks, the trial offset sign and
       the supply figures; block decks, the line and the glitch bench measured
       in python.
     - ``tests/test_model_bench.py``, ``test_trial.py``, ``test_supply.py``,
       ``test_block_measure.py``, ``test_line_measure.py``,
       ``test_line_glitch_measure.py``.
     - partly covered: the tests of ``locked`` and the quarter window went
       out with the withdrawn loop bench form
   * - DR-24
     - CI did not fit a smaller machine.
     - serious
     - ``-j`` from cores and memory (``.ci/jobs``), a cost table of every run
       (``benches/run_cost.py``), the line sweep of every code as a make target.
     - CI's log.
     - covered by the run cost table in CI's log
   * - DR-25
     - ``pip install`` into the system python3 is refused on Debian.
     - serious
     - A venv under ``build/`` made from ``/usr/bin/python3``.
     - ``.ci/run`` checks that ``python3`` is the venv's.
     - covered
   * - DR-26
     - The supply bench ran at 800 MHz only, two ripple frequencies at ss and
       ff, code drivers on a quiet supply.
     - serious
     - 667 and 800 MHz, three ripple frequencies at every corner, code drivers
       on the stage's supply branch.
     - ``supply`` at every corner.
     - not covered yet: built on the withdrawn fine unit and failed at ff on a
       widened switch; the bench is back at 800 MHz (``supply_reach`` in
       ``signoff/pending``)
   * - DR-27
     - The README's figures mixed code states.
     - moderate
     - The README names the run and commit of its figures.
     - README.
     - covered
   * - DR-28
     - The first run decision after a trial read late.
     - moderate
     - The first run decision after any trial is dropped; a model case whose
       override lands near the lock code.
     - ``tb_loop`` first-vote timing; model scenario 11 ``override_near``.
     - covered
   * - DR-29
     - ``clk_div`` and ``early`` drove only the bridges in the loop deck.
     - moderate
     - Loaded as in the trial bench.
     - ``loop``.
     - not covered yet: went out with the withdrawn loop bench form
       (``doc/loop.md``)

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-30
     - The CI budget did not add up, and a four-device unit takes a loop deck
       near 5 GB.
     - serious
     - ``-j`` from memory, the two-run loop form at ss and ff, device count as
       a criterion (the four-device unit took 5.3 GB and was withdrawn).
     - CI's log.
     - partly covered: ``-j`` from memory and the run cost table are in; the
       two-run loop form went out with the withdrawn bench
   * - DR-31
     - The agreement row had no defined stimulus.
     - serious
     - Codes preset one coarse element above lock, released through the hold
       path.
     - ``agreement`` bench.
     - not covered yet (``agreement`` in ``signoff/pending``)
   * - DR-32
     - The least delay at ss does not close with a switched pair.
     - serious
     - Itemised ss budget from a committed one-segment deck
       (``benches/segment_budget.sp``, ``doc/line.md``), fine-0 cost of each
       unit candidate measured (``doc/notes/fine-unit-choice.md``).
     - ``line`` at ss; ``make segment-budget``.
     - covered on the schematic: four segments of the budget come to 960.6 ps
       against 960.2 ps on the line bench
   * - DR-33
     - Qualifying lock by ``ref_alive`` did not fix DR-17.
     - serious
     - A lost reference latched in ``cfg_clk``, synchronised into ``clk_div``,
       where it drops lock and counts a loss; restart with hold clear, track
       without trials with hold set; lock again after two reversals. The
       timeout is 64 ``cfg_clk`` cycles for a host clock of 10 to 100 MHz.
     - Model scenario 10 ``ref_stop`` (lock port and STATUS).
     - covered
   * - DR-34
     - Nothing timed the falling quarter edge.
     - serious
     - A row of the project's own for the falling quarter edge.
     - ``loop.quarter_fall_error_ps``.
     - not covered yet: the row stands, the present loop bench does not time
       that edge, and the quarter bench put it 56 to 66 ps early at tt
       (``quarter_fall`` in ``signoff/pending``)

Review of the corners work
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-35
     - At ss, 800 MHz, coarse 0, fine 127 the high phase at L4 grew to 67.5%
       and the low phase collapsed, while the ``fine_bank`` bench, which drove
       the stage from a source, showed the increments within 7%.
     - fatal
     - Balance judged on one segment where it sits (``fine_bank`` bench);
       ``entry_cell`` and a taper in cells 1 and 2, one inner unit in five
       (``doc/notes/segment-edge-balance.md``); the pulse row holds both
       phases.
     - ``fine_bank`` rows and ``segment_fall_rise`` (``segment_lock`` bench);
       ``line_pulse_width`` on
       ``line.phase_min_pct``.
     - covered on the schematic: see ``doc/line.md`` for the runs
   * - DR-36
     - The falling quarter edge came 27 to 32 ps late in the tt 800 MHz loop.
     - serious
     - As DR-35, and the loop times the falling quarter edge
       (``loop.quarter_fall_error_ps``).
     - ``quarter_fall`` in ``loop`` at tt; ss and ff wait for the two-run
       loop form.
     - partly covered: timed at tt (``doc/loop.md``), ss and ff not run
       (``quarter_fall`` in ``signoff/pending``)
   * - DR-37
     - The core took the complement of the controller's outputs, and the loop
       bench inverted them ideally.
     - fatal
     - ``code_driver`` gives the true control from its second stage; the core's
       ports carry true codes; no bench inverts.
     - ``loop`` at tt with no inversion.
     - covered: the loop locks at tt with the true controls (``doc/loop.md``)
   * - DR-38
     - A coarse carry by a fixed 60 codes moves the quarter tap 20 to 56 ps.
     - serious
     - Carry by the count measured for that element, model of each element, a
       carry row. The controller measures the count with a second fine search
       at the adjacent coarse code, keeps one for each element, learns it again
       after every carry, and falls back to the last count or
       ``CarryCodesDefault`` where it has none (``doc/loop.md``).
     - Controller: ``tb_carry`` cases ``upper``, ``lower``, ``no_neighbour``
       and ``override_start`` and the drift of ``tb_loop`` in
       ``tests/rtl/run.sh``. Line: ``carry_jump`` in ``model``, a drift case
       across -40 to 125 C at every corner and both frequencies, each coarse
       element's step measured in the same run.
     - covered in the model and the Icarus tests: ``carry_jump`` is met at
       every corner and frequency, 2.2 to 11.2 ps, where the fixed count had
       given 25.8 to 36.3 ps (runs ``int-model-CORNER`` and
       ``model-band-CORNER-FREQ``, ``doc/model.md``); a carry after a preset
       or override start moves by ``CarryCodesDefault`` and is in no model case
       (``carry_default_count`` in ``signoff/pending``); the carry's transient
       on transistors belongs to ``line_glitch``
   * - DR-39
     - The gate's run select switched inside a reference pulse and left a
       sliver at L0.
     - serious
     - The gate and its copy pass ``run`` and ``trial`` through latches open
       only while ref is low; the model does the same.
     - ``model`` lock cases at 667, 700, 733, 767 and 800 MHz at every
       corner; ``logic`` at tt.
     - covered in the model: every band case passed at the three corners in
       the runs ``model-band-CORNER-FREQ`` and ``int-model-CORNER``
       (``doc/model.md``); the model's
       latch has no setup window, so a select that races the rising ref
       edge is not shown by it (``gate_select_race`` in
       ``signoff/pending``)
   * - DR-40
     - A second reference stop soon after the first is missed.
     - serious
     - Each silence as a toggle event, the lock port gated by the cfg-side
       latch.
     - ``tb_lost_ref`` cases ``stop_8us``, ``double_stop`` (12, 25, 37 and 50
       controller cycles, return 10% slower; at 12 the second stop begins
       before the first is answered), ``domain_reset`` and
       ``fast_host`` (cfg_clk 100 MHz, clk_div 83 MHz) in
       ``tests/rtl/run.sh``; ``silent_limit_127.patch`` must fail
       ``stop_8us`` (``tests/test_logic_bench.py``); model scenario 12 in
       ``logic``.
     - covered: the Icarus tests, and scenario 12 of the loop model in the
       ``logic`` bench at tt (model)
   * - DR-41
     - The loop bench's decisions were untested, and the loop had evidence at
       tt only.
     - serious
     - Decisions in the tested measurer, the two-run form at every corner.
     - tests; ``lock_corners``.
     - partly covered: the falling quarter edge is in the tested measurer; the
       rest is not built (``lock_corners`` in ``signoff/pending``)
   * - DR-42
     - The supply figures were taken at codes where the loop does not lock.
     - serious
     - Codes from the controller's search rule, drivers on the stage's branch.
     - ``supply`` at every corner.
     - not covered yet (``supply_reach`` in ``signoff/pending``)
   * - DR-43
     - Power left out the controller.
     - serious
     - The controller's power from the routed netlist, lock at the lowest fine
       code that keeps 20 codes below.
     - ``power`` with the controller.
     - partly covered: ``fine_offset`` resets to 22, so the lock lands between
       22 and about 106; the controller's power is not counted yet
   * - DR-44
     - Unmet parts stood outside the pending list.
     - serious
     - List each or build it.
     - ``signoff/pending`` read against the configuration.
     - partly covered: the line and segment rows are in the sign-off; the
       other items stand in ``signoff/pending``
   * - DR-45
     - The every-code sweep could not finish, and the CI budget did not close.
     - serious
     - Fine rows from the codes that cover each unit kind at both ends and the
       middle in CI; the sweep as four decks outside CI.
     - ``line`` (``fine_step``, ``fine_monotonic``); ``make line-sweep``.
     - partly covered: the fine rows run in CI; the sweep of every code ran
       once at ss, tt and ff on the present cells, every step positive on both
       edges, at most 6.80 ps, least high and low time 47.3% (``doc/line.md``);
       the CI budget is not closed: a clean-clone ``.ci/run`` on ae66483 (not kept) took
       8061 s on this machine, and on f159fa9, with the fine bank bench split,
       6159 s, over the 90-minute aim (``doc/notes/ci-time.md``)
   * - DR-46
     - README figures belonged to withdrawn cells.
     - moderate
     - Every figure from a named run on the present cells.
     - README.
     - covered: every README figure names its run, the clean-clone
       ``.ci/run`` of f159fa9 for most
   * - DR-47
     - Coarse element 0 was 453 ps against a mean of 379 ps at tt, so tt
       800 MHz locked at fine 100.
     - serious
     - Cells 1 and 2 taper towards ``entry_cell``; ``fine_offset`` resets to
       22; a row holds every element within 10% of the mean.
     - ``line`` (``coarse_element_match``).
     - covered on the schematic: see ``doc/line.md``
   * - DR-48
     - The agreement stimulus sat on the harmonic boundary at ss.
     - serious
     - A line error of about a third of a period.
     - ``agreement``.
     - not covered yet (``agreement`` in ``signoff/pending``)
   * - DR-49
     - The CI budget did not close on measured runs.
     - serious
     - Budget from measured runs, the biggest runs first.
     - CI's cost table.
     - partly covered: the cost table is printed; the line bench now takes 30
       to 36 CPU minutes a corner, above its 70 CPU minutes for three
   * - DR-50
     - The falling-edge budget did not close at 10 ps rise less fall a
       segment.
     - serious
     - Fall less rise within 5 ps a segment over the lock range, coarse path
       included.
     - ``segment_lock`` (``segment_fall_rise``).
     - covered on the schematic at the coarse codes where the search stops;
       coarse 2 at tt, outside its lock range, reaches 6.2 ps
   * - DR-51
     - Code wires change at no fixed phase, and the DR-40 toggle needs a common
       reset.
     - serious
     - Coarse controls retimed inside the core, ``line_glitch`` rows.
     - ``line_glitch``; the common reset of the toggle by ``tb_lost_ref``
       case ``domain_reset``.
     - the toggle's reset covered in the Icarus tests; the coarse controls are
       not retimed: a latch in each element met the glitch rows at ss and ff
       but cost 1 GB a line deck and moved the quarter tap by -130 ps for a
       cycle through a carry, so it is not on the line
       (``doc/notes/coarse-latch-cost.md``, ``carry_runt`` in
       ``signoff/pending``)
   * - DR-52
     - ``make lock-typical`` ran 54 minutes and ended in an error.
     - serious
     - The two-run form at tt within 10 minutes, ending with its table.
     - The first command in a fresh clone.
     - not covered yet
