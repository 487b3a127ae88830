Design review
=============

The plan was reviewed before any circuit work, and a second set of cases was
raised later by reading the plan and the specification. This table keeps each
finding with the case that fails, how bad it is, the fix in the design (or why
there is none) and the test or run that covers it. "Not covered yet" means that
no run of the project shows the case so far.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A NAND that only holds the ring can delay its edge but not advance it,
       so the realigning factor is about 1 on one side and 0 on the other, and
       a slow ring at standby exit walks out of the window.
     - beta, lock, relock
     - Two-sided realignment. Inside the window the pair holds the ring and a
       latch set by the reference edge restarts it, whether the ring's own edge
       came first or not. The hold is released only once the ring's own edge
       has arrived.
     - Ring bench, beta with the reference 20 ps late and early, smaller kept
       (1.203 at tt, 0.966 at ss, 1.125 at ff). The lock run's phase steps of
       both signs are not built yet.
   * - F2
     - The detector fed from the divider lines the divider up with the
       reference, so the ring runs early by 70 to 230 ps.
     - deterministic jitter
     - The detector and the sampler compare refd, a replica of the reference's
       restart path, with fbp, a replica of the pair's input gate driven by
       the ring's own edge. The divider gives only sel and clk80.
     - Lock bench: the loop settled with 13.0 ps of deterministic jitter at
       tt (trim -9) and 22.7 ps at ss (trim -10). At ff it read 41.3 ps and
       the loop did not hold lock (listed as open).
   * - F3
     - A fine step of 0.16 to 0.25 % puts 20 to 31 ps into the next realigned
       cycle.
     - deterministic jitter in service
     - A 10-bit fine code at 13 nA a step, 0.029 % of the current at 640 MHz
       (vtoi block bench at tt, 0.038 % at its worst crossing).
     - vtoi block bench. The forced integral step in the lock run is not built
       yet.
   * - F4
     - Low MIM capacitance and low poly resistance at ff raise the loop gain
       and the bandwidth past 4.5 MHz.
     - bandwidth at ff
     - The pump current comes from a switched MIM-capacitor reference clocked
       by clk80, so Icp/C follows a capacitor ratio. k of the bias is set by a
       resistor ratio.
     - Charge pump block bench. The model's bandwidth row is not built yet.
   * - F5
     - The update with the wrong sign puts the loop's pole at 1 + g.
     - every model row
     - e is positive for a slow ring and raises vc. The lock run checks the
       sign on transistors by settling.
     - Lock run at tt. The model's unit test is not built yet.
   * - F6
     - A reference before the window was read as a fast ring, so the loop
       parked at the bottom of its range.
     - lock, relock
     - The detector remembers a reference edge that came before the window and
       reads it as a slow ring. The logic's two-missed-windows rule is not
       built yet.
     - Detector block bench (early-reference case). Logic cases not built yet.
       In the lock run at tt the first armed window moved vc 36 mV the wrong
       way, most likely from a reference remembered while the detector was
       unarmed (open, see the design notes).
   * - F7
     - An arm with no reference held the ring for ever, so clk80 stopped.
     - loss of reference
     - The hold is bounded by a timeout from a starved replica line that needs
       no ring edges, and a later timeout releases the hold if the ring's own
       edge never arrives.
     - Ring bench (armed runs with the reference in and out of the window).
       Logic and gate cases not built yet.
   * - F8
     - run forced the NAND at any phase while the output was open.
     - no runt pulse
     - run halts the ring only at its next window, where it is already held,
       and closes the output gate on a low phase.
     - Output gate block bench (run falling at eight phases). The gate bench on
       the whole core is not built yet.
   * - F9
     - A cold start on transistors would run for about 116 minutes a corner.
     - CI limit
     - The lock run starts from preset codes 60 mV off lock, and reports its
       milliseconds a time step and its run time.
     - Lock bench in CI at tt: 54.3 ms a step, 29243 steps, 1691 s for the
       closed-loop run and 3707 s for the whole bench, beside the other
       benches. CI now prints each bench's wall and CPU time and the sign-off's
       total. In CI on a clean clone of c2d2c6f the lock bench took 3507 s
       wall and 4033 CPU-s at tt (57.2 ms a step beside 14 other ngspice
       runs) and reached its 90-minute limit at ff. The run on two cores is
       not made yet.
   * - F10
     - The relock budget left out the lock count and the preset error.
     - relock
     - Budget as revised in the plan. The integral path and the relock model
       are not built yet.
     - Not covered yet.
   * - F11
     - The reference still clocked the sampler and the logic in standby.
     - standby power
     - The reference buffer's second stage is stopped whenever run is low.
     - Reference buffer block bench. The standby bench is not built yet.
   * - F12
     - en high at power-up leaves the logic unreset.
     - unknown logic state
     - en must be low while the supply ramps, and the divider holds clk80 low
       until the ring runs.
     - Divider block bench (clk80 held after run rises). The reset test is not
       built yet.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After standby the ring restarts at once at a random phase, the window
       can miss the reference for many cycles, and the remembered early
       references pump vc the wrong way.
     - relock
     - In the ring: while run is low the ring halts in its window, and when
       run rises with arm high it waits for the first reference edge (bounded
       by an RC timeout of about 20 ns) instead of restarting at once. Still
       open: the logic must keep the pump off until seen rises.
     - Ring bench, project row exit_wait (no ring edge between run rising and
       the first reference edge 3 ns later). The relock bench over the exit
       phase needs the logic and the model, and is listed as open.
   * - 2
     - A reference that stops high just before its due edge restarts the ring
       early and leaves a runt on the open output.
     - no runt pulse
     - In the ring: an earliest-restart gate, a starved tap of the ring's
       own third stage, lets the reference latch restart the ring no sooner
       than about 70 ps before the ring's own edge. It is always on, which
       also limits how fast a slow ring is pulled in (see the design notes).
     - Ring bench, project row early_stop_pulse (the reference rises 600,
       300 and 100 ps early and stays high for a slot; the shortest output
       pulse must stay at 45 % of a period or more). The gate bench that
       sweeps the stopping instant on the whole core is listed as open.
   * - 3
     - A fine range of about one coarse step runs out when the temperature
       moves after calibration.
     - relock, lock in service
     - The fine code has 10 bits at the same step, 2.1 band steps in all,
       and the benches pick the band whose range holds 640 MHz nearest its
       middle. The logic's band search must keep that rule.
     - vtoi block bench for the range, ring bench for the band map. A bench
       that calibrates at one temperature and runs at the other needs the
       logic and the model, and is listed as open.

