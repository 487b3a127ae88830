mocrel datasheet
================

mocrel multiplies an 80 MHz reference by 8 and forwards a 640 MHz clock into a
1 pF load. It runs from 1.8 V +-5 % at junction temperatures from -40 to
125 C. This sheet gives the analog core as it stands. The logic is built and
passes its reset test, while its bench around the model, the model's fit to the
block benches and the layout are not built yet, so the rows that depend on them
are listed as open, and every figure names the run that made it and whether it comes from the
schematic, the model or an extracted layout.

Operation
---------

The ring of three pseudo-differential delay cells and a realignment pair runs
at eight times the reference. Once per reference cycle the divider raises sel,
and the ring holds its own edge at the pair from its next rising edge. The
first rising reference edge in the window restarts it, whether the ring's own
edge has arrived or not. If no reference edge comes, a replica delay line
restarts the ring about one period after the window opened, so the ring and
clk80 keep running without a reference. The detector and the sampler compare
two replicas inside the ring: refd, the reference's restart path, and fbp, the
pair's input gate driven by the ring's own edge. The pump charges a single
2 pF MIM capacitor, and vc scales the bias DAC's current by about
(1 + 0.32 (vc - vmid)).

You start the core with en low, so that the ring halts in its window. While
run is low, the divider's count reaches its window state within five clocks
from any state, so the ring halts at its next window. When en or stby falls,
the output gate closes on the output's next low phase. If the ring halts in
its window first, the last high phase lasts until the gate's flops are cleared
(6.75, 7.75 and 8.60 ns after run falls at ff, tt and ss), or until the ring
restarts if run rises sooner. When en rises with arm high, the ring waits for
the next reference edge, whatever the length of the stop, and restarts on it.
The wait is bounded by an RC timeout of about 22 ns at ff, 28 ns at tt and
over 40 ns at ss (hand runs of the lock-start deck, 2026-12-22). A stop too
short for the ring to reach its window (at most about six periods, not
measured) leaves it running, and its next windows realign it. The detector is armed by cp_en,
while the pump and its switched-capacitor reference run whenever bias_en is
high.

