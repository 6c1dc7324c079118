Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below is a failing case worked from the kit's
models and Liberty tables with no simulation, the fix that went into the plan, and the test
or run that covers it now. A second reading of the plan, also without simulation, added the
cases R2-1 to R2-6. The later reviews read the cells, benches, records and runs of the design as
it grew and added DR-10 to DR-66.

The statuses follow the tree of commit 28883d1 and its clean-clone CI. Every figure in them names its run and whether it
comes from the model or the schematic, since no block is drawn yet.

Status words: *covered* means the named test or run is in CI (the sign-off configuration or
``make test``) and passes or meets its row, *partly covered* means some of the named runs exist,
*not covered yet* means the run is still to be built and the item stands in
``signoff/pending``.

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
     - covered: ``line`` at ss is in the sign-off, 948.88 ps against 1125 (run ``line-ss`` of
       a1773c4, schematic). ``loop`` at ss 800 MHz locks at coarse 0 in the two-run form (run
       ``two-ss800`` of c3b78cc, model and schematic).
   * - DR-1b
     - With 63 fine units a coarse step of 185 ps at ss needs 3.7 ps units, a
       14.7 ps line step against 12 ps.
     - fatal
     - 7-bit fine code, 127 units, range of at least 1.5 coarse steps.
     - ``line`` bench at every corner (``fine_step_max_ps``,
       ``fine_range_coarse_steps``).
     - partly covered: met at tt and ss, ``fine_step_max_ps`` 5.94 and 6.95 ps,
       ``fine_range_coarse_steps`` 1.567 and 1.454 (runs ``line-tt`` of 8cc3489 and ``line-ss`` of
       a1773c4, schematic). ff runs first in the clean-clone CI of 15ec327.
   * - DR-2
     - L0 carried about 52 fF and the copy output about 10 fF, so the detector
       clock led and the quarter tap locked 11 to 34 ps early.
     - serious
     - Every tap node (L0 to L4, P0) has the same output stage and the same
       load, dummies included.
     - ``loop.quarter_error_ps`` at tt; the ``quarter`` bench at ss and ff.
     - partly covered: ``loop`` gives ``quarter_error_ps`` within 5 ps at every corner and both
       frequencies (clean-clone CI of 28883d1, schematic, reduced core). ``quarter`` runs in the
       sign-off at tt only; at zero mismatch its reduced deck gave -1.89 / -0.90 ps at ss 800 / 667
       MHz and +0.56 ps at ff 667 MHz outside the sign-off, with no lock code at ff 800 MHz yet.
   * - DR-3
     - With the copy always enabled the detector fired on every reference
       edge, overwrote the trial result, and the loop pulled to 2T at ff 667.
     - fatal
     - The copy's run input is the ``sample`` strobe, so the detector fires
       once per controller cycle through the same path as L0.
     - Model scenario with the line between T and 2T; the transistor trial
       bench at ff 667 and ss 800 is not built yet.
     - partly covered: the model case passes in the sign-off (``scenario_failures`` 0, runs
       ``int-model-CORNER`` of 197e432, model). The transistor trials near T, 1.5T and 1.9T are not
       built (``trial_corners`` in ``signoff/pending``).
   * - DR-4
     - A launch retimed on a falling edge gave the step T/2 to cross the line,
       and a launch through one flop biased the search by its clock-to-output.
     - fatal
     - Step flop A launches on a rising edge and an identical flop B clocks the
       detector one period later through the gate copy.
     - ``trial`` bench at tt: trial threshold against the free-running
       threshold within 2 fine codes.
     - covered: ``trial`` runs in the sign-off on the reduced core at ss, tt and ff,
       ``trial_offset_codes`` -1, 0 and -1 at 800 MHz (clean-clone CI of 28883d1, schematic).
   * - DR-5
     - A lock code at a fine end let a 5% step or a droop force a carry that
       moved the quarter tap by a coarse element with lock high.
     - serious
     - Coarse search at ``fine_offset``, carry moves coarse and fine in one
       update and clears lock.
     - Model scenarios locked near a fine end and through a carry.
     - partly covered: the model cases near a fine end and through a carry pass at every corner in
       the sign-off (runs ``int-model-CORNER`` of 197e432, model). The loop started near a fine end
       has not run on transistors.
   * - DR-6
     - A coarse release landing while the segment input is high makes a low
       pulse up to one element wide on the tap.
     - serious
     - Code changes on a fixed reference phase, one coarse element per update,
       and a glitch check. See R2-1, which shows that one fixed phase is not
       enough.
     - ``line_glitch``, coarse changes swept over one period at ss 667 and
       ff 800 MHz.
     - partly covered: at ss 667 MHz the bench counted no extra edge and no runt on the present
       cells (scratch run ``glitchF-ss``, schematic). It has no row, so the sign-off does not run
       it, and ff 800 MHz has not run (``carry_runt`` in ``signoff/pending``).
   * - DR-7
     - At ss and 800 MHz the right lock is at coarse 0, and a flag taken from
       the search result held lock low.
     - serious
     - ``out_of_range`` only after four votes past a code end, cleared when a
       vote moves back.
     - Model scenarios: ss 800 MHz lock at coarse 0 with the flag low, and
       the cases that cannot succeed at both ends.
     - covered: both model cases pass at every corner in the sign-off (``scenario_failures`` 0, runs
       ``int-model-CORNER`` of 197e432, model).
   * - DR-8
     - The transistor loop needs 12 to 100 minutes for a settle, and five full
       ISF sweeps took 50 minutes a corner.
     - fatal for the loop rows
     - Time a 20-cycle loop first, preset within 4 codes, two-run form where a
       settle passes 30 minutes, ISF pulses spaced in one transient.
     - CPU time of each bench, recorded in ``doc/loop.md`` and the README.
     - covered: the loop takes the two-run form at every corner in the sign-off on the reduced core,
       CI's cost table prints every run, and the README's cost table comes from the clean-clone CI
       of 28883d1. That CI is still over its time aim (``ci_time`` in ``signoff/pending``).
   * - DR-9
     - A 5% step at 667 MHz is 19 to 20 fine codes at ff, more than five
       geared votes cover.
     - moderate
     - Relock budgeted as six votes with overshoot.
     - Model relock at ff and 667 MHz.
     - covered: the model's worst relock at ff is 367 cycles at 667 MHz against 400, in the sign-off
       (run ``int-model-ff_n40C_1v89`` of 197e432, model).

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
     - not covered yet: no update window or retimed coarse control is built. In one-segment scratch
       decks the return node dipped to 0.64 V at ff with no runt at the segment output
       (``doc/notes/coarse-latch-cost.md``, ``carry_runt`` in ``signoff/pending``).
   * - R2-2
     - Tracking follows ripple aliased to a slow drift at the sampled cycle,
       so the other cycles see the ripple shift minus the tracked shift, up to
       twice the fixed-code figure.
     - serious
     - Include tracking in the supply-jitter figure, with ripple near
       multiples of an eighth of the reference frequency.
     - Model run with tracking under ripple (not built yet).
     - not covered yet: the model run with tracking under ripple is not built (``supply_tracking``
       in ``signoff/pending``).
   * - R2-3
     - The fine bank loaded L1 to L4 but not L0 or P0, so the taps saw
       different edges and the error moved with the fine code.
     - serious
     - The same fine bank, driven by the same code, on L0 and P0.
     - ``spice/line.spice`` and ``spice/dll_core.spice`` carry the bank on
       every tap node; ``loop.quarter_error_ps``.
     - covered: every tap node carries the bank in both netlists, and ``loop.quarter_error_ps`` is
       in the sign-off, -0.67 and +1.47 ps at tt 800 and 667 MHz (runs ``two-tt800``, ``two-tt667``
       of c3b78cc, schematic).
   * - R2-4
     - Releasing an override resumes tracking from any code, so a line near 2T
       locks with lock high, and a line under T/2 sticks at the lowest code.
     - serious
     - On release the controller checks the restored code with two bracketing
       trials and restarts acquisition when they disagree.
     - Model scenarios releasing from coarse 0 and from coarse 5 at tt
       800 MHz.
     - covered: scenario 6 runs in the sign-off's ``logic`` bench (``logic.failures`` 0 in the
       clean-clone CI of 5d7e9e2, model), and the fault ``override_skips_verify`` must fail
       ``logic_bench`` there.
   * - R2-5
     - With a fine range of 1.5 coarse steps and a lock code at fine 20, a 5%
       step at ff runs past fine 0 and needs a carry.
     - moderate
     - Fine range of at least 1.75 coarse steps at tt and ff, default
       ``fine_offset`` of 27.
     - ``line`` bench (``fine_range_coarse_steps``); model relock from both
       ends of the lock-code range.
     - partly covered: ``fine_range_coarse_steps`` is 1.567 at tt and 1.454 at ss, under the fix's
       1.75 (runs ``line-tt`` of 8cc3489, ``line-ss`` of a1773c4, schematic), and ``fine_offset`` is
       22. The model's relock from both ends passes (runs ``int-model-CORNER`` of 197e432, model).
   * - R2-6
     - A carry that moves fine by a per-corner number cannot be built, because
       the chip does not know its corner; with a constant, carries land up to
       20 codes off.
     - moderate
     - One fixed ``CarryFineCodes`` in the RTL for every corner.
     - Model scenario with a drift-driven carry against each corner's line
       model.
     - superseded by DR-38: the controller measures each element's count at its own corner
       (``tb_carry`` in ``make test``), and without a count it carries by ``CarryCodesDefault``
       (DR-61).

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
     - partly covered: the ``fine_bank`` rows are met at every corner (clean-clone CI of f159fa9)
       and ``line_pulse_width`` at tt and ss (runs ``line-tt`` of 8cc3489, ``line-ss`` of a1773c4),
       schematic. ff on the present line bench runs first in the clean-clone CI of 15ec327.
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
     - partly covered: ``line.delay_min_ps`` is 948.88 ps at ss against the fix's 1000 (run
       ``line-ss`` of a1773c4, schematic), and ``make segment-budget`` gives 949.0 ps for four
       segments (cells of 16aa91b, schematic). No segment is drawn yet (``segment_layout``).
   * - DR-12
     - ``tran 50p ... 200p`` with trtol 7 put a stage delay 14 ps early and a
       unit step 10 to 30% off.
     - serious
     - trtol 1, reltol 1e-4, 10 ps maximum step, with the halving check
       recorded.
     - ``doc/notes/line-bench-numerics.md`` (line at tt and ss);
       ``doc/notes/loop-convergence.md``.
     - partly covered: the line bench and the loop's transistor run use a 5 ps step, trtol 1 and
       reltol 1e-4 in the sign-off, the loop without bypass. The supply sweeps still run at 6.25 ps
       with default tolerances and no halving check (``supply_reach`` in ``signoff/pending``).
   * - DR-13
     - Step flop B had no dummy load in the core, so A rose 4.2 ps after B at
       ss.
     - moderate
     - Dummy flop input on B in ``dll_core``.
     - ``trial`` bench at tt (``trial.trial_offset_codes``).
     - covered: with the dummy in ``dll_core`` the trial gives ``trial_offset_codes`` -1, 0 and -1
       at ss, tt and ff (clean-clone CI of 28883d1, schematic, reduced core).
   * - DR-14
     - The loop's finish flag fell while every code driver switched, and the ff
       run ended in a convergence failure.
     - serious
     - A stop on the falling ``clk_div`` edge still ended both tt runs in a
       convergence message, so the loop deck has no stop and runs its full
       52 controller cycles; any ``doAnalyses`` message is an error of the
       bench (``doc/notes/loop-stop-iterlim.md``).
     - ``loop`` in the two-run form at every corner and frequency.
     - partly covered: any convergence message fails the two-run form, and runs ``two-tt667``,
       ``two-tt800``, ``two-ss800`` and ``two-ff800`` of c3b78cc ran to their end (schematic). ss
       and ff at 667 MHz run first in the clean-clone CI of 15ec327.
   * - DR-15
     - A reset of one clock domain alone dropped host settings.
     - serious
     - Host fields resent after either reset.
     - Model scenario 9 ``domain_reset``; ``tb_loop`` resets of each domain.
     - covered: scenario 9 in the sign-off's ``logic`` bench (model) and the ``tb_loop`` resets in
       ``make test``.
   * - DR-16
     - An override moved the coarse code several elements in one edge while
       the line ran.
     - serious
     - One coarse element a controller cycle; the model's coarse-jump check is
       always on.
     - Model scenario 6 (overrides to coarse 5, 9 and 0); ``tb_loop``
       coarse-step check.
     - covered: scenario 6 with the coarse-jump check on, in the sign-off's ``logic`` bench (model),
       and the ``tb_loop`` coarse-step check in ``make test``.
   * - DR-17
     - Lock stayed high with the reference stopped.
     - serious
     - See DR-33.
     - Model scenario 10 ``ref_stop``; ``tb_loop`` ``stop_reference``.
     - covered: scenario 10 in the sign-off's ``logic`` bench (model) and ``stop_reference`` of
       ``tb_loop`` in ``make test``. The lock port with cfg_clk stopped is DR-59.
   * - DR-18
     - Lock stayed high for one cycle after tracking was left.
     - moderate
     - Lock from the next state; the restart test waits for lock to fall.
     - ``tb_loop`` lock check outside tracking; model check in trials.
     - covered: the ``tb_loop`` lock check in ``make test`` and the model's trial check in the
       sign-off (model).
   * - DR-19
     - ``out_of_range`` stayed set outside tracking.
     - moderate
     - Cleared when tracking is left.
     - ``tb_loop``.
     - covered: ``tb_loop`` in ``make test``.
   * - DR-20
     - The reset test could not see unknown control flops.
     - moderate
     - Reset test on the synthesised netlist as well.
     - ``tests/rtl/run.sh``; the deletion of the ``host_ack`` reset gives 160
       unknown outputs there (``tests/cases/logic/host_ack_no_reset.patch``).
     - covered: the reset test on the synthesised netlist runs in ``make test``, where the
       ``host_ack`` deletion must fail it, and ``logic_reset`` is met in the sign-off (clean-clone
       CI of f159fa9).
   * - DR-21
     - The model could not show pulse loss: one delay for both edges, a
       2.5 ps detector aperture, one divider delay.
     - moderate
     - Rise and fall equations with a pulse-loss check, the aperture from a
       0.5 ps sweep in both directions, a delay for each divider output.
     - ``model`` at every corner; ``tests/test_model_pulse.py``.
     - covered: the model bench runs at every corner in the sign-off with its pulse-loss check (runs
       ``int-model-CORNER`` of 197e432, model), and ``tests/test_model_pulse.py`` runs in
       ``make test``.
   * - DR-22
     - The logic bench read committed ss and ff parameters.
     - serious
     - The ss and ff cases run in the ``model`` bench at their corner, on the
       parameters measured in that run; ``model/corners`` is gone.
     - ``model.scenario_failures`` at every corner.
     - covered: ``scenario_failures`` is a row of the sign-off, 0 at every corner and frequency
       (runs ``int-model-CORNER`` of 197e432, model).
   * - DR-23
     - Tests missed the code that prints the figures.
     - serious
     - Known-answer tests of the worst-case picks, the trial offset sign and
       the supply figures; block decks, the line and the glitch bench measured
       in python.
     - ``tests/test_model_bench.py``, ``test_trial.py``, ``test_supply.py``,
       ``test_block_measure.py``, ``test_line_measure.py``,
       ``test_line_glitch_measure.py``.
     - covered: the named tests run in ``make test``, with ``tests/test_loop_measure.py``, whose
       mutation cases fail the divider count, the move toward the decision and the decision against
       L4 less P0 of ``benches/loop_measure.py``.
   * - DR-24
     - CI did not fit a smaller machine.
     - serious
     - ``-j`` from cores and memory (``.ci/jobs``), a cost table of every run
       (``benches/run_cost.py``), the line sweep of every code as a make target.
     - CI's log.
     - covered: ``.ci/jobs`` takes ``-j`` from cores and memory (``tests/test_ci_jobs.py``), and
       CI's log prints the cost table of every run. The decks that draw only the code wires which
       switch (``doc/notes/ci-time.md``) let eight runs go at once on 23 GB.
   * - DR-25
     - ``pip install`` into the system python3 is refused on Debian.
     - serious
     - A venv under ``build/`` made from ``/usr/bin/python3``.
     - ``.ci/run`` checks that ``python3`` is the venv's.
     - covered: ``.ci/run`` stops unless ``python3`` is the venv's.
   * - DR-26
     - The supply bench ran at 800 MHz only, two ripple frequencies at ss and
       ff, code drivers on a quiet supply.
     - serious
     - 667 and 800 MHz, three ripple frequencies at every corner, code drivers
       on the stage's supply branch.
     - ``supply`` at every corner.
     - partly covered: ``supply`` runs in the sign-off with the code drivers on the stage branches
       and met every binding row at the three corners (runs ``supply-final-CORNER`` of 93a9f6e,
       schematic). It runs at 800 MHz only (``supply_reach`` in ``signoff/pending``).
   * - DR-27
     - The README's figures mixed code states.
     - moderate
     - The README names the run and commit of its figures.
     - README.
     - partly covered: the README names the run and commit of every figure, but those runs
       (clean-clone CI of f159fa9 and 5d7e9e2) predate the line, loop, supply and quarter forms of
       15ec327.
   * - DR-28
     - The first run decision after a trial read late.
     - moderate
     - The first run decision after any trial is dropped; a model case whose
       override lands near the lock code.
     - ``tb_loop`` first-vote timing; model scenario 11 ``override_near``.
     - covered: the ``tb_loop`` first-vote timing in ``make test`` and scenario 11 in the sign-off's
       ``logic`` bench (model).
   * - DR-29
     - ``clk_div`` and ``early`` drove only the bridges in the loop deck.
     - moderate
     - Loaded as in the trial bench.
     - ``loop``.
     - covered: in the two-run loop deck ``clk_div`` carries 5 fF and ``early`` drives a kit flop's
       D pin, as in the trial bench (``doc/loop.md``), and the bench is in the sign-off.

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
     - partly covered: ``-j`` from memory, the cost table and the two-run loop at every corner are
       in the sign-off, and ``locked`` is 1 at all six points (clean-clone CI of 28883d1, schematic,
       reduced core). CI is still over its time aim (``ci_time``).
   * - DR-31
     - The agreement row had no defined stimulus.
     - serious
     - Codes preset one coarse element above lock, released through the hold
       path.
     - ``agreement`` bench.
     - not covered yet: the bench is built (``make agreement``) but not in the sign-off, at about 85
       CPU minutes a run. At tt 800 MHz the transistors did not lock within 288 cycles (schematic),
       and ss and ff have not run (``model_agreement`` in ``signoff/pending``).
   * - DR-32
     - The least delay at ss does not close with a switched pair.
     - serious
     - Itemised ss budget from a committed one-segment deck
       (``benches/segment_budget.sp``, ``doc/line.md``), fine-0 cost of each
       unit candidate measured (``doc/notes/fine-unit-choice.md``).
     - ``line`` at ss; ``make segment-budget``.
     - partly covered: ``line`` at ss is in the sign-off, 948.88 ps (run ``line-ss`` of a1773c4,
       schematic). ``make segment-budget`` is outside CI, and its four segments give 949.0 ps (cells
       of 16aa91b, schematic).
   * - DR-33
     - Qualifying lock by ``ref_alive`` did not fix DR-17.
     - serious
     - A lost reference latched in ``cfg_clk``, synchronised into ``clk_div``,
       where it drops lock and counts a loss; restart with hold clear, track
       without trials with hold set; lock again after two reversals. The
       timeout is 64 ``cfg_clk`` cycles for a host clock of 10 to 100 MHz.
     - Model scenario 10 ``ref_stop`` (lock port and STATUS).
     - covered: scenario 10 in the sign-off's ``logic`` bench checks the lock port and STATUS
       (model), and ``tb_lost_ref`` runs in ``make test``.
   * - DR-34
     - Nothing timed the falling quarter edge.
     - serious
     - A row of the project's own for the falling quarter edge.
     - ``loop.quarter_fall_error_ps``.
     - partly covered: the two-run loop times the falling edge, +4.22 and -1.76 ps at tt 667 and 800
       MHz, -5.91 at ss 800 and -5.55 at ff 800 (runs ``two-*`` of c3b78cc, schematic). ss and ff at
       667 MHz run first in the clean-clone CI of 15ec327.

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
     - partly covered: ``line_pulse_width`` is met at tt and ss (runs ``line-tt`` of 8cc3489,
       ``line-ss`` of a1773c4) and the ``fine_bank`` rows at every corner (clean-clone CI of
       f159fa9), schematic. ``segment_fall_rise`` misses at ff (DR-50).
   * - DR-36
     - The falling quarter edge came 27 to 32 ps late in the tt 800 MHz loop.
     - serious
     - As DR-35, and the loop times the falling quarter edge
       (``loop.quarter_fall_error_ps``).
     - ``quarter_fall`` in ``loop`` at every corner and frequency.
     - partly covered: ``quarter_fall`` is within 6 ps at tt 667 and 800 MHz, ss 800 and ff 800 MHz
       in the two-run loop (runs ``two-*`` of c3b78cc, schematic). ss and ff at 667 MHz run first in
       the clean-clone CI of 15ec327.
   * - DR-37
     - The core took the complement of the controller's outputs, and the loop
       bench inverted them ideally.
     - fatal
     - ``code_driver`` gives the true control from its second stage; the core's
       ports carry true codes; no bench inverts.
     - ``loop`` at tt with no inversion.
     - covered: no bench inverts the controls, and the sign-off's two-run loop keeps lock at tt 667
       and 800 MHz and at ss 800 MHz (runs ``two-tt667``, ``two-tt800``, ``two-ss800`` of c3b78cc,
       schematic).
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
     - covered in the model and the Icarus tests: ``carry_jump`` is 2.16 to 11.17 ps at every corner
       and frequency (runs ``int-model-CORNER`` of 197e432, model), and ``tb_carry`` runs in
       ``make test``. A carry without a measured count is DR-61.
   * - DR-39
     - The gate's run select switched inside a reference pulse and left a
       sliver at L0.
     - serious
     - The gate and its copy pass ``run`` and ``trial`` through latches open
       only while ref is low; the model does the same.
     - ``model`` lock cases at 667, 700, 733, 767 and 800 MHz at every
       corner; ``logic`` at tt.
     - covered in the model: every band case passes at the three corners in the sign-off (runs
       ``int-model-CORNER`` of 197e432, model). The latch's race with the rising ref edge is DR-57
       (``gate_select_race``).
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
     - covered: the ``tb_lost_ref`` cases and the ``silent_limit_127.patch`` check in ``make test``,
       and scenario 12 in the sign-off's ``logic`` bench at tt (model).
   * - DR-41
     - The loop bench's decisions were untested, and the loop had evidence at
       tt only.
     - serious
     - Decisions in the tested measurer, the two-run form at every corner.
     - tests; ``lock_corners``.
     - partly covered: the two-run form runs at every corner, and ``benches/loop_measure.py`` judges
       its transistor run, with mutation tests in ``make test``. At ff 800 MHz it gives ``locked``
       0, the model being 4 to 5 codes off at ff (run ``two-ff800``, ``lock_corners``).
   * - DR-42
     - The supply figures were taken at codes where the loop does not lock.
     - serious
     - Codes from the controller's search rule, drivers on the stage's branch.
     - ``supply`` at every corner.
     - partly covered: ``supply`` runs at the loop's lock codes with the code drivers on the stage
       branches and met every binding row (runs ``supply-final-CORNER`` of 93a9f6e, schematic). The
       ss and ff codes come from the loop bench's presets (``supply_reach`` in ``signoff/pending``).
   * - DR-43
     - Power left out the controller.
     - serious
     - The controller's power from the routed netlist, lock at the lowest fine
       code that keeps 20 codes below.
     - ``power`` with the controller.
     - partly covered: ``fine_offset`` resets to 22, and ``loop.power_mw`` is 5.086 mW at tt 800 MHz
       over a controller cycle after the line has filled (clean-clone CI of e3fcc83, schematic).
       The controller's power is not counted yet (``controller_power`` in ``signoff/pending``).
   * - DR-44
     - Unmet parts stood outside the pending list.
     - serious
     - List each or build it.
     - ``signoff/pending`` read against the configuration.
     - partly covered: ``signoff/pending`` holds the open rows, the DR-3 trials, the glitch
       bench without rows and the detector fault outside the sign-off. The controller's share of
       ``power`` and several items of DR-53 to DR-66 are not in it yet.
   * - DR-45
     - The every-code sweep could not finish, and the CI budget did not close.
     - serious
     - Fine rows from the codes that cover each unit kind at both ends and the
       middle in CI; the sweep as four decks outside CI.
     - ``line`` (``fine_step``, ``fine_monotonic``); ``make line-sweep``.
     - partly covered: the fine rows run in the sign-off on their covering codes, met at tt and ss
       (runs ``line-tt``, ``line-ss``, schematic); ``quarter`` runs in the sign-off on its 12-code
       reduced deck.
       ``make line-sweep`` ran once at every corner outside CI. CI is over its aim (``ci_time``).
   * - DR-46
     - README figures belonged to withdrawn cells.
     - moderate
     - Every figure from a named run on the present cells.
     - README.
     - partly covered: every README figure names its run, but those runs predate the present bench
       forms. The unrun 400,000-cycle claim is gone from ``doc/notes/flow-early-path.md``.
   * - DR-47
     - Coarse element 0 was 453 ps against a mean of 379 ps at tt, so tt
       800 MHz locked at fine 100.
     - serious
     - Cells 1 and 2 taper towards ``entry_cell``; ``fine_offset`` resets to
       22; a row holds every element within 10% of the mean.
     - ``line`` (``coarse_element_match``).
     - partly covered: ``element_step_spread_pct`` is +6.85% at tt and +8.50% at ss (runs
       ``line-tt`` of 8cc3489, ``line-ss`` of a1773c4, schematic), and ``fine_offset`` resets to 22.
       ff runs first in the clean-clone CI of 15ec327.
   * - DR-48
     - The agreement stimulus sat on the harmonic boundary at ss.
     - serious
     - A line error of about a third of a period.
     - ``agreement``.
     - partly covered: ``agreement`` runs in the sign-off at every corner on the reduced core, from a
       preset four fine codes above the model's lock rather than a line error of a third of a
       period. Clean-clone CI of 28883d1: 14.29% at tt; no figure at ss (not settled in the deck)
       or ff (operating point by gmin stepping) (``model_agreement`` in ``signoff/pending``).
   * - DR-49
     - The CI budget did not close on measured runs.
     - serious
     - Budget from measured runs, the biggest runs first.
     - CI's cost table.
     - partly covered: CI's log prints the cost table. The budget does not close, since a loop run
       takes about 30 CPU minutes against 12 planned and a line run 18 to 26 a corner against 20
       (``ci_time`` in ``signoff/pending``).
   * - DR-50
     - The falling-edge budget did not close at 10 ps rise less fall a
       segment.
     - serious
     - Fall less rise within 5 ps a segment over the lock range, coarse path
       included.
     - ``segment_lock`` (``segment_fall_rise``).
     - partly covered: ``segment_lock`` times both ends of the fine range at coarse 0 to 2, met at
       tt (+4.60 ps, run ``segment_lock-tt``) and missed at ff (-5.38 ps at coarse 2, fine 2, run
       ``segment_lock-ff``), schematic. Codes between are not timed (``segment_fall_rise``).
   * - DR-51
     - Code wires change at no fixed phase, and the DR-40 toggle needs a common
       reset.
     - serious
     - Coarse controls retimed inside the core, ``line_glitch`` rows.
     - ``line_glitch``; the common reset of the toggle by ``tb_lost_ref``
       case ``domain_reset``.
     - partly covered: ``tb_lost_ref`` case ``domain_reset`` covers the toggle's common reset in
       ``make test``. The coarse controls are not retimed, because a latch in each element costs
       1178 kit devices a line deck (``doc/notes/coarse-latch-cost.md``, ``carry_runt``).
   * - DR-52
     - ``make lock-typical`` ran 54 minutes and ended in an error.
     - serious
     - The two-run form at tt within 10 minutes, ending with its table.
     - The first command in a fresh clone.
     - not covered yet: ``make lock-typical`` ends with its table and exit 0 when the loop ran, and
       took 1420 s of wall time on a loaded machine before the cheaper fit; it has not been timed in
       a fresh clone (``first_command`` in ``signoff/pending``).