Findings of the review of the first transistor loop
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5
     - The detector's reference flop clears only after a window closes, and
       no window reaches it while cp_en is low, so an edge caught before the
       loop is armed asserts up in the first armed window (36 mV the wrong
       way at tt).
     - lock, relock
     - The detector takes cp_en as ``arm`` and holds its reference flop clear
       while it is low; the memory of an early reference while armed is kept
       (design notes, "First armed window pumps the wrong way").
     - The lock run's first armed windows (lock bench, every corner). The
       detector bench with a reference edge before cp_en rises is not built
       yet.
   * - R9
     - CI took 90 minutes on 8 cores with two benches; the lock bench spent
       about 2,000 of its 3,707 s at tt before the closed loop, on a serial
       band search, a trim search that carried the whole ring path (about
       400 s a run) and a 16-cycle probe, and at ff it passed its 90-minute
       limit.
     - CI limit
     - The set-up runs on small decks side by side: the preset band map of
       bands 1 and 2, one deck a band, the pump alone, the replicas alone for
       their shift, the trim search on the loop and the replicas without the
       ring (its window closing after the detector's pulses; two decks at
       fixed codes, which also give the sampler's zero), and the ring path's
       error a volt; the bench prints ``setup_s`` (design notes, "A set-up of
       fewer and shorter runs": 107, 110 and 154 s at tt, ss and ff, signoff
       sim, 2026-12-22; 179, 175 and 219 s in CI on a clean clone of
       583b98e). The ring
       bench runs at a lower priority than the lock bench. The probe is folded
       into the lock run, whose length follows the measured loop gain (design
       notes, "A set-up on small decks", "The trim deck's window", "A lock run
       from a pinned start", "The set-up under CI's load"). The trim decks and
       the lock run take at most 15.6 ps a step, at which the loop locked at
       every corner and the bench took 1713 to 1826 s (signoff sim at each
       corner, 2026-12-22) and 2064 to 2230 s in CI on a clean clone of
       8f2c996 (design notes, "ff's failure to hold lock came from the time
       step"). The lock bench took over 30 minutes in CI at tt and ss (1880
       and 1967 s, CI of 583b98e). The lock run now pauses at en's rise, at
       the arming and at the held windows' start and prints each part's
       analysis time (``lock_reset_s``, ``lock_unarmed_s``,
       ``lock_settle_s``, ``lock_held_s``); at tt on the circuit of 583b98e
       they were 30, 269, 718 and 278 s at 7.8 ps, with 66 s of set-up and
       1382 s in all (design notes, "Where the lock run's time goes"). The
       unarmed windows were cut from ten to six once the ring held the first
       reference edges after en. With the whole bench at 7.8 ps, the last
       runs took 1321, 1421 and 1148 s at tt, ss and ff with the three
       corners side by side (``signoff sim``, commit 7a33713, 2026-12-22;
       design notes, "The lock run at 7.8 ps"). In CI on a clean clone of
       71b953c (8 cores, 2026-12-22) the lock bench took 1270, 1410 and
       1136 s, and the whole run 1455 s wall and 121 CPU-minutes.
     - ``setup_s``, ``lock_run_s`` and the four parts of the lock run at
       every corner; CI's wall and CPU times, printed by CI and held in
       ``signoff/pending`` (ci-time) while they exceed the aim.
   * - R10
     - The deck's ``.ic`` does not pin the flops, so the same deck started 14
       or 23 output edges in, and ngspice only warns and exits 0 on an ``.ic``
       for a node that does not exist.
     - every transistor run
     - The bench runner and the block deck runner void a run whose log holds
       that warning, a failed measure, or a line that uses a failed measure.
       The lock run starts with en low from 1 to 16 ns after a settled
       operating point: the divider, the output gate's synchroniser and latch
       (now cleared by run delayed by about 7 ns, R19) and the ring in its window are reset, and the
       detector's memory is held clear until it is armed. The sampler's flops
       are overwritten at every window and keep no reset. The lock run fails
       lock unless the ring's window holds the first reference edge after en
       rises (``first_held_window`` 0): on the circuit of 583b98e the ring
       held only the fifth, fourth and sixth edge at tt, ss and ff, and with
       the standby-exit RC emptied while run is low and its resistor
       doubled the first at every corner (design notes, "The first
       reference after en").
     - ``tests/test_spice.py``: a deck with a misspelt ``.ic`` node fails in
       both runners, as do a failed measure used by a second measure and one
       used by the control section, while the same RC deck without them gives
       its known 0.632 V at one time constant. The lock run's unarmed windows,
       start error and ``first_held_window`` at every corner (0 at tt, ss and
       ff in the runs of commit 7a33713).
   * - R11
     - No unit test covered the ring bench's worst-value picks (least beta,
       least overlap, lowest and highest frequency), and ``overlaps`` read
       two swapped bands as an overlap of 150 % or more.
     - traceability
     - Each pick is a small function of ``mocrel/ringbench.py``
       (``smaller_beta``, ``least_overlap``, ``lowest``, ``highest``) that
       fails on an empty, garbled or non-finite input, and ``overlaps`` fails
       on bands out of order. The loop model (``mocrel/model.py``) is tested
       against answers worked out by hand.
     - ``tests/test_ringbench.py``: each pick with unequal values in both
       orders, two swapped bands and a band inside the one below it.
       ``tests/test_model.py``: the sampled loop's -3 dB point (3.41 MHz at
       g = 0.234 and beta = 1, 2.69 and 3.38 MHz at g = 0.19 and beta = 1 and
       0.85), the poles with a 10 MHz control-path pole (0.70 +- 0.11j), an
       error shrinking by 1 - g a window and growing by 1 + g on a copy with
       the pump's sign swapped (F5), a missed reference pumping the right way
       on both sides (F6), the earliest-restart gate's 70 ps a cycle, the
       gain rule at and on both sides of every code boundary, relock from vc
       parked at either ladder edge over 16 exit phases (F10), and parameters
       that are missing, negative or not a number. Two cases are kept as
       listed misses: a case that expects gain code 3 for dn = 78 and
       P = 6500, where the rule gives code 5, and g within 10 % of 0.19 at
       1.71 and 1.89 V, which the rule misses because the ladder's span
       follows the supply.
   * - R12
     - ``make test`` on a fresh clone failed with no pytest, because only CI
       installed the requirements, and pip into the system Python is refused
       where that Python is externally managed. ``make lock`` ended in Error 1
       after a whole run because ``signoff sim`` exits 1 while a row is
       unmeasured, so its plot never reached ``build/``.
     - the README's two commands
     - The Makefile builds ``build/venv`` from ``requirements.txt``, and the
       tests, the benches and CI use it. ``make lock`` judges the bench by its
       log, keeps the plot and lists the rows still missed or not measured.
     - ``tests/test_simreport.py`` for the target's judgement of the log. Both
       commands were run on a fresh clone with an empty HOME (times in the
       design notes, "Set-up on a fresh machine").
   * - R13
     - The trim and ring fixtures re-typed the core's wiring, and their
       difference (an ideal vmid) put the first lock run on the wrong side of
       lock.
     - lock point, every bench
     - The core is built from its ring path, loop and replica subcircuits,
       with the replicas in a file of their own; the ring, trim and lock decks
       instantiate them (design notes, "The core from its three paths").
     - Lock bench at every corner, on decks that instantiate the core's
       subcircuits; ring bench on the ring path.

Findings covered by the logic
-----------------------------

The logic is synthesisable SystemVerilog under ``rtl/``. Its reset test runs
it in Icarus against a behavioural ring, divider, detector and loop in the
testbench, not against the transistor blocks. The figures below are from
``signoff sim signoff/mocrel.toml logic --corner tt`` on commit d724368
(2026-12-22, 3 s), in reference cycles of that behavioural model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F6
     - A reference that falls outside the window for good (a phase jump of
       the reference, a standby during search, a band write while locked)
       leaves the loop parked with nothing flagged.
     - lock, relock
     - Two windows in a row without the reference, while the Gray count
       advances, drop lock, close the gate, preset vc and re-arm the ring. A
       second pair within 64 closed-loop cycles starts a new band search
       when search is enabled. A standby before calibration has finished
       restarts it at the exit.
     - Reset test: a 2 ns phase jump and a band written three steps up in
       manual mode drop lock within 4 and 2 cycles and relock; a ring made
       12 % fast is searched again and relocks; a standby during band search
       and a lost reference during the gain calibration end in lock. The
       cocotb bench around the model is not built yet.
   * - F7
     - A lost reference stalled the search or was read as a fast ring.
     - loss of reference
     - The Gray count, synchronised to clk80, is watched in every state. Two
       clk80 cycles without an advance raise lor, open the loop and close the
       gate, and a search in progress restarts its current trial when the
       count advances again. The first four cycles after reset or standby
       are not judged, because the reference side leaves its own reset later.
     - Reset test: lor rises 4 and 5 cycles after the reference stops low
       and high (counted from the stop, not from the first missing edge),
       and 6 cycles after en rises with the reference held low; the loop
       relocks 14 cycles after the reference returns.
   * - F10
     - The relock budget left out the lock count.
     - relock
     - Lock after standby or a returned reference needs 8 windows that saw
       the reference (register ``RELOCK_WINDOW``), against 32 after a search
       (``LOCK_COUNT``).
     - Reset test: relock 14 cycles after stby falls. The model's relock row
       at each corner is not built yet.
   * - F12
     - en high at power-up leaves the logic unreset.
     - unknown logic state
     - en low resets every flop without a clock, and each clock domain leaves
       reset through its own two-flop synchroniser.
     - Reset test: no output unknown in 61,583 checks, one at every clk80
       cycle and one every reference period while clk80 is stopped. A copy of
       the RTL with comp_en's reset removed, patched inside
       ``tests/test_logicbench.py``, gives one unknown output.
   * - 1
     - After standby the pump acts on windows that have not seen the
       reference.
     - relock
     - The loop closes (cp_en high) only once a window has seen the reference
       after vc was preset, or after 64 cycles if none does.
     - Reset test (relock from standby, after a lost reference and after a
       phase jump). The relock bench over the exit phase is not built yet.
   * - V3
     - The loop gain spreads 1.8:1 over the corners.
     - bandwidth
     - The logic sets the pump's gain code from the ring's count step between
       the ladder's edges, by the loop-gain calibration rule that the model
       also follows.
     - ``tests/test_logicunits.py``: the code at every step from -3 to 400
       counts against the rule at three targets. Reset test: a step of 99
       counts gives code 4, and a ring that ignores vc gives code 3 and
       cal_fail.

Findings of the review of the locked loop
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The standby-exit RC starts charged when run has been high, so a stop of
       en or stby shorter than about 25 ns lets the timeout restart the ring
       on run's edge instead of the reference. The divider's count has no
       reset, so the ring halts within the stop only if its window comes in
       time.
     - relock, lock run's start
     - An nfet on ``rl`` gated by run's complement empties the RC while run is
       low, and its resistor is doubled so that the wait outlasts a
       reference period at ff. The arming latch also clears while armed is
       low, because a latch
       set before run fell let the reference buffer's release restart the
       ring. While run is low, flop a of the divider takes na as well, so the
       count reaches a sel state within five clocks from any state and the
       ring halts in its next window (design notes, "A short stop restarted
       the ring on run's edge").
     - Ring bench, project row exit_wait, now over the first exit and nine
       stops of 6 to 17 ns (0 ring edges at tt, ss and ff, ``signoff sim``
       runs named in the design notes). A ring-path deck with the lock run's
       reset (en low from 1 to 16 ns) restarts on the reference at tt, ss and
       ff. The lock run's first window after en rises is read by the lock
       bench.
   * - R15
     - The core's detector window closes one kit delay cell after sel falls,
       38 ps after the later of up and dn at ff for a 100 ps error, so larger
       errors at the start of a lock run are cut.
     - lock, trim agreement
     - A second kit delay cell stretches the window (design notes, "The
       detector's window at ff"). The trim decks' timing is the lock bench's
       part of this finding.
     - ``make window`` at each corner: least margin 298 ps at tt, 494 ps
       at ss and 164 ps at ff for errors of up to 100 ps.
   * - R15 (bench)
     - The trim decks did not time the detector as the core does: sel fell
       1.5 ns after the reference where the core's falls 0.34 to 0.58 ns
       after it, the timing was tt's at every corner, and ideal sources on
       the nodes drove 100 ps edges where the ring's own edge on xp takes
       440 to 530 ps. The loop held 1.8 to 5.1 ps from the decks' zero.
     - trim, held error
     - Bench side: the lock run reads the core's timing over its held windows
       and prints it, and the trim decks take it at each corner, each node
       driven through 200 ohm by a source with the core's 10 to 90 % edge
       times. The lock run prints the detector window's margin over the later
       of the detector's pulses and the decks' predicted zero beside its held
       error (design notes, "The trim decks with the core's timing").
     - Lock bench at every corner: ``window_margin_ps``, ``trim_zero_ps``,
       ``held_error_ps`` and ``held_less_zero_ps``: margins of 370, 508 and
       273 ps, and the loop held 2.68, 2.05 and 3.12 ps below the decks'
       zero at tt, ss and ff (runs of commit 7a33713).
       ``tests/test_lockbench.py`` for the decks' timing and the margin.
   * - R16
     - The replica's restart copy is precharged through a pfet gated by the
       reference, which fights the discharge, and has no keeper, wire load or
       inverter loads, so it differs from the ring's restart path by an amount
       that moves with the corner.
     - deterministic jitter, trim
     - The copy's precharge is off from sel's rise until the reference falls,
       and the keeper, the node's 2 fF and the inverter's loads are copied.
     - A ring-path deck with both copies at tt, ss and ff: the new copy's node
       falls within 0.5 ps of the ring's, the old one 4 to 6 ps early (design
       notes, "The replica's restart copy"). The trim and lock benches take
       the new copy by themselves.
   * - R17
     - The lock test could pass on the replicas' view alone: an error moves
       the mean of 64 held periods by about a seventieth of itself, ``seen``
       was not recorded, the held windows were not checked to be consecutive
       reference periods, and jitter and duty were read at 0.9 V.
     - lock, dj, duty
     - Lock needs every reference edge at the pin in the held windows held by
       the ring's window (``seen``), the held windows one reference period
       apart and the first edge after en held. ``dj_pp_ps`` is taken against
       the reference's own grid (its period over 8, from the pin's edges in
       the held windows), and every edge is read at half the corner's supply
       (design notes, "The lock test against the reference").
     - ``tests/test_lockbench.py``: a held window whose reference did not set
       ``seen``, a missed first edge, a held window past 10 ps and one that
       lost the reference all fail lock; a ring 1 % slow reads 109.4 ps
       against the grid; duty at ss reads 50.00 % at 0.855 V against 49.41 %
       at 0.9 V. ``tests/test_measure.py`` for the grid, the edge times and
       the duty pick in every order. Lock bench at every corner.
   * - R18
     - The README kept figures of an older run (ff's dj 6.6 ps and duty 51.6
       to 51.8 %, the main job's 1726 s, the power row from before trim
       moved), and ``signoff/pending`` said that the ring waits for the first
       reference edge and quoted held errors as the gap to the decks' zero.
     - traceability
     - Each lock figure in the README and the datasheet names its run
       (command, corner, commit and date), and the pending reasons state what
       the runs measured.
     - The lock bench's last runs (``signoff sim signoff/mocrel.toml lock``
       at tt, ss and ff on commit 7a33713, 2026-12-22).

   * - R19
     - The lock run's output carries a pulse of 39 % of a period at tt right
       after en falls, because run's reset of the output gate's latch closes
       the gate at once.
     - no runt pulse
     - run acts on the gate only through the synchroniser's request, so the
       gate closes on a low phase; both flops are cleared by run delayed by
       about 7.7 ns at tt, which ends a high phase held by a ring halted in
       its window (design notes, "The output gate cut its last pulse when run
       fell").
     - Ring bench, ``stop_min_pulse_pct`` over eight phases of run falling
       and one stop mid-cycle: 47.25, 47.15 and 47.51 % at tt, ss and ff.
       The gate bench with the logic is not built yet.
   * - R20
     - Start-up from the reset registers ended in FAIL, because the loop
       capacitor ignored preset_level and the pump had no gain input.
     - start-up
     - vc preset to the ladder's edges, and the pump's gain code.
     - Cold-start bench at every corner.
   * - R21
     - The built core misses standby power at tt (starved ring nodes float),
       the early-stop pulse at ff, and relock at ff at 125 C (pump reference
       slow after bias_en).
     - standby, pulse, relock
     - None yet; listed open.
     - Benches not built.
