Design notes
============

Each note records a failure met while the first loop was brought up, with its
cause and the fix now in the design. The run that showed it is named where one
did.

Delay cell stalled at low current
---------------------------------

The first delay cell hung its cross-coupled latch on the same starved rails as
the driver. When a side switched, the driver and the latch device that opposed
it were each limited to the same source current, so the cell stopped flipping
below about 45 uA (prototype ring deck at tt, ideal bias). The latch now has its
own pair of sources at a third of the driver's, so the driver always wins and
the ring runs down to the lowest band current.

Ring too slow for the bias range
--------------------------------

With the tap buffers, the realignment pair and the timeout line in place, the
ring ran at 337 MHz at 45 uA (ring deck, tt), half the prototype's frequency.
The delay cell's sources were doubled to 1.5 times the bias diodes, which puts
640 MHz near 38 uA and leaves the upper bands for the extracted ring.

Window opened after the ring's own edge
---------------------------------------

With sel decoded from the divider clocked on the ring's rising phase, the hold
took effect about 520 ps after that edge, later than the ring's own falling edge
at the pair input. The pair then cut the edge and put a short pulse on the
n side (ring deck with a kit-flop divider, tt). Two changes fix it. The divider
now counts the realignment phase, so sel rises a whole ring period ahead, and
the ring opens its hold on its own rising edge while sel is high, through a
latch that closes only after sel falls and the hold has been released. The hold
therefore always starts three stage delays before the edge it replaces.

Slave latch of the seen flag wired wrongly
------------------------------------------

The transmission gates of the seen flag's slave latch had their gate and source
pins exchanged. The operating point of the ring then failed with a singular
matrix at that latch node (operating point deck of the ring, tt). The pins are
now in drain, gate, source, bulk order.

Replica paths and the realigned cycle
-------------------------------------

In the first closed loop (kit-cell detector and divider, ideal pump and bias,
transistor ring, tt) the loop settled from 225 ps to under 1 ps in about 35
reference cycles and held vc at 0.708 V. The realigned cycle itself came out at
the nominal period, but the two cycles after it were 12 and 7 ps short and a
later one 23 ps long, which gave 34 ps of peak-to-peak time-interval error. The
ring's recovery after a restart, not the replica match, sets this figure, and it
is the first item for the ring's next revision.

Late timeout released a halted ring
-----------------------------------

The late timeout, which releases the hold when the ring's own edge never
arrives after a restart, also fired while the ring was halted with run low. It
released the n side alone, and the ring started again by itself within a few
nanoseconds (ring bench's realigning-factor run, tt, with run held low). The
release now needs the restart latch as well, so a halted ring stays halted
until run rises.

Restart skew between the pair's two sides
-----------------------------------------

At a restart the n side of the pair switched about 77 ps after the p side,
because its control needs one inversion more. The first period after each
restart then came out 23 ps long (ring deck with ideal bias, tt). The p side's
control now takes the restart node through two inverters, which brings the
skew to 2 ps, and the reference replica carries the same two inverters. The
first period after a restart is now 15 ps short of the others, and the
remaining error is the cell's memory of the hold, which is still open.

Acquisition from an unaligned start
-----------------------------------

Closing the loop with the ring already running at a random phase failed twice
in the bring-up (swap runs with the transistor bias and detector, tt). A ring
running 580 ps fast for every reference cycle missed the reference in its
window, timed out, and then read the reference as early in the next window, so
the detector's early-reference memory pumped vc the wrong way until it sat at
2.1 V. The benches now start the way the core is meant to start: the ring halts
in its window while run is low, and the first window after run rises waits for
the reference (bounded by an RC timeout of about 20 ns), so the ring is aligned
from the first cycle.

Pump current during the first cycles
------------------------------------

The pump's switched-capacitor reference was parked whenever cp_en was low and
took about 100 ns to settle after it rose, during which vc stepped by up to
40 mV a cycle in the wrong direction (swap run with the transistor pump, tt).
The core now runs the pump and its reference whenever the bias runs, and cp_en
arms the detector instead. The lock bench starts the pump's integrator from the
levels it settled to in the bench's own open-loop run.

Detector window closed before refd
----------------------------------

With the transistor divider, sel fell about 100 ps after the restart, before
refd (the reference replica, about 200 ps after the reference) reached the
detector. The detector then read the ring as fast, and the loop settled with
the ring's edge 50 ps ahead of the reference and 70 ps of peak-to-peak
time-interval error (swap run with the transistor divider, tt). The core now
stretches the detector's window past sel's fall with a kit delay cell.

A slow ring kept outside the window by the earliest-restart gate
-----------------------------------------------------------------

The ring's earliest-restart gate lets the reference restart the ring no sooner
than about 70 ps before the ring's own edge is due, so that a reference which
stops high just before its due edge cannot cut an output pulse short. The
first CI run then failed in the lock bench's trim search with fewer than four
usable cycles (CI run of the first commit, tt): the trim run ramped vc up from
a slow ring, and a ring that is slow by more than the gate's margin is pulled
in by only about 62 to 70 ps a cycle, so its error stayed outside the
detector's window. The trim runs now ramp vc down from a fast ring, which the
reference restarts at once, through lock. A slow ring is still realigned only
at this rate, which the loop model must carry when it is built.

A cycle-to-cycle pattern of the ring's own in the realigning factor
---------------------------------------------------------------------

The ring bench first read beta from one run, with the reference 20 ps late in
one cycle and 20 ps early in a later one, against the ring's edges in the
cycles with no shift. The ring's edges alternate by about 6 ps from one
reference cycle to the next, so beta came out above 1 on one side and well
below on the other (ring bench, tt). The bench now runs the same deck twice,
without and with the shifts, and reads each shifted cycle against the same
cycle of the run without them, so the ring's own pattern cancels.

Pump filter resistor at ss with low resistors
---------------------------------------------

The pump's bias ripple filter first used a high-resistance poly resistor. At
ss with low resistors the operating point put about 35 V across it (charge
pump block bench, crossing ss with low resistors). A triode nmos of 15 to
30 kohm with the same gate load now filters the bias.

Lowest band too fast at ff
--------------------------

The ring bench at ff found the bottom of band 0 (fine 0, vc 0.86 V) at
501.4 MHz, above the 480 MHz that the range requires (ring bench, ff). The
always-on base of the bias DAC was cut from 43 to 39 units, which lowers every
band by about the same current and leaves the band step and the fine step as
they were.

Lock run started on the slow side and ran away
----------------------------------------------

The first lock run on the whole core started from the vc at which the trim
fixture locked, plus 60 mV, and still found the ring slow by about 330 ps a
cycle (lock run at tt, 31 ps steps). The earliest-restart gate pulls a slow
ring in by only about 70 ps a cycle, so the reference slipped out of the
window within two cycles. From then on the detector's memory read each missed
reference as a slow ring, also after vc had made the ring fast, and vc ran up
to 1.7 V. Two causes made the start wrong. The fixture drives vmid from an
ideal source at half the supply, while the core's ladder sits 22 mV lower, and
the ring's periods after each restart differ from its free-running period, so
the fixture's lock point was not the core's. The lock bench now measures the
core's own error with its detector unarmed at one level of vc on the fast side,
takes the error a volt from the trim fixture, and starts 60 mV above the lock
found that way. A fast ring whose reference comes after the window is still
read as slow; the logic's rule of two missed windows must catch that, and it is
not built yet.

vmid moves when the core starts
-------------------------------

With the detector unarmed and vc held, vmid rose to 0.878 V when the ladder
turned on, fell to 0.737 V when the ring and clk80 started, and settled towards
0.898 V over about 100 ns. Over the same time the ring sped up, its error
moving by about 480 ps a cycle, although vc minus vmid fell (core probe at tt
with vc held at 0.951 V). The bias DAC's cascode bias, which follows vmid, is
the likely path.
The lock bench therefore closes the loop eight cycles after en. The kick on
vmid and the DAC's sensitivity to it are open items of the ladder and the bias
DAC; they matter at standby exit, where the ladder and clk80 start together.

Offset trim steps not uniform
-----------------------------

The lock bench's narrow trim ramps at tt found the open-loop offset at
+4.7 ps for trim -10, -14.8 ps for -4, -20.5 ps for +4 and -25.4 ps for +10,
so a step is worth about 3.3 ps at negative codes and under 1 ps at positive
ones (lock bench, tt). At ss a step from +9 to +15 moved the offset by less
than 1 ps. Positive codes add unit groups to the up source, and its headroom
at the larger current is the likely cause, not yet checked. The trim also turned out to lower the offset as the code
rises, the opposite of what the bench's first guess assumed, so the guess fell
on the wrong side; the bench now guesses with the right sign and interpolates
between two codes on either side of it. The trim DAC's linearity and its range
at ff, where trim 0 leaves about -41 ps, are open items of the trim bench.

First armed window pumps the wrong way
--------------------------------------

In the lock run at tt the ring was 148 ps fast when cp_en rose, yet the first
armed window raised vc by 36 mV before the loop pulled it down (lock bench,
tt). The cause is the detector's memory of an early reference: its reference
flop is cleared only by the pulse after a window closes, and while cp_en is
low no window reaches it, so the first reference edge after en set it and it
asserted up as soon as the first armed window opened. The detector now takes
cp_en as ``arm`` and holds the reference flop clear while it is low (a kit
a21oi in place of the nand that makes the clear), so the memory starts empty
in the first armed window; the memory of an early reference while armed is
kept. The detector's bench at tt, with arm high, still reads a 0.83 ps offset
and an up pulse of 150 ps at zero error (``make blocks``, 2026-12-21).

Loop too slow at ss for a 44-cycle run
--------------------------------------

With the detector armed for 34 windows, the loop at ss pulled its error from
-110 ps to within 10 ps only after about 26 windows, so the 16 held cycles
still held part of the settling, lock was not declared and the peak-to-peak
time-interval error read 37.8 ps (lock bench at ss, 44 cycles). The ring's
error a volt is 2.03 ps/mV at ss against 2.81 at tt and 3.62 at ff, and the
pump current over the loop capacitor does not follow it, so the loop gain at
ss is about half of that at tt. A run of 52 cycles still missed by one window,
its first held window reading -11.9 ps (lock run at ss, 52 cycles, 25.3 ps of
jitter), so the lock run now lasts 58 cycles, and with them the loop at ss
settled within 26 windows and held lock with 22.7 ps of jitter (CI, lock bench
at ss). Holding the loop gain within the bandwidth row over the corners is
open, with the model.

Block benches voided on their own searches
------------------------------------------

The outgate, pfd and sampler block benches search for edges with measures
that are expected to miss in some cases (a pulse count past the last pulse, a
reference left out on purpose). Each such measure is preset to a value that
the bench reads as "not found", and the bench counts any unexpected miss
itself, but ngspice prints an ``Error: measure`` line for every miss, and the
block deck runner voided all three at tt. Each deck now lists those measures
on a ``* may_fail:`` comment line under its title, and the runners skip a
failed measure only when its deck names it there. A listed measure that a
later line uses without a preset still voids the run, because ngspice then
prints a line of its own (``Undefined parameter`` or ``no such vector``).
With the lists, all nine block benches run clean at tt (``make blocks``,
2026-12-21).

Set-up on a fresh machine
-------------------------

On a fresh clone, ``make test`` failed with "No module named pytest", because
only CI installed ``requirements.txt``, and pip into the system Python is
refused where that Python is externally managed. ``make lock`` ran its whole
bench, then stopped with Error 1 because ``signoff sim`` exits 1 while any row
is unmeasured (agreement, until the model exists), so the plot was never
copied. The Makefile now builds ``build/venv`` from ``requirements.txt``
(pinned versions), the benches run under it, and ``make lock`` and
``make ring`` judge the bench by its log: they fail only when the bench
itself failed or left no plot, and list the rows still missed or not
measured.

Both commands were run on a fresh clone of commit 617c80b with an empty HOME
on 2026-12-21. ``make test`` took 25 s, of which about 18 s built the
environment. ``make lock`` took 2230 s and exited 0, left
``build/lock_tt.png`` and listed agreement as not measured. Its figures match
CI's earlier tt run exactly (locked 1, settled in 18 windows, 12.97 ps,
5.073 mW, trim -9). The ring bench ran beside it for its first 454 s.