Review of the both-edges and mode-change work
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-53
     - A carry moves coarse and 70 to 90 fine units in one update, so an edge already inside segment
       1 sees the new fine load on the old coarse path. In a whole-core deck at tt 800 MHz, (0, 121)
       to (1, 34) through the code drivers, the next rising quarter edge came 82 to 95 ps early, and
       none of eight launch phases kept both edges within 20 ps.
     - serious
     - No code change in mission mode may move a quarter-tap edge by more than 20 ps in any cycle.
       Fine steps may go at any phase, and a carry waits for an update window that the memory
       controller grants through ``upd_req`` and ``upd_ack``. The model applies each code where and
       when the circuit does.
     - ``line_glitch`` rows on the whole core through upward and downward carries (extra edges,
       runts, quarter jump) at every corner (not built yet).
     - not covered yet: the update window and the ``line_glitch`` rows through carries are not built
       (``carry_runt`` in ``signoff/pending``).
   * - DR-54
     - c0 reaches the four segments, the L4 dummy and the P0 cell, 24.2 um of gate plus wire, while
       its driver was sized for 11.4 um. The line bench led its coarse slots by 0.3 ns to cover it.
     - serious
     - c0's driver is sized for its six entry cells and 10 fF of wire, and the c0 edge is timed at
       ss.
     - ``line_glitch`` (not built yet).
     - not covered yet: c0's driver keeps its present size and ``line_glitch`` has no row. The item
       is not in ``signoff/pending`` yet.
   * - DR-55
     - The line bench picked its schedule by supply, so at ff 125 C 1.71 V it took the ss plan
       (coarse 0), which spans 556 to 1026 ps there and never reaches the period.
     - not graded
     - The line, ``fine_bank`` and ``segment_lock`` decks choose their codes by process.
     - ``make crossings`` with the line.
     - not covered yet: the line, ``fine_bank`` and ``segment_lock`` decks take their codes by
       process and are in ``make crossings``, but have not run there (``crossings`` in
       ``signoff/pending``).
   * - DR-56
     - The loop's quarter figures came from xtrtol 7, device bypass, default reltol and a T/50 step,
       settings that move a 1 ns delay by 1.3 to 2.6 ps against figures of 1 to 5 ps.
     - not graded
     - The transistor run that the quarter rows use has a 5 ps step, trtol and xtrtol 1, reltol 1e-4
       and no bypass, and ``doc/loop.md`` names these numerics beside both rows.
     - ``loop`` in the two-run form.
     - covered: the sign-off's two-run form takes both quarter rows from a transistor run on these
       numerics (clean-clone CI of 28883d1, schematic, reduced core). The full settle, with a T/50 step and
       bypass, is only ``make loop-settle`` and feeds no row.
   * - DR-57
     - The gate's select latch keeps its input nfet on until ref_b falls, one inverter after ref
       rises, so a select that arrives just after the edge still flips ``run_held``.
     - not graded
     - A latch that closes on ref itself.
     - A transistor deck sweeping the select over 100 ps either side of the edge at ss near 740 to
       770 MHz, as a row (not built yet).
     - not covered yet: the select sweep deck and the latch that closes on ref are not built
       (``gate_select_race`` in ``signoff/pending``).
   * - DR-58
     - The pulse-width row timed P0 with the copy running every cycle, while the core passes one
       pulse in eight through the sample strobe.
     - not graded
     - The line bench passes P0 through ``div8``'s sample AND run, one pulse in eight.
     - ``line_pulse_width``.
     - partly covered: the line bench passes one P0 pulse in eight, and ``line_pulse_width`` is met
       at tt and ss, 48.69 and 47.01% (runs ``line-tt`` of 8cc3489, ``line-ss`` of a1773c4,
       schematic). ff runs first in the clean-clone CI of 15ec327.
   * - DR-59
     - The lock port is ``track_lock && !lost_latch``, and the latch clears only on cfg_clk edges.
       After an 8 us reference stop at 10 MHz, then cfg_clk stopped and the reference back, the port
       was still low 400 controller cycles later while the filter held lock.
     - serious
     - Gate the port on the clk_div side's own acknowledge, or state that cfg_clk must run.
     - An Icarus case of exactly that sequence (not built yet).
     - not covered yet: the port still waits for cfg_clk, and the Icarus case is not written. The
       item is not in ``signoff/pending`` yet.
   * - DR-60
     - Four broken controller rules passed ``tests/rtl/run.sh``. They were a reset of only the
       clk_div end of the lost toggle, gear-up on any majority, ``LossVotes`` at 3 and
       ``BlockedVotes`` at 1.
     - not graded
     - Losses counted from before each reset with an odd number of stops before the second reset, a
       4-code shift that must keep lock, a 2-of-3 vote pattern that must not gear up, and a dither
       at (0, 0) that must not flag out of range before four votes.
     - Those four cases in ``tests/rtl/run.sh`` (not built yet).
     - not covered yet: none of the four cases is in ``tests/rtl/run.sh``. The item is not in
       ``signoff/pending`` yet.
   * - DR-61
     - ``CarryCodesDefault`` is 76, below every measured element (80.5 to 92.3 codes). At 700 and
       733 MHz the search finds no count, and no drift case runs there or after an override start.
     - not graded
     - A default near the middle of the measured counts, and drift cases at a frequency without a
       count and after an override.
     - ``model`` ``carry_jump``.
     - not covered yet: ``CarryCodesDefault`` is still 76, and no drift case runs at a no-count
       frequency or after an override start (``carry_default_count`` in ``signoff/pending``).
   * - DR-62
     - A clean-clone CI run took 107 of CI's 120 minutes and the ff line run 48 of its 60, and with
       a few other simulations on the machine the sign-off failed on the line's time-out. The
       records marked rows covered by scratch runs and kept stale figures and an unrun equivalence
       claim.
     - not graded
     - CI within 60 minutes on 8 cores with each run within half its bench's time (75 minutes since
       DR-65), every figure from one named run, and statuses written from the last whole run.
     - CI's cost table.
     - partly covered: the model bench reads the kit from ``PDK_ROOT`` with no fallback, the
       400,000-cycle claim is gone, the README's figures and cost table come from the clean-clone CI
       of 28883d1, and the datasheet, area, CI time and first command stand in ``signoff/pending``.

