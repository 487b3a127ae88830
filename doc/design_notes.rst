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