Lock bench at ff past its time limit in CI
------------------------------------------

In CI on a clean clone of c2d2c6f the lock bench at ff reached its 90-minute
limit in the closed-loop run at 655 of its 727 ns, so lock and jitter
at ff gave no value. A whole-core step costs about half as much again at ff
as at tt, and CI ran up to 15 ngspice runs at once on 8 cores, because the
six bench runs start together and the ring bench's band map runs four decks
side by side. The fix is to cut the lock bench's set-up and closed-loop run,
which is still open. The lock and dj rows stay pending with this reason.

The core from its three paths
-----------------------------

The trim and ring decks re-type the core's wiring, and their difference (an
ideal vmid) once put a lock run on the wrong side of lock. A core built from
three subcircuits was written and run; it stands in main's history at
c81b012 (local branch ``setup-small-decks``): ``ringpath`` (reference
buffer, V-to-I, ring, divider, output gate), ``replica`` (the detector's
two timing replicas, moved out of ``ring.sp`` into a file of their own so
that the drawn ring can become a flat extracted netlist) and ``loop`` (detector window, detector, pump, loop
capacitor, sampler, window comparator), with the ring's gates in a file that
the ring and the replicas share. With the old set-up's codes (band 1,
fine 651, trim -9, start at vc 0.9215 V), the lock deck on that core locked
at tt within 19 windows, with 10.4 ps of jitter and its last windows at +0.4
to +4.5 ps (a hand run of the lock deck at tt, 2026-12-21), as CI's run at
9f37adb did on the old core (18 windows, 13.0 ps). It was kept out of main's files
until a set-up on it kept the loop locked at tt; it came back with the pinned
start and the trim deck's window below. The small-deck set-up below first lost
lock twice. With the old benches merely rewired
to it, CI's run of a963792 chose trim -14 at tt where 9f37adb chose -9: its
wide trim ramp read -31.8 against -14.9 ps at trim 0, one ramp step apart, so
its narrow ramps sat elsewhere and read -6.0 against +4.7 ps at the same
code -10. At 1.35 to 3.3 ps a code (that run's narrow ramps, and 9f37adb's),
trim -14 puts the pump's zero about 7 to 16 ps above the +3.5 ps at which
trim -9 held the loop, at or past the lock test's 10 ps, so that CI run was
stopped (18:45 on 2026-12-21) before its closed-loop runs ended; their lock
was not measured. The trim search on the ring is thus sensitive to where its
ramps fall, to within a ramp step, while the split itself changes only the
order of the circuit's nodes.

A set-up on small decks
-----------------------