Review of the update-window plan
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-63
     - Tracking at (0, 126) while warming, every vote asks for a carry that is held for a read
       stream. With ``LossVotes`` and ``BlockedVotes`` at 4, the fourth held vote (about 96
       reference cycles) drops lock, counts a loss and sets ``out_of_range``, and a dither between
       125 and 126 raises and drops ``upd_req`` every 50 to 60 ns.
     - serious
     - A pending carry is its own state, requested with codes to spare. ``upd_req`` stays high until
       ``upd_ack``, the direction is latched, held votes count toward neither rule, and the longest
       hold is stated (a DDR3 controller refreshes at least every 7.8 us).
     - A logic scenario with no window for 1,000 votes while drift passes the fine end, with lock
       held, the flag low and no loss counted (not built yet).
     - not covered yet: the pending-carry state and its logic scenario are not built (``carry_runt``
       in ``signoff/pending``).
   * - DR-64
     - Two segments always hold an edge, so the four segments' idle windows never meet. Each window
       is 190 to 260 ps at 800 MHz against a code arrival spread of 0.43 to 1.27 ns, and two retimed
       copies of the 142 wires add about 3,000 devices to every line deck.
     - not graded
     - Per-segment retiming is dropped from the plan, and the update window of DR-53 stands.
     - The plan.
     - not covered yet: the per-segment retiming is out of the plan, and the update window that
       stands in its place is not built (``carry_runt`` in ``signoff/pending``).
   * - DR-65
     - From measured costs the benches of the specification came to about 560 CPU minutes in their
       forms of the time, the agreement at the loop deck's cost alone about 107, against a 60-minute
       CI.
     - serious
     - 75 minutes on 8 cores with nothing else running (about 400 CPU minutes) and each run within
       half its bench's limit, met by bench form and never by fewer samples or corners.
     - CI's cost table.
     - partly covered: every bank deck draws only the code wires that switch, the loop, trial and
       agreement run on the reduced core, and the quarter and agreement benches are back in the
       sign-off. The clean-clone CI of 28883d1 took 89.6 minutes and 529.7 CPU minutes, inside
       CI's 120 and over the 75-minute aim (``ci_time``).
   * - DR-66
     - After lock a geared fine move of up to 8 codes (the default gear) or 15 moves the quarter tap
       12 to 34 ps at ss, where a code adds 1.45 ps a segment on average and up to 4 ps at single
       codes.
     - not graded
     - A move after lock is capped so that the quarter tap moves at most 5 ps, and ``line_glitch``
       times the largest capped move at ss.
     - That ``line_glitch`` row (not built yet).
     - not covered yet: the fine move after lock is not capped and ``line_glitch`` has no row for
       it. The item is not in ``signoff/pending`` yet.
