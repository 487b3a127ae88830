# mocrel

mocrel is a 640 MHz multiplying delay-locked loop on SKY130 that forwards a
chiplet's transmit clock from an 80 MHz reference (N = 8), at 1.8 V +-5 % from
-40 to 125 C. Its oscillator is a ring of three pseudo-differential delay cells
and a realignment pair. Once in every reference cycle a bounded select window
opens, the pair holds the ring, and the reference edge restarts it, whether the
ring's own edge came first or not. The ring's phase noise is therefore cleared
at the reference rate, the detector sees a period error rather than an
accumulated phase, and the loop is first order with a single loop capacitor.
Every analog block is a hand-written SPICE subcircuit under `analog/`.

## Block diagram

```
             stop (run low)
ref_in ──► refbuf ──ref──► ring ◄── vbp/vbn ── vtoi ◄── band[3:0], fine[9:0]
                            │  ▲                  ▲
            sel ◄── divider ◄┘  │ sel, arm, run    └── vc ◄── loopcap (2 pF MIM, preset to vmid or a ladder edge)
            clk80 ─────────────►│                        ▲
                            refd, fbp                    │
                             │                           │
                             ├──► pfd ──up/dn──► chargepump (switched-MIM reference, trim[4:0], gain[2:0])
                             └──► sampler ──► early
           ckp/ckn ──► outgate ──► clk_out (1 pF)      wincomp ──► above, below, vmid
```

## Results

