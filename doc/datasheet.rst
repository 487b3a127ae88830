mocrel datasheet
================

mocrel multiplies an 80 MHz reference by 8 and forwards a 640 MHz clock into a
1 pF load. It runs from 1.8 V +-5 % at junction temperatures from -40 to
125 C. This sheet gives the analog core as it stands. The logic, the loop model
and the layout are not built yet, so the rows that depend on them are listed as
open, and every figure names the run that made it and whether it comes from the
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

You start the core with en low, so that the ring halts in its window. When en
rises with arm high, the ring waits for the next reference edge (bounded by an
RC timeout of about 20 ns) and restarts on it. The detector is armed by cp_en,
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
     - connects vc to vmid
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
bench's are from CI's ``signoff run`` on a clean clone of commit 754196b
(2026-12-21); the lock bench's from ``signoff sim signoff/mocrel.toml lock``
runs at each corner on 2026-12-22 on the set-up of commit 583b98e, with the
trim decks and the lock run at 15.6 ps steps. The rows of the model, the logic,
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
     - 389.2 MHz
     - 460.2 MHz
   * - Highest frequency (band 15, fine 1023, vc 0.94 V)
     - at least 720 MHz
     - 1318.4 MHz
     - 1054.2 MHz
     - 1589.1 MHz
   * - Least overlap of adjacent bands
     - at least 10 %
     - 54.8 %
     - 55.4 %
     - 53.8 %
   * - Realigning factor (late, early)
     - at least 0.85
     - 1.203, 1.313
     - 1.104, 0.988
     - 1.238, 1.258
   * - Shortest output pulse, reference stopping high 100 to 600 ps early
     - at least 45 %
     - 48.8 %
     - 46.9 %
     - 47.3 %
   * - Lock of the transistor loop from its pinned start (start error)
     - locked
     - locked in 17 windows (-123.0 ps)
     - locked in 20 windows (-85.6 ps)
     - locked in 14 windows (-76.2 ps)
   * - Deterministic jitter after trim, peak to peak
     - at most 35 ps
     - 10.8 ps
     - 17.8 ps
     - 10.0 ps
   * - Locked power of the analog core
     - at most 14 mW
     - 5.06 mW
     - 4.67 mW
     - 5.53 mW
   * - Output duty cycle
     - 48 to 52 % (stretch)
     - 50.0 to 50.9 %
     - 48.1 to 50.2 %
     - 51.6 to 51.9 %
   * - Trim code chosen (residual of the open-loop search)
     -
     - -7 (-0.2 ps)
     - -9 (+0.9 ps)
     - -7 (+0.5 ps)

The jitter is read from the output's time-interval error over the last 8
reference cycles of a noiseless run with 15.6 ps maximum steps (100 a period
of the output), so it is deterministic jitter only. The plan asks for 200 a
period; a whole run of one tt lock deck at 7.8 ps gave 11.22 ps against
10.91 ps at 15.6 ps, while 31 ps steps, used before 2026-12-22, gave 12.73 ps,
put the pump's step 10 % high on the trim deck and kept the loop from holding
lock at ff (design notes, "The lock
run at 15.6 ps", "The trim deck at finer steps"). A realigning factor above 1 means that a late or
early reference moves the ring's following edges slightly more than itself;
the cause, most likely the delay cells' memory of the hold, is still open.

.. figure:: figures/tuning_tt.png

   Ring tuning at tt, each band from fine 0 at vc 0.86 V to fine 1023 at
   vc 0.94 V, generated by the ring bench (``make ring``).

.. figure:: figures/lock_tt.png

   Lock transient at tt, vc and the per-window error, with the reset and the
   ten unarmed windows before the dashed line and the 8 held windows shaded,
   generated by the lock bench (``signoff sim``, tt, 2026-12-22, commit 583b98e).

The register map, the start-up and standby timing of the logic, and the rows
of the model are given once the logic and the model are built.
