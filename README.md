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
            sel ◄── divider ◄┘  │ sel, arm, run    └── vc ◄── loopcap (2 pF MIM, preset to vmid)
            clk80 ─────────────►│                        ▲
                            refd, fbp                    │
                             │                           │
                             ├──► pfd ──up/dn──► chargepump (switched-MIM reference, trim[4:0])
                             └──► sampler ──► early
           ckp/ckn ──► outgate ──► clk_out (1 pF)      wincomp ──► above, below, vmid
```

## Results

Every figure below is from the schematic (no layout is drawn yet). The ring
figures come from runs of `signoff sim signoff/mocrel.toml ring --corner
CORNER` made on 2026-12-20, and the tt and ss lock figures from the
`signoff run` of CI on a clean clone of this design on the same day.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency of band 0 | at most 480 MHz | 424.2 MHz | 388.8 MHz | 460.3 MHz | ring bench |
| Highest frequency of band 15 | at least 720 MHz | 1316.0 MHz | 1051.7 MHz | 1588.7 MHz | ring bench |
| Least overlap of adjacent bands | at least 10 % | 54.3 % | 55.4 % | 53.7 % | ring bench |
| Realigning factor beta, smaller of late and early | at least 0.85 | 1.203 | 0.966 | 1.125 | ring bench |
| Shortest output pulse, reference stopping high early | at least 45 % | 48.7 % | 46.7 % | 47.2 % | ring bench |
| Ring edges between run rising and the first reference | 0 | 0 | 0 | 0 | ring bench |
| Transistor loop reaches and holds lock | 1 | 1 | 1 | not locked (44 cycles) | lock bench |
| Deterministic jitter after trim, peak to peak | at most 35 ps | 13.0 ps | 22.7 ps | 41.3 ps | lock bench |
| Locked power of the analog core | at most 14 mW | 5.07 mW | | | lock bench |
| Output duty cycle over the held cycles | 48 to 52 % (stretch) | 49.8 to 50.7 % | 48.0 to 50.4 % | 51.1 to 52.2 % | lock bench |

The ring bench measures every band at fine 0 with vc 0.86 V and at fine 1023
with vc 0.94 V, and beta with the reference 20 ps late in one cycle and 20 ps
early in another, each against the same run without the shifts. Its time step
costs 20 to 26 ms, and it ran in 497 s (ss) to 897 s (ff) beside other runs.

The lock bench picks the band and fine code from the band map at the corner,
finds the trim code on the transistor detector, pump, capacitor, sampler and
replica path, measures the whole core's error at vc 1.0 V with its detector
unarmed, and then runs the whole core from 60 mV above the lock point so
found. The detector is armed eight reference cycles after en, and the run
lasts 58 cycles. Lock means that each of the last 16 windows has an error
within 10 ps and that the output's mean period is 1/640 MHz within 1 ps. At
tt it chose band 1, fine 651 and trim -9, started at vc 0.9215 V, settled
within 18 windows and ended at 0.8595 V. Its time step costs 54.3 ms; the
closed-loop run took 29243 steps and 1691 s, and the whole bench 3707 s beside
the other benches of CI. At ss it chose band 2, fine 653 and trim -10 and
settled within 26 windows (53.1 ms a step, 1552 s, bench 3437 s). The power
excludes the logic, which is not built yet. The ff figures come from the same
script run outside signoff with the corner's kit header and 44 cycles, before
the run was lengthened to 58.

![Ring tuning at tt](doc/figures/tuning_tt.png)
![Lock transient at tt](doc/figures/lock_tt.png)

## Use

You need ngspice, Python 3 with `venv`, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. The Makefile builds its own Python
environment from `requirements.txt` under `build/venv`, and every target and
bench uses it. Only the last line `SIGNOFF PASS` of `signoff run` is a
sign-off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

Run the typical lock run on the whole transistor core. It took 2230 s on a
fresh clone (design notes, "Set-up on a fresh machine"). It leaves its lock-transient plot in `build/lock_tt.png`, lists the rows that
are missed or not measured, and fails only when the bench itself fails:

    make lock

Run the tests:

    make test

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
| `mocrel/` | Bench scripts (`ringbench.py`, `lockbench.py`) and the measurement code |
| `tools/` | Sizing sweep (`gmid_sweep.py`), kit header, block deck runner and the make targets' log check |
| `signoff/` | Sign-off configurations of the core and the ring, their locked limits and the pending list |
| `doc/` | Design notes, design review, datasheet and figures |
| `tests/` | Unit tests of the measurement code |