The lock bench spent about 2,000 of its 3,707 s at tt in CI before the closed
loop. A set-up on small decks side by side, on the core built from its three
paths, was built and run; it first stood in main's history at c81b012 only, because the lock runs it led
to did not lock at tt (see "Lock at tt lost on the small-deck set-up" and "The
trim deck's window"). It runs:

- a preset band map of bands 0 to 3 at both ends of their fine code with vc at
  0.9 V on the ring path (with its reference buffer), in one pass over half the
  cores, two points a deck, under hsa (about 65 s at tt);
- the pump alone, started at 0.9 V instead of where the operating point leaves
  its integrator (0.21 V), 500 ns at a 50 ps step (27 s; at a 100 ps step it
  settled 1.6 mV away from the 50 ps result, 0.9000 against 0.8985 V);
- the trim search on the loop and the replicas alone, without the ring (a wide
  ramp, then two narrow ramps side by side, 130 and 112 s);
- the ring path's error a volt, vc at 0.86 and 0.94 V, each in its own deck
  (with both in one deck it read -2.79 against -2.94 ps/mV, because the bias
  had 6 ns to follow the step of vc);
- at first, the probe of the whole core, which is now folded into the lock
  run (see "A lock run from a pinned start").

The set-up took 287 s at tt with a 5-cycle probe, and 702 s at tt and 579 s at
ss with the 16-cycle probe (``setup_s``, runs of 2026-12-21 beside one other
lock run). Measured resident sizes at tt: a ring path deck 0.78 GB under hsa,
the trim deck 0.64 GB, the probe 1.26 GB, the pump 0.2 GB; with all corners
of both benches at once, CI would have needed about 23 GB of 24 had the
preset pass taken all the cores, so it took half and the ring bench's band
map a quarter.

The trim deck drove the reference at the ring's input, the ring's own edge on
xp (a 640 MHz square wave whose first fall in each reference cycle is set off
by that window's error) and sel and clk80 from sources. The timing came from
the probe of the whole core at tt (band 1, fine 651, 16 cycles): the divider
raises sel 1.07 ns before the ring's own edge (xp falling), sel falls 0.44 ns
after the reference at the ring, the stretched window closes 0.90 ns after it,
clk80 rises 5.25 ns after it, refd rises 259 ps after it and fbp 251 ps after
xp falls. Three failures on the way:

- Timing sel from the reference opened the window before the fbp edge of the
  ring's previous period; the detector read that edge and the pump's charge
  fell as the error rose. sel has to open from the ring's edge, as the
  divider's does.
- With the sources feeding kit buffers, the runs stopped with "timestep too
  small" at 13.1, 13.5, 13.7, 89.6, 102.1 and 176.3 ns, with 50, 100 and
  200 ps source edges, with or without KLU, hsa, a larger abstol, an RC on
  each source or the preset and cp_en held static, under the gear rule too;
  the node named as trouble changed from run to run and most stops fell on a
  rise of sel. With the sources on the nodes directly (100 ps edges) the deck
  ran through. The cause was not found.
- The ring-free deck chose trim -5 at tt where the ring-based deck chose -9
  (trim 0 left -8.1 against -14.9 ps), and -8 at ss against -10.

A short probe from a settled vmid (tried, not kept)
---------------------------------------------------

The probe (the whole core, detector unarmed, vc held at 1.0 V) needs 16
cycles because its error drifts from +94 to -390 ps over ten windows at tt.
vmid, which the ladder makes only while en is high, comes up from its
precharge at 0.872 V and settles at 0.899 V over those ten windows, and the
ring's bias follows it (vbp 0.590 to 0.586 V). With en high from the
operating point, vmid started at 0.8996 V and stayed within 0.1 mV, vbp
settled within three windows, and the error read -410, -402, -397, -397, -396
and -398 ps (probe at tt, 8 cycles, hsa, 2026-12-21), so a probe of about
four cycles would do. At ss the same start failed: the windows came every
13.5 ns with no reference edge in them ("the probe lost the reference in its
windows"). With en high at the operating point the divider's and the ring's
flops start wherever the operating point leaves them (finding R10); the old
probe at ss, with en rising at 20 ns, also needed about eight windows to come
into its window. The reset that pins the flops is what lets the probe shrink.

Lock at tt lost on the small-deck set-up
----------------------------------------

Two lock runs at tt on the small-deck set-up (signoff sim, 2026-12-21) did not
lock, with the closed-loop run unchanged (58 cycles from 60 mV above the
probe's lock point):

- With the 5-cycle probe and the one-deck error a volt it chose band 1,
  fine 659 and trim -5 and started at vc 0.9068 V. Its first three armed
  windows held no pair of edges, the next read -1844 to -511 ps, and the
  error then settled slowly from below, the last 16 windows at -12.5 to
  -7.7 ps (mean -10.1 ps); vc ended at 0.8561 V, 20.2 ps of jitter. The trim
  deck put the pump's zero at -2.9 ps at trim -5, so the loop had not finished
  settling; with trim -9 the old run's pump zero lay near +4 ps, which the
  error crosses -10 ps on the way to, about seven windows sooner on its slow
  tail.
- With the 16-cycle probe and the two-deck error a volt it started at vc
  0.9187 V (probe -415.4 ps, -2.94 ps/mV). The ring lost the reference before
  the detector was armed, no window held a pair of edges for 24 windows, and
  the pump drove vc to 1.58 V.

Both runs started about 50 to 62 mV above the lock point, as the locking run
did, so the start itself decides: with en rising at 20 ns, vmid's slow settle
makes the ring about 480 ps slower in its first windows than it will be, and a
slow ring is pulled in by only 62 to 70 ps a cycle. Whether it stays in its
window depends on the codes and on flops the start does not pin (finding R10).
The small-deck set-up lands once the start is pinned and read from the
waveform (see "A lock run from a pinned start").

The trim deck's window
----------------------

The ring-free trim deck chose trim -5 at tt where the lock run needed about
-8: at trim -5 the loop held -10.1 ps, at -9 +2.5 ps (the runs of "Lock at tt
lost on the small-deck set-up"). The deck's sel fell 0.44 ns after the
reference, as the probe read it with the ring 400 ps fast, and the detector's
stretched window then closed about 0.9 ns after the reference, while its up
and down pulses were still on. The pump's zero moved with that instant: with
trim -5 it read -1.5 ps with sel falling at 0.44 ns, -8.3 ps at 0.94 ns, and
-7.9, -8.0 and -7.9 ps at 1.44, 1.94 and 2.44 ns; with sel at 1.94 ns it read
+1.4 ps at trim -9 (trim decks at tt on the branch's code, hand runs of
2026-12-21, a ramp of +-40 ps over nine windows). Those match the lock runs'
held errors at the same codes, -10.1 and +2.5 ps, within 2.1 ps. So the window
must not end the pulses, and the deck's sel now falls 1.5 ns after the
reference, in the flat part. Moving clk80's rise 1.5 ns later moved the zero
by +3.7 ps, and 200 ps source edges moved the sampler's zero by +4.7 ps and
the pump's by +5.9 ps, so the deck's clk80 timing and edge rates stay those
read off the core at tt. The lock run now prints sel's fall and clk80's rise
after the reference over its held windows (``sel_close_ns``,
``clk80_rise_ns``), so that the deck's timing can be checked at each corner.
The core's own window closes one kit delay cell after sel falls, the same
stretch that cut the pulses in the deck with sel at 0.44 ns; how much margin
the core keeps at each corner is read from ``sel_close_ns``, and widening the
stretch is open.

A lock run from a pinned start
------------------------------

The lock run used to start from a vc that a separate 16-cycle probe and
arithmetic gave, with flops the operating point left anywhere (finding R10).
It now starts as the product does after calibration. en is high at the
operating point, so that the bias and vmid start settled, and low from 1 to
16 ns: that reset halts the ring in its window and clears the divider, and the
output gate's synchroniser and retiming latch, now kit cells with a reset on
run (``dfrtp``, ``dlrtp``), so that the gate starts closed; the detector's
reference flop is held clear while cp_en is low (see "First armed window pumps
the wrong way"); the ring's own nodes are held by the initial conditions of
the operating point, as before. The sampler's two flops keep no reset: they
are overwritten at every window. After en rises, vc follows vmid through the
loop capacitor's preset and the detector stays unarmed for ten windows; the
median error of the last three of them is the start error, read from the
waveform. The detector is then armed and vc released, and the run lasts as
many windows as the loop gain measured on the small decks needs to bring
100 ps within 5 ps (g from the pump's step a picosecond on the trim deck
times the ring path's error a millivolt), and eight held windows more. The
preset band map now holds vc at half the supply, where the preset leaves it,
instead of 0.9 V at every corner.

Two failures on the way:

- With en low from the operating point to 20 ns and the detector armed after
  eight unarmed windows, the ring ran 4.1, 2.1, 1.6 and 1.4 ns slow a window
  at tt and came into its window only in the fifth, as the detector was armed;
  its first armed window read -999 ps, and vc ran away to 1.6 V (signoff sim,
  tt and ss, 2026-12-21). With en low from the operating point the ladder and
  the bias start cold, and vmid comes up from the ladder's precharge.
- Probes of the same deck with the detector never armed (tt, hand runs under
  hsa, 2026-12-21): with en high throughout, the error read -1124, -212 and
  then -120 to -114 ps from the third window on; with en high at the
  operating point and low from 1 to 16 ns, the windows missed the reference
  four times (vmid 0.892 V in the first, 0.898 V by the fourth), the fifth
  read -937 ps and the error settled at -98 to -114 ps from the seventh. The
  pulse of en low thus costs about five windows of settling, which the ten
  unarmed windows cover at tt; the cause, vmid's precharge and the bias's
  sensitivity to it, is finding R4, open.

With it the loop locked at tt and ss (signoff sim at each corner, 2026-12-21).
The ring held the reference from the fifth window after the reset at tt, the
fourth at ss and the sixth at ff, so ff has the least margin within the ten
unarmed windows. The start errors read -104.9, -57.7 and -66.3 ps. At tt the
error came within 10 ps 16 armed windows in and held -3.5 ps on average; at
ss it took 28 windows (loop gain 0.089) and held -2.1 ps; at ff it came within
10 ps six windows after arming and then moved by 10 to 20 ps from window to
window, so lock was not declared. At tt the error's tail closed more slowly
than the measured gain of 0.174 gives: with the settling sized to bring
100 ps within 5 ps (17 windows), an earlier run's eight windows before its
fine step (see "Jitter at a fine step") read -12.8 to -2.4 ps, so the target
is now 2.5 ps. sel fell 0.439 ns after the
reference at lock at tt, 0.576 at ss and 0.353 at ff, as the trim deck once
set it; that the deck with sel at 0.44 ns cut the pulses while the core's
held errors match the deck with sel at 1.5 ns says that the deck's edges at
the window differ from the core's, which is open with the window's margin
(see "The trim deck's window").

Jitter at a fine step (tried, not kept)
---------------------------------------

ngspice holds one largest step for a whole transient, and a source with a
breakpoint every 7.8 ps made it cut the step after each breakpoint (notes of
the sign-off tool). A sine on a dummy RC network apart from the circuit
forces the step through the local truncation error instead: on an RC test
deck with a 31 ps largest step, a 1 V sine on 100 ohm and 10 fF gave a
median step of 8.4 ps at 16 GHz (largest 12.5 ps), 6.8 ps at 20 GHz (but
one step of 31 ps), 5.4 ps at 25 GHz (largest 8.1 ps) and 4.2 ps at 32 GHz
(largest 6.2 ps) (hand runs, 2026-12-21). In the lock run at tt a 28 GHz sine
gave 10223 steps over the last four windows, a median of 4.81 ps and a
largest of 7.12 ps, against about 585 steps a window before them (signoff
sim, tt, 2026-12-21, the run of the first failure of "A lock run from a
pinned start"); a 20 GHz sine gave 7437 steps, a median of 6.76 ps and a
largest of 10.02 ps, at 46 ms a step (signoff sim, tt, 2026-12-21).

In that second run the error had settled to -5.4, -4.9, -5.2 and -2.4 ps in
the four windows before the sine started, and read -13.1, -28.8, -21.9 and
-18.5 ps in the four with it, so lock was not declared and the jitter read
33.3 ps. The sine's network shares only the ground with the circuit, so the
move is the simulator's: at the fine step the loop settles about 15 to 25 ps
away from where it settles at a 31 ps step, and it needs windows to move
there. That puts in question every figure read at the 31 ps step to that
accuracy, the trim deck's included. The fine step is taken out of the lock
run again; the lock-jitter-step row stays open with this finding, and a lock
run with the whole closed loop at a finer step, to see where it settles, is
the next thing to run.

A name given twice
------------------

The lock run's constant for its fine-step windows was named ``FINE_WINDOWS``,
the name the trim search already used for its narrow ramps (seven windows),
so the later definition (four) shortened the narrow ramps of every set-up
run from then on. The first set-up at tt, before it, chose trim -8; those
after it chose -9 from the same wide-ramp result (signoff sim, tt,
2026-12-21); a rerun of the later narrow-ramp deck reproduced its waveform
bit for bit. The lock run's constant is gone with the fine step, and the
narrow ramps have seven windows again.

A lock run voided by a vector name
----------------------------------

The first lock run on the pinned start at tt wrote its waveform with
``v(xcore.ref)``, but ``ref`` is a port of the core and so a node of the
deck's top level; ngspice ran the whole 23 minutes and then failed on the
missing vector (signoff sim, tt, 2026-12-21). The name is now ``v(ref)``, and
a deck whose recorded names change is first run for 3 ns (about a minute
under hsa) before a long run.

Ring bench at ff past its time limit in CI
------------------------------------------

The project's CI of a1781ab failed: the ring bench at ff had not finished
after signoff's default 30 minutes (exit 1 after 2974 s), where a clean clone
of the same commit on this machine took 1676 s. Its band map runs 32 points of
the ring path in two decks side by side, and signoff starts its three corners
together with the lock bench's, so up to 21 ngspice runs shared 8 cores while
the lock bench set up. The ring bench now runs at a lower priority (nice 10),
so that the lock bench, whose run at ff is CI's longest path, takes the cores
first, and its limit is 60 minutes.

A shorter pulse of en (tried, not kept)
---------------------------------------

The ring comes into its window only five to seven windows after en rises in
the lock run, and those windows are a quarter of its cost at ff. With en low
for 2 ns (1 to 3 ns) instead of 15, vmid dipped less (0.38 V averaged over the
first window at tt, 0.78 V at ff, against 0.02 V at ff with the long pulse)
and was within 3 mV of its final level from the second window on (hand probes
of the lock deck with the detector never armed, tt and ff, under hsa,
2026-12-22). At tt the ring came into its window in the fourth window, but its
error still drifted from -51 to -101 ps over the next four. At ff it never
did in nine windows: they opened 13.34 to 13.43 ns apart, where the preset
band map, on the ring path's own deck, puts eight periods at 12.5 ns for the
same codes and vc (band 1, fine 249). So the wait is not vmid's recovery
alone, and the pulse stays at 15 ns; why the core's windows come so far apart
before the ring is captured is open with finding R4.

The set-up under CI's load
--------------------------

The lock bench's set-up is to take at most 5 minutes at every corner. On its
own it took 202 to 254 s (signoff sim at each corner, 2026-12-21), but
495 to 572 s in CI (clean clone of a1781ab, 8 cores), where signoff starts the
three corners of both benches at once and up to 21 ngspice runs shared the
cores: each corner's set-up ran the preset band map on half the cores (four
decks) beside the pump deck, and the ring bench two band-map decks. The
set-up's longest chain was the pump deck, then the trim search's wide ramp,
then its two narrow ramps; at ff on its own these took 48, 193 and about
165 s (set-up of 403 s, hand run from CI's decks, 2026-12-22), and a step of
the trim deck cost 4.8 ms a Newton iteration at ff against 2.6 at tt.

Changes (attempt 2; the small decks were attempt 1):

- the ring bench runs at a lower priority (see "Ring bench at ff past its time
  limit in CI");
- the preset band map runs on a quarter of the cores (two decks of four
  points), which still end before the trim search does; at tt its frequencies
  moved by up to 2.4 MHz (band 3's low end) and the fine code from 656 to 657,
  since each point now follows a different one in its deck;
- the wide ramp runs beside the pump deck, with the pump's reference started
  at 0.9 V instead of its settled level: the sampler's zero and the replicas'
  shift, which centre the narrow ramps, do not involve the pump, and the guess
  only picks the narrow ramps' two codes, which run with the settled
  reference. The wide ramp then left -10.3, -19.7 and -21.0 ps at tt, ss and
  ff (-10.3, -20.3 and -23.8 with the settled reference), which moved ff's
  narrow codes from -15 and -9 to -13 and -7, and the trim codes stayed -8, -8
  and -14.

The set-up then took 274 s at tt, 251 s at ss and 361 s at ff (signoff sim at
each corner, 2026-12-22; tt and ss each beside one or two other lock runs, ff
on its own). ff is still over 5 minutes on its own: its two trim stages, each
of about 10 windows on the trim deck, are 170 to 190 s each, and the next
step is a single trim stage, with the narrow ramps' centre from a deck of the
replicas and the sampler alone. With the trim decks and the lock run at 15.6 ps
(see "The lock run at 15.6 ps") the set-up took 271, 244 and 318 s at tt, ss
and ff (signoff sim, 2026-12-22), and 414, 413 and 436 s in CI on a clean
clone of 8f2c996 (8 cores), against 495 to 572 s in CI of a1781ab.

The trim deck at finer steps
----------------------------

The same narrow-ramp trim deck at tt (trim -8, the ramp's errors 5.3 ps
apart) was run at four maximum steps (hand runs of the deck the lock bench
wrote, 2026-12-22; they ran without the benches' one-thread setting, on two
threads, so their times are only relative):

.. list-table::
   :header-rows: 1

   * - Step
     - Pump's zero
     - Sampler's zero
     - Offset
     - Pump's step
     - Time
   * - 31 ps (as the bench runs it)
     - -2.44 ps
     - -3.27 ps
     - +0.83 ps
     - 0.0588 mV/ps
     - 83 s
   * - 15.6 ps
     - +1.32 ps
     - +2.47 ps
     - -1.15 ps
     - 0.0517 mV/ps
     - 104 s
   * - 7.8 ps
     - -0.54 ps
     - +2.63 ps
     - -3.17 ps
     - 0.0532 mV/ps
     - 196 s
   * - 3.9 ps
     - -0.58 ps
     - -2.47 ps
     - +1.89 ps
     - 0.0534 mV/ps
     - 310 s

The pump's zero and step settle from 7.8 ps down: at the bench's 31 ps the
pump's step reads 10 % high, so the loop gain that sizes the lock run does
too, and the pump's zero is 1.9 ps off. At ff the step matters more: the wide
ramp at trim 0 left -21.0 ps at 31 ps and -7.1 ps at 15.6 ps, and the trim
search chose -14 and -8 (set-up of the ff lock bench at each step,
2026-12-22). The sampler's zero jumps between two
ramp points, about -3 and +2.5 ps, with the step: it lies near their midpoint,
and the ramp resolves it only to its spacing, so the offset that sets the
trim moves by about 5 ps (two to three codes) on a numerical detail. Both are
open: the trim search should find the sampler's zero more finely than the
ramp's spacing, and the trim decks should run at 7.8 ps, at 2.4 times the
time. The lock run's 31 ps step bears on the same charge (see "Jitter at a
fine step").

Shorter preset points and the iteration limit (tried, not kept)
----------------------------------------------------------------

Two more attempts at the set-up's and the lock run's cost at ff (attempt 3
for the set-up's time):

- The preset band map's points dwell 14 ns, of which the first 6 ns settle
  after the codes and vc step. With 10 ns and 4 ns (two decks of four
  points, ff, hand run under hsa, 2026-12-22) the decks took 170 and 204 s
  against about 230 and 270 s, but the frequencies moved by up to 5.2 MHz
  (band 3's low end, 792.6 against 797.8 MHz; band 1's 586.6 against
  590.6 MHz) and the fine code from 249 to 265. The ring path has not
  settled 4 ns after a step of its codes, so the dwell stays. Even at 6 ns
  each point still carries about 2 MHz of the point before it: splitting the
  same points over two decks instead of four moved band 3's low end at tt by
  2.4 MHz (see "The set-up under CI's load"). The loop takes up such an
  error through vc, but the preset's fine code is good to about 10 codes only.
- The lock run costs about 1.5 times as much a window at ff as at tt
  because ngspice takes 7.9 Newton iterations a step there against 5.1 and
  rejects 16 % of its steps against 10 %, at the same 10.6 to 10.9 ms an
  iteration (signoff sim lock runs at tt and ff, 2026-12-22). Raising the
  iteration limit of a time point (itl4) from 10 to 30 changed nothing: the
  first 130 ns of the ff lock deck took the same 44,289 iterations and 857
  rejected steps either way (hand runs, 2026-12-22), so the steps are
  rejected on their truncation error, not for want of convergence.

The lock run at 15.6 ps
-----------------------

The lock deck of the tt bench run (band 1, fine 657, trim -8, set up at
31 ps) was run whole at three maximum steps (the bench's run at 31 ps, hand
runs at 15.6 and 7.8 ps on two threads, 2026-12-22):

.. list-table::
   :header-rows: 1

   * - Step
     - Start error
     - Settled in
     - Held error
     - dj_pp_ps
     - vc at the end
     - Steps (rejected)
   * - 31 ps (50 a period)
     - -107.5 ps
     - 16 windows
     - -3.42 ps
     - 12.73 ps
     - 0.8556 V
     - 20,230 (2,035)
   * - 15.6 ps (100 a period)
     - -126.3 ps
     - 16 windows
     - -3.11 ps
     - 10.91 ps
     - 0.8495 V
     - 33,597 (691)
   * - 7.8 ps (200 a period)
     - -136.9 ps
     - 17 windows
     - -3.67 ps
     - 11.22 ps
     - 0.8459 V
     - 64,918 (0)

The held error and the jitter agree within 0.6 and 1.9 ps at every step, and
15.6 ps is within 0.4 ps of 7.8 ps for the jitter. What the step moves is
the lock point: the free-running error before arming, and so vc at lock,
shift by 29 ps and 10 mV from 31 to 7.8 ps, as the ring's simulated period
does. That is also why forcing a fine step over the last four windows only
moved the settled error by 15 to 25 ps (see "Jitter at a fine step"): the
loop had to move to the new lock point within those windows. At 31 ps the
errors also went back by up to 1.6 ps from one window to the next (-5.1 then
-6.6 ps), where at 15.6 ps they fell in every window and at 7.8 ps went back
by 0.2 ps at most. The trim decks and the lock run now take at most
15.6 ps.

ff's failure to hold lock came from the time step
-------------------------------------------------

At ff the loop never held lock at 31 ps steps: from a start 66.3 ps fast the
error came within 10 ps six windows after arming and then moved by 10 to
20 ps from window to window (+14.5 to -9.5 ps over the held windows; signoff
sim, ff, 2026-12-21 and again 2026-12-22 on the same deck), which finding R4
of the design review put on vmid. At 15.6 ps the same bench, from its own
set-up at that step (trim -8 where 31 ps had chosen -14, loop gain 0.212
where it read 0.190), started 76.6 ps fast, came within 10 ps 13 windows
after arming and fell in nearly every window after (-8.0, -7.2, -6.2, -6.4,
-5.3, -5.1, -2.9, -3.6, -2.8, -2.2, -1.6 ps over the last eleven), and held
-3.75 ps on average with 6.61 ps of jitter and a duty cycle of 51.61 to
51.82 % (signoff sim, ff, 2026-12-22). Two things changed at once, so the
old deck (trim -14, 18 settling windows) was also run at 15.6 ps (hand run,
one thread, 2026-12-22): it settled to a mean of +8.4 ps over the held
windows, still moving by 3 to 6 ps from window to window (+3.5 to +11.9 ps),
with 18.78 ps of jitter, and so did not hold lock either. Both parts came
from the 31 ps step: the integration itself, which at ff rejected 16 % of its
steps on their truncation error and roughly tripled the movement, and the
trim that the 31 ps trim deck chose, about 12 ps off. At 15.6 ps the bench's
lock run took 30,900 steps in 1392 s (41.9 ms a step) against 23,856 in
2143 s at 31 ps. vmid's dip when clk80 starts (review case 1) is a separate
matter and still open.

A set-up of fewer and shorter runs
----------------------------------

In CI of ea7bc8e the set-up took 431 to 447 s. Its runs at ff there took, in
seconds of their own: the pump deck 62, the two preset band map decks 214 and
272, the wide trim ramp 226, the two narrow ramps 220 and 221, the two ring
gain decks 103 and 109, about 1,430 s in all; with three corners at once on
eight cores, the set-ups alone needed over 500 s of the machine. Cutting the
set-up's chain was not enough: its total had to fall (attempt 4).

- The preset band map runs bands 1 and 2 only, one deck a band, and the next
  band out where neither reaches 640 MHz; the preset was band 1 or 2 at every
  corner. Band 1's fine code at tt moved from 657 to 656.
- The pump deck takes a 100 ps step (1.3 mV from the 50 ps levels at ss, about
  0.05 ps of trim).
- The wide ramp is gone. It was there to centre the narrow ramps, but what
  moves their centre is the replicas' shift of the error set on xp, which
  moved from -31.5 ps at ss to +3.2 ps at tt and +22.8 ps at ff (the wide
  ramps of that CI). A deck of the replicas alone, loaded as in the ring
  decks, reads it in 4 s: -30.9, +3.8 and +23.6 ps at ss, tt and ff.
- Two trim decks run at fixed codes -12 and -4, either side of the -8 and -9
  that every corner needed, each over five windows of +-16 ps about the
  detector's zero, the two ramps set off by a quarter of their 8 ps step. The
  sampler does not see the trim, so both decks' windows together give its
  zero to 2 ps, and the trim follows from the pump's zero at the two codes.
  The pump's step at the chosen code is interpolated between the two, which
  differed by 7 % at tt.

Tried and not kept on the way:

- A sampler deck of the detector and the replicas alone, ramped 2 ps a window:
  it took 118 s at ff for 21 windows, since the detector costs about 40 % of
  the trim deck a step, and its ramp missed the sampler's zero because the
  replicas shifted the error by +23.6 ps there.
- Ring gain points of 8 ns (3 ns of settling from the operating point): they
  read -3.93 against -3.81 ps/mV at ff. A first comparison that had found the
  two equal at tt had in fact run 14 ns points, because the hand script set the
  module's constants after its functions had taken them as defaults.
- The operating point of every ring path deck fails Newton's method and dynamic
  gmin stepping and ends in true gmin stepping, 25 to 37 s of a deck; a nodeset
  of the converged solution, tt's or the corner's own, did not avoid it, nor a
  higher iteration limit (hand runs of the ff gain deck, 2026-12-22). Going
  straight to source stepping took 27 against 37 s; it was not taken further.

The set-up then took 107, 110 and 154 s at tt, ss and ff (signoff sim at each
corner, 2026-12-22, started about two minutes apart), and chose trim -7 at tt
(-8 before), -9 at ss (-9) and -7 at ff (-8), with the sampler's zero at
-0.3, -0.7 and -1.1 ps; loop gain 0.146, 0.118 and 0.207 against 0.155, 0.118
and 0.212.

All three locked: held -3.68, -1.55 and -5.69 ps with 10.83, 17.84 and
9.99 ps of jitter at tt, ss and ff, against -2.33, -1.55 and -3.75 ps and
10.85, 17.84 and 6.61 ps with the old set-up's trim (same runs). One code of
trim less moved the held error by about 1.4 ps at tt and 1.9 ps at ff, and at
every corner the loop holds a few picoseconds below the zero that the trim
decks predict, so the trim decks still miss something of the core (an open
item of the trim bench).

In CI on a clean clone of 583b98e (8 cores, 2026-12-22), with all six bench
runs at once, the set-up took 179, 175 and 219 s at tt, ss and ff, within its
5 minutes, the lock bench 1880, 1967 and 1788 s with the same lock figures,
and the whole run 2007 s wall and 203 CPU-minutes, against 2386 s and 239 for
ea7bc8e.


The gain code's target follows the ladder, not the ring
-------------------------------------------------------

The loop-gain calibration counts clk80 with vc preset at the ladder's two
edges and picks the pump's gain code whose multiplier brings the count
difference times the multiplier nearest the target product P (6500 at reset,
for an 80 mV span, 98 uA and 2 pF). The ladder is a divider of the supply, so
its span is 76 mV at 1.71 V and 84 mV at 1.89 V, while P assumes 80 mV. The
count then reads the ring 5 % shallow or steep, and with multiplier steps of
1.19 the calibrated g lands at 0.95 to 1.15 of 0.19 at 1.71 V and 0.86 to 1.04
at 1.89 V, for rings of 1.5 to 5 ps/mV (model only, ``tests/test_model.py``,
kept as listed misses). At 1.8 V it lands at 0.90 to 1.09. Either P set for
the supply or finer multiplier steps would close it; the choice waits for the
pump's gain code and the model bench, and the case stays open.

A first test of the rule expected code 3 for a count difference of 78 at
P = 6500. That expectation was wrong: 78 B_k < 6500 holds for the boundaries
38, 46, 54, 65 and 77, so the rule gives code 5 (84/64), which brings g from
0.146 to 0.191. The test now expects code 5.

A short stop restarted the ring on run's edge
---------------------------------------------

The standby-exit RC of the ring (``xlongr``, ``xlongc``, about 30 ns) was
emptied only through its resistor, so a stop of 15 ns left it at about 1.09 V.
The wait gate then stayed open, and the timeout restarted the halted ring as
soon as run rose. On a ring-path deck at tt with run high at the operating
point and low from 1.16 to 16.16 ns (the lock run's reset), ``rl`` never fell
below half the supply and the ring restarted 0.52 ns after run rose, 11 ns
before the next reference edge. An nfet gated by run's complement
(``xlongd``) now empties the RC while run is low: ``rl`` fell 0.63 ns after
run, and the ring restarted 0.28 ns after the reference edge at 27.46 ns (hand
runs of the deck before and after, 2026-12-22).

The same deck then showed that the RC's wait was too short at ff. With
100 kohm, ``rl`` let the timeout restart the waiting ring 10.2 ns after run
rose at ff, 1 ns before the reference edge at 27.39 ns, while a wait must
outlast a reference period and the arming delay. The resistor is now
200 kohm. On the deck with the final code the ring restarted 0.28, 0.36 and
0.23 ns after the reference edge at about 27.5 ns at tt, ss and ff, and
``rl`` reached half the supply 28 ns after run rose at tt and 22 ns at ff
(hand runs, 2026-12-22). The ring bench's stops rise 6.4 ns or less before
their due edge, so the bench's runs named below, made before this change,
are not affected by it.

The stop cases below then showed a second path. armed follows run through a
0.7 ns delay, so a stop that falls just before or inside the window leaves the
arming latch set. When run rose with the reference at the pin still high, the
reference buffer's release made a rising edge at the ring, and the set latch
let it restart the halted ring. After six of the eight phased stops the ring
ran 3 or 4 edges before the due reference edge (hand run of the ring bench's
early-stop deck at tt). The latch's hold now takes armed as well (``xen2`` is
a nand3), so it clears while run is low and is set again only while the
reference is low. After that no stop left a ring edge before the reference.

The divider's count had no reset, so from a state off the sequence the ring
could need about 13 periods to reach its window. While run is low, flop a now
takes na as well as nd. The count then reaches a state with a and d low (sel
high) within five clocks from any state, and leaves it at the next clock, so
the ring halts in the next window. A count held at 0000 instead would hold sel
high, and a ring that a reference edge restarted just as run fell would run on
with its window open and never halt. With run high the count is unchanged.

The output gate cut its last pulse when run fell
------------------------------------------------

The output gate's synchroniser and retiming latch were reset by run, so en
falling closed the gate at once, in the middle of a high phase. On the
ring-path deck above, run fell 1.16 ns after the operating point, the gate's
enable fell 136 ps later while ckp was high, and the output's high phase was
cut to 469 ps, 30 % of a period. ckp itself ran its whole phase, so the cut
came from the gate and not from the ring's start.

run now reaches the gate only through the request, which the synchroniser
samples on ckp's rise and the latch passes on the next low phase. Both flops
are cleared by run delayed through an RC (``xlater``, ``xlatec``, 7.7 ns from
run's fall to the clear at tt), because a ring that halts in its window holds
ckp high and would otherwise hold the gate open. The clear then ends that
high phase, which has lasted at least the delay. A stop shorter than the delay
leaves the output high until the ring restarts on the reference, so it has one
long high phase and goes on.

The ring bench's early-stop deck now goes on with nine stops on the same
reference grid. Eight fall at eight phases across the ring period that ends at
a due reference edge, each low until 6 ns after that edge while the reference
at the pin is still high, and the next due edge restarts the ring. The ninth
falls 2 ns after a restart, so the ring runs on until the count drains and the
gate closes on a low phase. The bench prints the phase of each fall after
ckp's last rise, the last output pulse before the gate closed, the shortest
output pulse of all the stops (``stop_min_pulse_pct``) and adds the ring edges
between each rise of run and its due edge to ``exit_edges_before_ref``.

.. list-table::
   :header-rows: 1

   * - Stop
     - tt: phase, last pulse (%)
     - ss: phase, last pulse (%)
     - ff: phase, last pulse (%)
   * - 0
     - 73.2, 910.8
     - 94.4, 49.0
     - 121.0, 50.0
   * - 1
     - 30.3, 382.6
     - 20.6, 408.5
     - 77.3, 51.3
   * - 2
     - 42.8, 393.0
     - 33.1, 416.3
     - 51.0, 354.9
   * - 3
     - 55.4, 407.5
     - 45.7, 854.8
     - 63.7, 369.1
   * - 4
     - 67.9, 423.4
     - 58.2, 854.8
     - 76.4, 383.4
   * - 5
     - 80.4, 855.8
     - 70.7, 854.8
     - 88.8, 397.3
   * - 6
     - 92.9, 855.8
     - 83.2, 854.8
     - 1.4, 411.2
   * - 7
     - 5.3, 855.9
     - 95.7, 854.8
     - 14.0, 425.5
   * - 8 (mid-cycle)
     - 41.5, 50.1
     - 32.4, 48.9
     - 47.9, 51.1
   * - Shortest pulse of all
     - 47.25
     - 47.15
     - 47.51

The phase is the time from ckp's last rise to run's fall, in percent of a
period, so a value over 100 % means that the ring was held in its window. A
last pulse of about 50 % closed on a low phase, one of 350 to 430 % ended at
the clear, and one of about 850 to 910 % lasted until the ring restarted,
because run rose before the clear. No stop left a ring edge before its due
reference edge. Every last pulse before the gate closed was 48.9 % or
longer. The shortest pulses of all, 47.2 to 47.5 %, came 0.8 to 15 ns after a
restart with the gate open, in the range of the early-stop cases (48.8, 46.9
and 47.2 %). These are the ring
bench's runs (``signoff sim signoff/mocrel.toml ring --corner tt``, ``ss`` and
``ff`` on the code of d4449f4, 2026-12-22), which took 479, 386 and 784 s wall
and 883, 713 and 1314 CPU-seconds beside other runs.

The replica's restart copy
--------------------------

The replica's copy of the restart node was precharged through a pfet gated by
the reference itself, which fought the discharge during the reference's rise,
where the ring's precharge is off for its whole window. The copy also had no
keeper, no wire load and nothing on its inverter's output. The precharge is
now a pfet gated by sel in series with one gated by the reference, so it is
off from sel's rise until the reference falls, and the copy has the ring's
keeper (its pull-down enabled by sel), the node's 2 fF and a nand3 and an
oai21 on the inverter's output for the ring's pair control and hold release.

A ring-path deck with the old copy beside the new one, both fed by the same
reference, measured the delay from the reference at the ring to each node.
The old copy's restart node fell 4 to 6 ps before the ring's, and its pair
gate output ran from 4.8 ps early to 0.9 ps late over the corners. The new
copy tracks the ring's node, and its pair gate output is late by a nearly
constant 4.6 to 5.3 ps, the load of the output buffer that the fbp side also
carries.

.. list-table::
   :header-rows: 1

   * - Delay from the reference (ps)
     - tt
     - ss
     - ff
   * - Ring's restart node ``lb`` falls
     - 26.1
     - 37.5
     - 20.4
   * - New copy ``ld`` falls
     - 25.9
     - 37.0
     - 20.4
   * - Old copy falls
     - 21.4
     - 31.4
     - 16.7
   * - Ring's ``gop`` rises
     - 145.3
     - 188.9
     - 119.0
   * - New copy ``goprep`` rises
     - 150.2
     - 194.2
     - 123.7
   * - Old copy rises
     - 143.2
     - 184.1
     - 119.9

The figures are the first window after the ring waited for the reference
(hand runs at each corner, 2026-12-22, on the code of d4449f4). At ss the
ring's node fell 6 ps later in the following windows, where the reference
came up to 100 ps before the ring's own edge and the earliest-restart device
was still turning on. The replica holds that device on, as the ring has it at
lock.

The new copy loads sel and the reference differently, and the ring's
realigning factor at ss moved with it. On the ring bench's own beta decks at
ss (band 2, fine 649), the early factor was 0.8650 with the ring path of
c7e15f2, 0.8634 with all the changes here but the old copy, and 0.8517 with
all of them (hand runs of the bench's decks, and the bench's run at ss). That
meets the specification's 0.85 by 0.0017. Which load moves it has not been
found.

The detector's window at ff
---------------------------

The core's detector window (``sel_pfd``) closed one kit delay cell after sel
fell. With errors of about 100 and 50 ps of either sign, it closed 38 ps after
the later of up and dn at ff, 137 ps at tt and 277 ps at ss, so at ff a
larger error would have been cut. A second delay cell
(``clkdlybuf4s25_1``) now follows the first. ``make window`` runs the ring path
and the replicas into the loop's detector with vc held, the reference set off
from the armed ring's own period by 0, +100, -100, +50 and -50 ps, and prints
the least margin between the window's fall and the later pulse's fall at half
the supply.

.. list-table::
   :header-rows: 1

   * - Least margin (ps)
     - tt
     - ss
     - ff
   * - One delay cell (hand runs of the same deck)
     - 137
     - 277
     - 38
   * - Two delay cells (``make window``)
     - 298
     - 494
     - 164

The second row is from ``make window CORNER=tt`` (and ``ss``, ``ff``) on the
code of d4449f4, 2026-12-22, which took 314, 325 and 355 s. The least margin is the window
with the ring about 100 ps late, and the margin shrinks about one for one with
the error, so the window holds errors of about 260 ps at ff.

The lock bench can print the same margin in its armed windows from
``v(xcore.xloop.sel_pfd)``, ``v(xcore.xloop.up)`` and ``v(xcore.xloop.dn)``
against ``v(ref)``. The window now closes up to 1.73 ns after the reference at
ss, near the ring's next own edge. A second edge inside the window is
ignored, because both of the detector's flops stay set until it closes.

The lock test against the reference
-----------------------------------

The lock test read the held windows through the detector's replicas alone.
Under realignment an error moves the mean of 64 held periods by only about
a seventieth of itself, so the 1 ps mean-period test let a ring pass that
was tens of picoseconds off, nothing showed whether the held windows had
seen the reference, and jitter and duty were read at 0.9 V at every corner.
The lock bench now records the ring's ``seen`` and the reference at the pin
(``ref_in``). Lock needs, besides the held errors within 10 ps and the mean
period:

- every reference edge at the pin in the held windows followed by ``seen``
  within a quarter of a period, so that the ring's window held it;
- the held windows one reference period apart;
- the first reference edge after en rises held (see "The first reference
  after en").

``dj_pp_ps`` is the peak-to-peak time-interval error of the output's rising
edges against the reference's own grid, whose period is the least-squares
period of the pin's edges over the held windows divided by 8, with only the
phase fitted. Every edge of the lock run is read at half the corner's supply.
The unit tests give the known answers: a ring 1 % slow and restarted at
every reference edge keeps its mean period within 2 ps of the reference's
eighth but reads 109.4 ps against the grid, and a 300 ps rise with a 50 ps
fall at ss reads 50.00 % duty at 0.855 V where 0.9 V gives 49.41 %.

On the circuit of 583b98e the new test failed at every corner, because the
ring held the reference only from the fifth, fourth and sixth edge after en
at tt, ss and ff (lock runs at 7.8 ps with that set-up's codes, through
``signoff sim``, 2026-12-22), which finding R14 traced to the standby-exit
RC.

The replica deck voided by the old lag
--------------------------------------

With the trim decks' sources crossing mid-supply at their listed times (see
"The trim decks with the core's timing"), the first bench run at tt stopped
in the replica deck: its detector read +104 ps off the errors set on xp,
past the deck's 100 ps limit (``signoff sim``, tt, commit 074ce37,
2026-12-22). The deck still had xp fall 92 ps after the reference at zero
error, a lag that only placed the old 100 ps ramps, whose listed times were
their starts. In the core at lock the replicas put refd 252.8 ps after the
reference and fbp 254.7 ps after xp falls (lock run at tt, 7.8 ps), so xp
falls with the reference, and the lag is now zero. The replica deck then
read a shift of +12.2 ps at tt.

The trim decks with the core's timing
-------------------------------------

The trim decks drove ref, xp, sel and clk80 from ideal sources on the nodes
with 100 ps edges and the tt timing at every corner. The lock run now reads
the core's timing over its held windows and prints it (``sel_lead_ns``,
``sel_close_ns``, ``clk80_rise_ns`` and the 10 to 90 % edge times). On the
circuit with the replica that copies the ring's restart path (lock runs at
7.8 ps at the set-up's codes, 2026-12-22) it read:

.. list-table::
   :header-rows: 1

   * - Corner
     - sel before xp falls
     - sel falls after ref
     - clk80 rises after ref
     - ref rise
     - xp rise, fall
     - sel rise, fall
     - clk80 rise, fall
   * - tt
     - 1.118 ns
     - 0.432 ns
     - 5.381 ns
     - 30 ps
     - 496, 459 ps
     - 109, 72 ps
     - 316, 183 ps
   * - ss
     - 1.048 ns
     - 0.576 ns
     - 5.635 ns
     - 38 ps
     - 467, 442 ps
     - 130, 100 ps
     - 391, 264 ps
   * - ff
     - 1.180 ns
     - 0.339 ns
     - 5.234 ns
     - 26 ps
     - 531, 485 ps
     - 95, 57 ps
     - 290, 137 ps

The ring's own edge on xp is thus about five times slower than the decks
drove it. The decks now take these figures at each corner, each node driven
through 200 ohm by a source with linear edges of the core's 10 to 90 % time,
and sel falls when the core's does. The lock run also prints the margin of
the detector's window (``sel_pfd`` falling) over the end of the later of the
detector's up and dn pulses in the armed windows. With one kit delay cell
stretching the window it was 212 to 221 ps at tt, 298 to 307 ps at ss and
151 to 156 ps at ff, so the core's window did not cut the pulses near lock;
with the two cells of the circuit's repair the least margins were 370, 508
and 273 ps in the bench's last runs.

The bench's first run with these decks (tt, on the circuit of 583b98e,
2026-12-22) chose trim -8 and predicted the pump's zero at -0.64 ps; the
loop held -2.29 ps, 1.64 ps below it, where the decks of 583b98e had left
3.2 ps between them at tt. In the last runs (commit 7a33713) the loop held
-3.32, -2.35 and -2.97 ps against the decks' -0.64, -0.29 and +0.15 ps at
tt, ss and ff, 2.68, 2.05 and 3.12 ps below them, where the decks of 583b98e
had left 3.2, 1.8 and 5.1 ps. The spread over the corners has narrowed, but
the decks still miss about 2 to 3 ps of the core, which the trim bench
under mismatch must account for.

The first reference after en
----------------------------

The lock run now requires the first reference edge after en rises to be held
by the ring's window, and prints the number of edges missed before the first
held one as ``first_held_window``. In the bench en rises 1.375 ns after a
reference edge, so the first edge comes 11.1 ns later. With the standby-exit
RC emptied while run is low but its resistor still at 100 kohm (this branch
merged with the circuit's first repair, lock runs at 7.8 ps at the set-up's
codes, 2026-12-22), the ring held the first edge at tt and ss but missed it
at ff: sel fell at 27.17 ns, the reference reached the ring at 27.39 ns and
``seen`` stayed low, so the timeout had restarted the ring about 11 ns after
en. The circuit's repair doubled the resistor for the same reason (see "A
short stop restarted the ring on run's edge"), and the bench's last runs held
the first edge at every corner. The bench's timing of en is not moved,
because any phase of en against the reference is allowed.

After the first held edge the error drifted by tens of picoseconds a window
while vmid recovered from the pulse of en. In the last runs the windows of
the next five edges read +65.0, -28.5, -64.1, -97.5 and -118.2 ps at tt,
+102.5, +92.0, +29.8, -60.2 and -86.7 ps at ss, and +141.6, +41.6, -4.5,
-33.0 and -52.2 ps at ff, still moving by 19 to 27 ps a window at the end.
The unarmed windows were cut from ten to six: the first edge, two windows
more and the three that give the start error. The start error is therefore
read while the error still drifts, and the loop is armed 20 to 50 ps further
off (-136.1, -107.8 and -64.7 ps in the first armed windows); it takes that
up as it settles.

The lock run at 7.8 ps
----------------------

The plan reads dj_pp_ps at 200 steps a period of the output, and the lock run
held its windows at 15.6 ps (100 a period). The lock point moves with the
step, so a finer step for the held windows alone moves the loop while they
run. Three ways were tried:

- A dummy sine that forced the step through the truncation error over the
  last four windows of a 31 ps run: the held error moved by 15 to 25 ps, lock
  was not declared and the jitter read 33.3 ps (see "Jitter at a fine step",
  2026-12-21).
- The whole tt lock deck at 7.8 ps by hand: 11.22 ps against 10.91 ps at
  15.6 ps, in 64,918 steps against 33,597, on two threads (see "The lock run
  at 15.6 ps", 2026-12-22).
- Whole lock runs at 7.8 ps at every corner with the codes of the set-up of
  583b98e, three side by side through ``signoff sim`` with the new checks
  (2026-12-22), beside a tt run at 15.6 ps:

.. list-table::
   :header-rows: 1

   * - Run
     - Lock run
     - Steps
     - dj_pp_ps
     - Held error
   * - tt, 15.6 ps
     - 712 s
     - 36,914
     - 10.83 ps
     - -3.68 ps
   * - tt, 7.8 ps
     - 1201 s
     - 71,382
     - 10.90 ps
     - -3.95 ps
   * - ss, 7.8 ps
     - 1311 s
     - 79,462
     - 17.87 ps
     - -2.09 ps
   * - ff, 7.8 ps
     - 1093 s
     - 58,454
     - 8.42 ps
     - -5.00 ps

At 7.8 ps no step was rejected, so the step count follows the run's length,
and a run costs about 1.7 times its 15.6 ps time. The whole bench, the trim
and replica decks included, now runs at 7.8 ps: its set-up took 66 s at tt
and 73 s at ss (the set-up of 583b98e took 107 and 110 s at 15.6 ps in the
runs of that commit). Set back to 15.6 ps, the one constant ``STEP`` cuts the
lock run's cost by about 40 %.

The bench's last runs, all at 7.8 ps with six unarmed windows, took 1321,
1421 and 1148 s wall at tt, ss and ff (1567, 1614 and 1444 CPU-seconds),
each within 30 minutes, with the three corners started two minutes apart
(``signoff sim
signoff/mocrel.toml lock --corner tt``, ``ss`` and ``ff`` on commit 7a33713,
2026-12-22). The lock runs took 60,070, 72,998 and 51,990 steps at 19.1,
17.4 and 18.2 ms a step, and dj_pp_ps read 11.78, 14.81 and 9.55 ps. CI runs
every bench at once, so its times will be longer.

Where the lock run's time goes
------------------------------

The lock run pauses at en's rise, at the arming and at the start of the held
windows, and the bench prints the analysis time of each part
(``lock_reset_s``, ``lock_unarmed_s``, ``lock_settle_s``, ``lock_held_s``);
a pause moved an RC test deck's waveform by under a microvolt, and the tt
run at 15.6 ps with the pauses gave the same held error and jitter as the
bench's run of 583b98e without them (-3.68 and 10.83 ps). At 7.8 ps a window
costs about 26 to 36 s. At tt on the circuit of 583b98e (this branch at
commit ee44508, ten unarmed windows) the parts took 30, 269, 718 and 278 s,
with 66 s of set-up, 1382 s in all. The first part is the operating point
and the 16 ns reset. The unarmed windows were cut from ten to six (see "The
first reference after en"). The settling is sized from the measured loop
gain to bring 100 ps within 2.5 ps; in the last runs the error came within
10 ps four to six windows before the held windows began (two at ff in the
run at the codes of 583b98e), so it was not cut. The held windows are the eight that the lock
test and dj_pp_ps need. In the bench's last runs (commit 7a33713) the parts
took:

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
   * - Set-up (``setup_s``)
     - 112 s
     - 88 s
     - 116 s
   * - Operating point and reset
     - 42 s
     - 61 s
     - 64 s
   * - Six unarmed windows
     - 228 s
     - 233 s
     - 197 s
   * - Settling (21, 29 and 16 windows)
     - 671 s
     - 822 s
     - 490 s
   * - Eight held windows
     - 217 s
     - 170 s
     - 225 s
   * - Bench, wall
     - 1321 s
     - 1421 s
     - 1148 s

Gain code off by 7 % at the low codes
-------------------------------------

Codes 0 to 3 run their sample pair at twice the code's multiplier and halve the
result with a second group of 15 reference units. In the first version the
second group shared the reference cascode, which then carried twice the current
of the output cascodes at the same density. Its source sat lower, the reference
units had more drain voltage than the output units, and code 0 gave 7.1 % more
current than 35/64 of the unit current at tt and 6.2 % more at ff (a hand deck
of the pump at vc 0.9 V against the pump of 7dfb3f3, 2026-12-23). The second
group now has its own cascode, equal to the first, and code 0 came within 0.1 %
at ff in the same deck.

Pump bench operating point at ss
--------------------------------

The pump's vmid passes through a poly resistor to vref, and the block bench only
pinned the ladders and the parked gates. A hand deck of one pump at ss without
nodesets found an operating point with vref near 83 V and s above the
supply, from which the reference can start only by leaving a state the circuit
never reaches. The block bench now also starts vref, s and o of every pump at
0.9 V.

The gain step had no level to preset to
---------------------------------------

The logic's gain step presets vc to the ladder's low edge and then to its high
edge (``preset_level`` 1 and 2) and counts clk80 at each. The loop capacitor
preset vc to vmid whatever the level, and the core had neither a
``preset_level`` nor a gain pin, so the count difference was zero and the step
always ended in cal_fail.

The window comparator now brings its ladder taps out as vlow and vhigh, and the
loop capacitor's preset buffer takes its input from vmid, vlow or vhigh through
three transmission gates decoded from level1 and level0 by kit cells (levels 0
and 3 pick vmid). The taps see only the buffer pair's gate, so the ladder
carries no DC load, and at level 0 the buffer follows vmid as before. The gain
and level pins run through ``loop`` and ``mocrel_core``.

On the loop capacitor's bench, with an equivalent ladder and preset held high
through levels 0, 1, 2 and 3 for 60 ns each, vc settled on its tap as follows
(``tools/simdeck benches/blocks/loopcap.sp`` at each corner, commit 598e234,
2026-12-23):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - vc less vmid, level 0
     - -0.78 mV
     - -0.80 mV
     - -0.88 mV
   * - vc less vlow, level 1
     - -0.84 mV
     - -0.94 mV
     - -0.91 mV
   * - vc less vhigh, level 2
     - -0.76 mV
     - -0.73 mV
     - -0.89 mV
   * - Settling to 1 mV, level 0 to 1
     - 9.3 ns
     - 12.2 ns
     - 6.2 ns
   * - Settling to 1 mV, level 1 to 2
     - 21.7 ns
     - 23.5 ns
     - 16.3 ns
   * - Settling to 1 mV, level 2 to 3
     - 9.1 ns
     - 11.0 ns
     - 4.4 ns

At level 0 the preset error, the settling and the release step into vc match
those of the circuit without the mux within 0.1 mV and 0.3 ns, the leakage at
125 C is unchanged, and vmid rises 10 to 12 mV less at the release. Each switch of the mux kicks the tap that it connects by 13 to 36 mV,
which the ladder recovers in a few nanoseconds, well inside the 16 settling
cycles of the gain step. On the window comparator's bench, 15 fF on each tap
for the idle mux and its wire moved the thresholds by 0.49 mV at tt (one step
of the 1 mV sweep, on the low side) and by under 0.01 mV at ss and ff.

The lock bench at the logic's gain code
---------------------------------------

The lock bench ran the pump at its unit current, while the product runs it at
the gain code that the logic's gain step sets. The bench now predicts that step
from the ring path's error a volt at the preset codes. The ring gain decks hold
vc at the ladder's edges at the corner's supply (0.817 and 0.893 V at 1.71 V,
0.903 and 0.987 V at 1.89 V), because the ring bench's levels of 0.86 and
0.94 V do not follow the supply. The count step is then::

   dn = round(-4096 * error_per_volt * span / T_REF)

with span the ladder's span at the supply, and the code follows from the
logic's rule at P = 6500. A step at which the logic would raise cal_fail fails
the bench. The pump deck and the two trim decks then run at that code, and the
lock deck holds ``preset_level`` at 0.

The code is known only after the band map and the ring gain decks, so the set-up
runs the band map beside the replica deck, then the ring gain, the pump deck and
the trim decks in turn. Running the pump deck at every code beside the band map
would save its 15 s, but a hand run of three pumps in one deck took 36 s against
10 s for one, and eight pump decks a corner would load CI's cores while the
three corners' band maps run, so it was not taken.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Ring gain at the ladder's edges
     - -3.29 ps/mV
     - -2.55 ps/mV
     - -3.08 ps/mV
   * - Count step, gain code
     - 86, 4
     - 64, 6
     - 85, 4
   * - Loop gain
     - 0.182
     - 0.204
     - 0.180
   * - Trim
     - -8
     - -6
     - -8
   * - Set-up (``setup_s``)
     - 146 s
     - 154 s
     - 172 s
   * - Held error, less the trim decks' zero
     - -3.38 ps, -2.57 ps
     - -5.85 ps, -5.52 ps
     - -2.70 ps, -1.84 ps
   * - dj_pp_ps
     - 11.93 ps
     - 16.32 ps
     - 9.10 ps
   * - Locked power
     - 5.113 mW
     - 4.850 mW
     - 5.578 mW
   * - Bench, wall
     - 1351 s
     - 1195 s
     - 1310 s

These are ``signoff sim signoff/mocrel.toml lock`` at each corner on commit
be1e5c9 (2026-12-23), the ss and ff runs started about 6 and 10 minutes after
tt's. All three locked with the first reference edge after en held. The set-up
took 112, 88 and 116 s before (commit 7a33713). In the tt run the band map took
about 22 s, the ring gain 15 s, the pump deck 15 s and the trim decks 92 s of
wall time. At ss the loop held 5.5 ps below the trim decks' zero, against
2.05 ps at the pump's unit current.

The pump bench's reads and the top code at ss
---------------------------------------------

The pump's block bench is three decks, each run with ``tools/simdeck`` at one
corner: ``benches/blocks/chargepump_codes.sp`` reads up and dn at every gain
code, ``chargepump.sp`` reads code 4 at held vc, the trim codes, the headroom at
codes 0, 3 and 7, the lock step, the disabled pump and the loop capacitance,
and ``chargepump_start.sp`` times the settling after cp_en and reads the
leakage. Every pump that is not timing its start is enabled from the operating
point with o and s at 0.9 V. Each current is the mean of three clk80 cycles,
and a deck fails unless the three cycles before agree within 0.2 % of the up
current.

dn is never read alone. With up off, up's current flows into the dummy, which
sinks only 30 uA, so the up source collapses and the reference is disturbed.
In a trial at tt (two pumps, codes 4 and 7, dn alone from the operating point
and then up alone), up was still 1 % low 100 ns after the switch. The benches
read dn as up alone less up and dn together. The headroom ramps do the same,
with both ramps rising so that the current into the pump's own vc capacitance
cancels.

The decks run with 125 ps steps. In the same trial the currents came within
0.06 % of those at 31 ps steps, in 28 s against 63 s.

At ss the integrator moves for 400 to 700 ns after the operating point, so the
codes deck reads up at 750 ns. Read at 375 ns, every code failed its settling
check at ss.

At ss (1.71 V, 125 C) code 7 is not 119/100 of code 6 once settled. The codes
deck read 200.6 against 188.9 uA for up (1.062) and 200.2 against 188.4 uA for
dn, and every read passed its settling check
(``tools/simdeck benches/blocks/chargepump_codes.sp ss``, commit 280d42b,
2026-12-23). The reference loop runs out of range: the integrator's output o
sits at 1.684 V, 26 mV below the supply, so the loop has no gain left. The
reference nmos xmn then has 0.11 V from drain to source (p 0.924 V, mn_s
0.810 V) with 0.87 V from gate to source, so it works in triode, and with the
degeneration xmn_deg it caps the reference current. At code 6 o sits at
1.524 V and xmn has 0.23 V across it, and the code is 0.7 % low against code
4. At tt o is 1.15 V at code 7 and xmn has 0.49 V across it.

The code 4 deck fails its settling checks at tt. After the trim DAC switches, up
moved by 0.34 to 0.37 % between the last two three-cycle windows of each
100 ns hold (codes -16, -1 and 15), and up less dn at vc 1.3 V moved by
0.7 uA. Its clk80 charge read -2.8 fF, so that read does not measure the input
charge yet.