Every figure below is from the schematic (no layout is drawn yet). The ring
bench's figures are from CI's `signoff run` on a clean clone of commit 71b953c
(2026-12-22, 8 cores, 666, 656 and 875 s wall at tt, ss and ff). The lock bench's figures are from
`signoff sim signoff/mocrel.toml lock --corner CORNER` on commit be1e5c9
(2026-12-23), with the trim decks and the lock run at 7.8 ps steps (200 a
period of the output) and the three corners started 6 and 10 minutes apart;
CI on clean clones of commits 8edc335 and ce72619 gave the same figures
(2026-12-23, 8 cores; 1433 s wall and benches 131 CPU-minutes, then 3437 s
wall and 348 CPU-minutes on a host where each bench took 2.4 to 3.4 times the
CPU seconds of the earlier run). The
logic's figure is from `signoff sim signoff/mocrel.toml logic --corner tt` on
commit d724368 (2026-12-22, 3 s); it runs the RTL against a behavioural ring
and loop in its testbench, so it has no process corner. The cold-start
bench's figures are from `signoff sim signoff/mocrel.toml coldstart --corner
CORNER` on commit be1e5c9 (2026-12-23).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency of band 0 | at most 480 MHz | 424.5 MHz | 388.7 MHz | 460.1 MHz | ring bench |
| Highest frequency of band 15 | at least 720 MHz | 1318.3 MHz | 1054.6 MHz | 1589.0 MHz | ring bench |
| Least overlap of adjacent bands | at least 10 % | 54.6 % | 55.5 % | 53.6 % | ring bench |
| Realigning factor beta, smaller of late and early | at least 0.85 | 1.211 | 1.086 | 1.141 | ring bench |
| Shortest output pulse, reference stopping high early | at least 45 % | 48.8 % | 46.8 % | fails: under 45 % when the reference stops high 100 to 300 ps early | ring bench (tt, ss) |
| Ring edges between run rising and the first reference, first exit and nine stops | 0 | 0 | 0 | 0 | ring bench |
| Shortest output pulse, run falling at eight phases and mid-cycle | at least 45 % | 47.3 % | 47.0 % | 47.6 % | ring bench |
| Transistor loop reaches and holds lock | 1 | 1 | 1 | 1 | lock bench |
| Deterministic jitter after trim, peak to peak, against the reference's grid | at most 35 ps | 11.9 ps | 16.3 ps | 9.1 ps | lock bench |
| Locked power of the analog core | at most 14 mW | 5.11 mW | 4.85 mW | 5.58 mW | lock bench |
| Output duty cycle over the held cycles, at half the supply | 48 to 52 % (stretch) | 50.0 to 50.7 % | 48.6 to 50.6 % | 51.4 to 51.5 % | lock bench |
| Logic outputs unknown after reset (Icarus, RTL) | 0 | 0 | | | logic bench |
| Start-up from the reset registers reaches lock with out_en high (RTL against the netlists' preset and pump) | 1 | 1 (151.05 us, code 4) | 1 (151.06 us, code 4) | 1 (151.05 us, code 3) | coldstart bench |

The ring bench measures every band at fine 0 with vc 0.86 V and at fine 1023
with vc 0.94 V, and beta with the reference 20 ps late in one cycle and 20 ps
early in another, each against the same run without the shifts. Its early-stop
deck goes on with nine stops of run, eight at phases across a ring period and
one mid-cycle, and checks that the ring waits for the reference after each and
that the output gate closes on a low phase. On commit d4449f4, before the
standby-exit resistor was doubled, the ss beta read 0.852 (signoff sim); on
a6a607d and in CI it read 1.086 (late 1.102, early 1.086), and the cause of the
difference was not found.

The lock bench first sets up on small decks side by side: a preset band map of
bands 1 and 2 at both ends of their fine code with vc at half the supply, one
deck a band; the pump alone; the replicas alone, for their shift of the error
set on the ring's edge; the offset trim on the loop and the replicas without
the ring, two ramps about the detector's zero at trim codes -12 and -4, which
also give the sampler's zero and the pump's step; and the ring path's error a
volt with vc at the ladder's edges at the corner's supply. From that error the
bench predicts the logic's count step over 4096 reference cycles and the gain
code that the logic would set, and the pump and trim decks and the lock run
take that code. The trim decks drive ref, xp, sel and clk80 with the core's own timing
and 10 to 90 % edge times at the corner, each through 200 ohm. The lock run
starts from a pinned state: en is high at the operating point and low from 1 to
16 ns, which halts the ring in its window and resets the divider and the output
gate. vc follows vmid through the preset, and the detector stays unarmed for
six windows, the last three of which give the start error. The detector is
then armed, and the run lasts as many windows as the measured loop gain needs
to bring 100 ps within 2.5 ps, and eight held windows more. Every deck but the
pump's and the band map's takes at most 7.8 ps a step.

Lock means that each of the eight held windows has an error within 10 ps and
saw its reference edge (`seen`), that the held windows are one reference period
apart, that the first reference edge after en is held, and that the output's
mean period is within 1 ps of the reference's own period divided by 8. Jitter
is read against the reference's own grid, and every edge at half the supply.
The power excludes the logic.

At tt the bench chose band 1, fine 658, gain code 4 (count step 86) and trim
-8 (loop gain 0.182), started 97.1 ps fast, settled within 15 armed windows
and held -3.38 ps against the trim decks' -0.81 ps. At ss it chose band 2,
fine 692, code 6 (count step 64) and trim -6 (gain 0.204), started 59.0 ps
fast, settled within 17 windows and held -5.85 ps against -0.33 ps. At ff it
chose band 1, fine 246, code 4 (count step 85) and trim -8 (gain 0.180),
started 31.8 ps fast, settled within 11 windows and held -2.70 ps against
-0.86 ps. In every run the ring held the first reference edge after en. The
set-up took 146, 154 and 172 s and the bench 1351, 1195 and 1310 s at tt, ss
and ff (signoff sim on commit be1e5c9, 2026-12-23).

![Ring tuning at tt](doc/figures/tuning_tt.png)
![Lock transient at tt](doc/figures/lock_tt.png)

## Use

You need ngspice, Python 3 with `venv`, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. The Makefile builds its own Python
environment from `requirements.txt` under `build/venv`, and every target and
bench uses it. Only the last line `SIGNOFF PASS` of `signoff run` is a
sign-off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

Run the typical lock run on the whole transistor core. The bench took 1351 s
at tt beside the other corners' lock runs (`signoff sim`, commit be1e5c9,
2026-12-23); on a fresh clone
the Python environment is built first (design notes, "Set-up on a fresh
machine"). It leaves its lock-transient plot in `build/lock_tt.png`, lists the rows that
are missed or not measured, and fails only when the bench itself fails:

    make lock

Run the tests:

    make test

`make logic` runs the logic's reset test in Icarus. `make coldstart` measures
vc's preset levels, the loop capacitance and the pump's currents at each gain
code on the netlists at one corner, then runs the RTL from its reset registers
in Icarus against the behavioural loop with those figures, and reports whether
the output is enabled and lock holds. You need Icarus Verilog
(`iverilog`, `vvp`), and for `make test` also Yosys with read_slang and
Verilator, which lint the logic.

Other targets are `make ring` (ring bench, `CORNER=ss` or `ff` for the other
corners), `make signoff` (the whole sign-off, which CI runs), `make gmid` (the
sizing tables) and `make blocks` or `make crossings` (each block's own bench at
one corner or at the crossings of the specification's ranges).

## Files

| Path | Contents |
|---|---|
| `analog/` | One subcircuit a block, and `mocrel_core.sp`, which wires them with kit gates |
| `benches/blocks/` | Each block's shortest bench, a plain ngspice deck |
| `benches/behavioural/` | Behavioural stand-ins used to close the first loop |
| `benches/logic/` | The logic's reset and cold-start testbenches and their shared behavioural loop |
| `rtl/` | The logic in SystemVerilog, one module a file, top `mocrel_logic` |
| `mocrel/` | Bench scripts (`ringbench.py`, `lockbench.py`, `logicbench.py`, `coldstart.py`), the measurement code, the logic's lint and the sampled loop model (`model.py`) |
| `tools/` | Sizing sweep (`gmid_sweep.py`), kit header, block deck runner and the make targets' log check |
| `signoff/` | Sign-off configurations of the core and the ring, their locked limits and the pending list |
| `doc/` | Design notes, design review, datasheet and figures |
| `tests/` | Unit tests of the measurement code, the loop model and the logic |
