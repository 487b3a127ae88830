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
bench's figures are from CI's `signoff run` on a clean clone of commit 754196b
(2026-12-21, 8 cores); the ring bench has not changed since but for its
priority. The lock bench's figures are from runs of `signoff sim
signoff/mocrel.toml lock --corner CORNER` on 2026-12-22, with the trim decks
and the lock run at 15.6 ps steps; at 31 ps, as before, the loop did not hold
lock at ff (design notes, "ff's failure to hold lock came from the time step").

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency of band 0 | at most 480 MHz | 424.5 MHz | 389.2 MHz | 460.2 MHz | ring bench |
| Highest frequency of band 15 | at least 720 MHz | 1318.4 MHz | 1054.2 MHz | 1589.1 MHz | ring bench |
| Least overlap of adjacent bands | at least 10 % | 54.8 % | 55.4 % | 53.8 % | ring bench |
| Realigning factor beta, smaller of late and early | at least 0.85 | 1.203 | 0.988 | 1.238 | ring bench |
| Shortest output pulse, reference stopping high early | at least 45 % | 48.8 % | 46.9 % | 47.3 % | ring bench |
| Ring edges between run rising and the first reference | 0 | 0 | 0 | 0 | ring bench |
| Transistor loop reaches and holds lock | 1 | 1 | 1 | 1 | lock bench |
| Deterministic jitter after trim, peak to peak | at most 35 ps | 10.9 ps | 17.8 ps | 6.6 ps | lock bench |
| Locked power of the analog core | at most 14 mW | 5.06 mW | 4.67 mW | 5.53 mW | lock bench |
| Output duty cycle over the held cycles | 48 to 52 % (stretch) | 50.0 to 50.9 % | 48.1 to 50.2 % | 51.6 to 51.8 % | lock bench |

The ring bench measures every band at fine 0 with vc 0.86 V and at fine 1023
with vc 0.94 V, and beta with the reference 20 ps late in one cycle and 20 ps
early in another, each against the same run without the shifts. In CI's run
of 754196b its beta deck's time step cost 32.4 ms at tt, 34.6 at ss and 22.1 at
ff, and the bench took 1139, 1107 and 1646 s beside the other bench runs.

The lock bench first sets up on small decks side by side: a preset band map of
bands 1 and 2 at both ends of their fine code with vc at half the supply, where
the loop capacitor's preset leaves it (the band whose range holds 640 MHz
nearest its middle, and the fine code by interpolation; the next band out is
mapped where neither reaches 640 MHz), one deck a band; the pump alone, to
settle its reference; the replicas alone, for their shift of the error set on
the ring's edge; the offset trim on the loop and the replicas without the
ring, two ramps about the detector's zero at trim codes -12 and -4, which also
give the sampler's zero and the pump's step a picosecond of error; and the
ring path's error a
volt. It prints the set-up's wall time as `setup_s`. The lock run then starts from a pinned state: en is high at the
operating point and low from 1 to 16 ns, which halts the ring in its window
and resets the divider and the output gate; vc follows vmid through the
preset, and the detector stays unarmed (its memory held clear) for ten
windows, the last three of which give the start error. The detector is then
armed, and the run lasts as many windows as the measured loop gain needs to
bring 100 ps within 2.5 ps, and eight held windows more. The trim decks and
the lock run take at most 15.6 ps a step, 100 a period of the output. Lock means that each
of the eight held windows has an error within 10 ps and that the output's
mean period is 1/640 MHz within 1 ps. The power excludes the logic, which is
not built yet. At tt it chose band 1, fine 656 and trim -7 (loop gain 0.146 from
-2.97 ps/mV and 0.0492 mV/ps), started 123 ps fast with vc at 0.8983 V,
settled within 17 armed windows and held -3.7 ps on average with 10.83 ps of
jitter; the set-up took 107 s and the lock run 1459 s (37.4 ms a step),
1568 s in all. At ss it chose band 2, fine 688 and trim -9 (gain 0.119),
started 85.6 ps fast, settled within 20 windows and held -1.6 ps; set-up
110 s, lock run 1566 s, 1677 s in all. At ff it chose band 1, fine 249 and
trim -7 (gain 0.207), started 76.2 ps fast, settled within 14 windows and held
-5.7 ps; set-up 154 s, lock run 1344 s, 1499 s in all (signoff sim at each
corner on the code of 583b98e, 2026-12-22, started about two minutes apart). In each run the ring
came into its window in the fourth to sixth window after en rose, within the
ten unarmed ones. In CI on a clean clone of 583b98e (8 cores, 2026-12-22), with
all six bench runs at once, the set-up took 179, 175 and 219 s and the bench
1880, 1967 and 1788 s at tt, ss and ff, with the same lock figures; the whole
run took 2007 s wall and 203 CPU-minutes.

![Ring tuning at tt](doc/figures/tuning_tt.png)
![Lock transient at tt](doc/figures/lock_tt.png)

## Use

You need ngspice, Python 3 with `venv`, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. The Makefile builds its own Python
environment from `requirements.txt` under `build/venv`, and every target and
bench uses it. Only the last line `SIGNOFF PASS` of `signoff run` is a
sign-off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

Run the typical lock run on the whole transistor core. The bench took 1726 s
at tt beside the other corners' lock runs (`signoff sim`, 2026-12-22); on a fresh clone
the Python environment is built first (design notes, "Set-up on a fresh
machine"). It leaves its lock-transient plot in `build/lock_tt.png`, lists the rows that
are missed or not measured, and fails only when the bench itself fails:

    make lock

Run the tests:

    make test

`make logic` runs the logic's reset test in Icarus. You need Icarus Verilog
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
| `benches/logic/` | The logic's reset testbench |
| `rtl/` | The logic in SystemVerilog, one module a file, top `mocrel_logic` |
| `mocrel/` | Bench scripts (`ringbench.py`, `lockbench.py`, `logicbench.py`), the measurement code, the logic's lint and the sampled loop model (`model.py`) |
| `tools/` | Sizing sweep (`gmid_sweep.py`), kit header, block deck runner and the make targets' log check |
| `signoff/` | Sign-off configurations of the core and the ring, their locked limits and the pending list |
| `doc/` | Design notes, design review, datasheet and figures |
| `tests/` | Unit tests of the measurement code, the loop model and the logic |