Pins of the analog core
-----------------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref_in
     - in
     - 80 MHz reference from the pad
   * - en, stby, stby_ack
     - in
     - run = en and not (stby and stby_ack); run low halts the ring in its
       window, stops the reference buffer and holds clk80 low
   * - arm
     - in
     - lets the reference restart the ring inside the window
   * - cp_en
     - in
     - arms the detector
   * - bias_en
     - in
     - bias DAC, pump and pump reference on
   * - preset
     - in
     - drives vc to the level that preset_level selects
   * - preset_level[1:0]
     - in
     - vc's preset level: 0 (and 3) vmid, 1 the window comparator's low
       threshold, 2 its high threshold
   * - comp_en
     - in
     - window comparator on
   * - out_en
     - in
     - output gate, opened and closed on a low phase of the ring
   * - band[3:0], fine[9:0]
     - in
     - coarse band and fine code of the bias DAC
   * - trim[4:0]
     - in
     - pump up/down ratio, two's complement; a step moves the offset by about
       3 ps at negative codes and under 1 ps at positive ones (lock bench, tt)
   * - gain[2:0]
     - in
     - pump gain code, up and dn currents and the trim's steps at M/64 of the
       pump's unit current, M = 35, 42, 50, 59, 71, 84, 100, 119 for codes 0 to 7
   * - clk_out
     - out
     - 640 MHz output into 1 pF
   * - clk80
     - out
     - divider clock for the logic, held low while run is low and for eight
       cycles after
   * - ref
     - out
     - buffered reference for the logic's Gray counter
   * - early, seen
     - out
     - sampler sign (ring's edge first), reference seen in the last window
   * - above, below
     - out
     - vc above 0.94 V or below 0.86 V (at 1.8 V supply)

Results
-------

All figures are from the schematic with estimated wire loads. The ring
bench's are from CI's ``signoff run`` on a clean clone of commit 71b953c
(2026-12-22); the lock bench's from
``signoff sim signoff/mocrel.toml lock`` runs at each corner on commit be1e5c9
(2026-12-23), with the trim decks and the lock run at 7.8 ps steps and the
pump at the gain code that the logic would set. The rows of the model, the logic,
the noise estimate and the gate and standby benches are not built yet and
stand open.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Lowest frequency (band 0, fine 0, vc 0.86 V)
     - at most 480 MHz
     - 424.5 MHz
     - 388.7 MHz
     - 460.1 MHz
   * - Highest frequency (band 15, fine 1023, vc 0.94 V)
     - at least 720 MHz
     - 1318.3 MHz
     - 1054.6 MHz
     - 1589.0 MHz
   * - Least overlap of adjacent bands
     - at least 10 %
     - 54.6 %
     - 55.5 %
     - 53.6 %
   * - Realigning factor (late, early)
     - at least 0.85
     - 1.211, 1.310
     - 1.102, 1.086
     - 1.141, 1.268
   * - Shortest output pulse, reference stopping high 100 to 600 ps early
     - at least 45 %
     - 48.8 %
     - 46.8 %
     - fails: under 45 % when the reference stops high 100 to 300 ps early
   * - Ring edges between run rising and the first reference, first exit and
       nine stops
     - 0
     - 0
     - 0
     - 0
   * - Shortest output pulse, run falling at eight phases and mid-cycle
     - at least 45 %
     - 47.3 %
     - 47.0 %
     - 47.6 %
   * - Lock of the transistor loop from its pinned start (start error)
     - locked
     - locked in 15 windows (-97.1 ps)
     - locked in 17 windows (-59.0 ps)
     - locked in 11 windows (-31.8 ps)
   * - Deterministic jitter after trim, peak to peak
     - at most 35 ps
     - 11.9 ps
     - 16.3 ps
     - 9.1 ps
   * - Locked power of the analog core
     - at most 14 mW
     - 5.11 mW
     - 4.85 mW
     - 5.58 mW
   * - Output duty cycle
     - 48 to 52 % (stretch)
     - 50.0 to 50.7 %
     - 48.6 to 50.6 %
     - 51.4 to 51.5 %
   * - Trim code chosen (residual of the open-loop search)
     -
     - -8 (-0.8 ps)
     - -6 (-0.3 ps)
     - -8 (-0.8 ps)
   * - Gain code chosen (count step, loop gain)
     -
     - 4 (86, 0.182)
     - 6 (64, 0.204)
     - 4 (85, 0.180)

The jitter is the peak-to-peak time-interval error of the output's rising
edges, read at half the supply, against the reference's own grid (the period
of the reference pin's edges over the held windows, divided by 8) over the last
8 reference cycles of a noiseless run with steps of at most 7.8 ps (200 a
period of the output). It is deterministic jitter only. Lock also requires
that every held window saw its reference edge and that the ring held the first
reference edge after en. A realigning factor above 1 means that a late or
early reference moves the ring's following edges slightly more than itself;
the cause, most likely the delay cells' memory of the hold, is still open.

.. figure:: figures/tuning_tt.png

   Ring tuning at tt, each band from fine 0 at vc 0.86 V to fine 1023 at
   vc 0.94 V, generated by the ring bench (``make ring``).

.. figure:: figures/lock_tt.png

   Lock transient at tt, vc and the per-window error, with the reset and the
   six unarmed windows before the dashed line and the 8 held windows shaded,
   generated by the lock bench (``signoff sim``, tt, 2026-12-23, commit be1e5c9).

Logic
-----

The logic is synthesisable SystemVerilog (``rtl/``, top ``mocrel_logic``)
clocked by clk80, with one reference-clocked Gray counter and two-flop
synchronisers on stby, the register request, the Gray count, early and seen.
Its ports are those of the analog core's pins above, with the buffered
reference named ``ref_clk`` (``ref`` is a keyword of SystemVerilog). You must
hold en low while the supply ramps, because en low resets every flop without a
clock.

The loop gain is calibrated by the pump's gain code. With the band and fine
code from band search, the ring unarmed and the pump off, vc is preset to the
ladder's low edge and then to its high edge, and clk80 is counted over 4096
reference cycles after 16 cycles of settling each time. The loop capacitor's
preset buffer takes the selected level through a mux at its input, and vc
settles within 1 mV of it in under 25 ns at every corner (loop capacitor's
block bench at tt, ss and ff, commit 598e234). The count difference
dn selects the code as the number of boundaries B = 38, 46, 54, 65, 77, 92 and
109 (64ths of the pump's unit current) for which dn B is below the target P
(6500 at reset). The pump's multipliers are 35, 42, 50, 59, 71, 84, 100 and
119 sixty-fourths for codes 0 to 7. A dn of zero or less keeps code 3 and
raises cal_fail.

The pump's currents at vc 0.9 V follow the multipliers within 1.1 % at every
code and corner, except code 7 at ss, where the pump's reference runs out of
range (up current in uA, ``tools/simdeck benches/blocks/chargepump_codes.sp``
at each corner, commit 280d42b, 2026-12-23; dn is 0.2 to 0.4 % lower).

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 61.1
     - 73.5
     - 87.7
     - 103.8
     - 123.6
     - 146.5
     - 174.8
     - 208.4
   * - ss
     - 67.0
     - 80.3
     - 95.8
     - 113.3
     - 135.1
     - 159.8
     - 188.9
     - 200.6
   * - ff
     - 55.0
     - 66.1
     - 79.0
     - 93.4
     - 111.4
     - 132.0
     - 157.6
     - 188.2

Registers are written and read through a four-phase request and acknowledge
port. A request to addresses 0x0 to 0x7 writes and returns the value written,
and one to 0x8 to 0xF only reads. reg_addr and reg_wdata must be stable from
before reg_req rises until reg_ack rises, which follows by about three clk80
cycles. While clk80 is stopped (en low or standby), a request waits.

.. list-table::
   :header-rows: 1

   * - Address
     - Bits
     - Field
     - Reset
     - Access
     - Meaning
   * - 0x0
     - 0, 1, 2, 3, 4
     - search_en, gain_en, trim_en, integral_en, lor_en
     - 1 each
     - RW
     - band search, loop-gain calibration, offset trim, integral path and
       loss-of-reference detection enabled
   * - 0x0
     - 5
     - manual
     - 0
     - RW
     - a write to 0x1 to 0x3 loads the four manual codes into the live codes
       at once
   * - 0x1
     - 3:0, 5:4
     - manual band, manual fine[9:8]
     - 1, 2
     - RW
     - band and upper fine bits used when search is off
   * - 0x2
     - 7:0
     - manual fine[7:0]
     - 0
     - RW
     - lower fine bits (fine 512 at reset)
   * - 0x3
     - 4:0, 7:5
     - manual trim, manual gain
     - 0, 3
     - RW
     - trim (two's complement) and pump gain code
   * - 0x4
     - 7:0
     - lock count
     - 32
     - RW
     - consecutive windows that saw the reference before lock, after a search
       or a missed pair (0 acts as 1)
   * - 0x5
     - 3:0, 7:4
     - relock count, search window
     - 8, 8
     - RW
     - lock count after standby or a returned reference; log2 of the band
       search's window in reference cycles (above 12 acts as 12)
   * - 0x6, 0x7
     - 7:0, 6:0
     - gain target P
     - 6500
     - RW
     - target product of the gain calibration, low and high byte
   * - 0x8, 0x9, 0xA
     - 
     - band, fine, trim, gain
     - 
     - R
     - live codes (0x8 band in 3:0 and fine[9:8] in 5:4, 0x9 fine[7:0], 0xA
       trim in 4:0 and gain in 7:5)
   * - 0xB
     - 0, 1, 2, 3, 7:4
     - lock, lor, cal_fail, stby_ack, state
     - 
     - R
     - status; the states are 0 start, 1 band, 2 fine by count, 3 fine by
       sign, 4 gain, 5 close, 6 settle, 7 trim, 8 run, 9 standby entry,
       10 standby, 11 fail
   * - 0xC, 0xD
     - 7:0
     - dn
     - 0
     - R
     - count difference of the last gain calibration, two's complement
   * - 0xE, 0xF
     - 
     - control, lock count
     - 
     - R
     - read-back of 0x0 and 0x4

Start-up runs in the order below, in reference cycles from en rising. The
step lengths are from the reset test's behavioural ring and loop (``signoff
sim signoff/mocrel.toml logic --corner tt``, logic of commit d724368,
2026-12-22). The cold-start bench runs the same RTL from its reset registers
against that loop with vc's preset levels, the loop capacitance and the pump's
currents at each gain code measured on the netlists at the corner. It reached
lock with out_en high 151.05, 151.06 and 151.05 us after en at tt, ss and ff,
with gain codes 4, 4 and 3 (``signoff sim signoff/mocrel.toml coldstart`` at
each corner on commit be1e5c9, 2026-12-23). The testbench's ring is the reset
test's model, not the transistor ring, so its gain code need not match the
code that the lock bench predicts for the transistor ring.

.. list-table::
   :header-rows: 1

   * - Step
     - Starts at
     - Length
   * - Reset released through the synchronisers, bias on, vc preset to vmid
     - 0
     - 3
   * - Band search by count, arm low, fine 512: four trials, then bands b and
       b + 1 measured and the nearer kept
     - 3
     - 1655
   * - Top four fine bits by count
     - 1658
     - 1104
   * - Lower six fine bits by the sampler's sign, ring armed, 128 cycles a step
     - 2762
     - 896
   * - Gain calibration, vc at the ladder's low and high edges
     - 3658
     - 8233
   * - Preset to vmid, armed; the loop closes once a window has seen the
       reference
     - 11891
     - 17
   * - Settling
     - 11908
     - 64
   * - Offset trim, successive approximation, 16 cycles a step
     - 11972
     - 80
   * - Lock count of 32 windows; lock rises, then out_en on the next cycle
     - 12052
     - 32

On stby the output gate closes, and stby_ack rises two clk80 cycles later
(4 reference cycles from stby in the reset test), which stops the ring, the
bias, the pump and the comparators with the codes kept. The core as built
exceeds the standby power row at tt: with the bias off, the starved ring's
nodes float to mid-supply and the full-swing gates on them conduct from the
supply to ground. When stby falls, vc is preset with the ring armed, the loop
closes once a window has seen the reference, and lock needs 8 windows (14
reference cycles from stby falling in the reset test, whose loop is
behavioural). On the circuit as built, the pump's reference is slow to deliver
its current after bias_en rises, so relock from standby within 40 reference
cycles is missed at ff at 125 C, where the pump has almost no current for that
whole time, and at ss the pump reaches its current only near the end of it.
Loss of reference is flagged after two clk80 cycles without
an advance of the synchronised Gray count, in every state (4 to 5 reference
cycles after the reference stopped in the reset test). It opens the loop,
closes the gate and pauses a search, whose current trial restarts when the
reference returns. Two windows in a row without the reference drop lock and
re-arm the ring, and a repeat within 64 closed-loop cycles starts a new search
when search is enabled. The 4, 14 and 4 to 5 cycles above are from the logic
against a behavioural model in its testbench, not from the transistor core.

The loop model (``mocrel/model.py``) is built and tested on known answers, but
it is not yet fitted to the block benches at each corner, so the rows of the
model (bandwidth, relock, agreement) are given once the model bench runs.
