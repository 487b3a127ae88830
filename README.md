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

RESULTS_TABLE

## Use

You need ngspice, Python 3 with the packages in `requirements.txt`, the SKY130
PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only the
last line `SIGNOFF PASS` of `signoff run` is a sign-off. `SIGNOFF OPEN` means
that every failing item is listed in `signoff/pending`.

Run the typical lock run on the whole transistor core (it leaves its
lock-transient plot in `build/lock_tt.png`):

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
| `tools/` | Sizing sweep (`gmid_sweep.py`), kit header and deck runner |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes, design review, datasheet and figures |
| `tests/` | Unit tests of the measurement code |
