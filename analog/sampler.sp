* mocrel sampling flop
.subckt sampler refd fbp early vdd vss

* hold each input high while the other is high
* The two gates are mirror images (own input on the single device, the other input in the
* stack with the feedback), so the arbiter below compares the two rising edges with no
* built-in offset. A ring edge that came first stays asserted after fbp falls, for as long
* as refd is high.
xm1 ref_hold_b refd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ own input pulls down at once
xm2 ref_hold_b ref_hold ref_hold_s vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ feedback holds the input while fbp is high
xm3 ref_hold_s fbp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ feedback stack
xm4 ref_hold_p ref_hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standard threshold, releases fast at ss and -40 C
xm5 ref_hold_p fbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ release path
xm6 ref_hold_b refd ref_hold_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ release path
xm7 ref_hold ref_hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives one arbiter input and the feedback
xm8 ref_hold ref_hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ drives one arbiter input and the feedback
xm9 ring_hold_b fbp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ mirror of xm1
xm10 ring_hold_b ring_hold ring_hold_s vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ mirror of xm2
xm11 ring_hold_s refd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ mirror of xm3
xm12 ring_hold_p ring_hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xm4
xm13 ring_hold_p refd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xm5
xm14 ring_hold_b fbp ring_hold_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xm6
xm15 ring_hold ring_hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ mirror of xm7
xm16 ring_hold ring_hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ mirror of xm8

* arbitrate between the two held edges
xm17 ref_q ref_hold arb_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack top, fast pull-down for a short resolution time
xm18 arb_ref ring_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerative half of the cross pair
xm19 ref_q ref_hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds ref_q high until refd wins
xm20 ref_q ring_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerative half of the cross pair
xm21 ring_q ring_hold arb_ring vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xm17
xm22 arb_ring ref_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xm18
xm23 ring_q ring_hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xm19
xm24 ring_q ref_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xm20

* pass a grant only once the pair has split by a threshold
* While the pair sits near mid-rail both grants stay low, so no metastable level reaches the flop.
xm25 ring_grant ring_q ref_q vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ filter, conducts only when ring_q is a threshold below ref_q
xm26 ring_grant ring_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the grant low otherwise
xm27 ref_grant ref_q ring_q vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of xm25
xm28 ref_grant ref_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror of xm26

* capture the grant well after the decision
* Two delay cells give the arbiter about 0.6 ns (tt) to resolve, and the edge still lands
* while both held inputs are high, so the grant is steady when it is captured.
xcapdly1 refd vss vss vdd vdd capture_early sky130_fd_sc_hd__clkdlybuf4s50_1
xcapdly2 capture_early vss vss vdd vdd capture sky130_fd_sc_hd__clkdlybuf4s50_1
xearly capture ring_grant vss vss vdd vdd early sky130_fd_sc_hd__dfxtp_1
* Twin flop on ref_grant, output unused, keeps the two grant loads equal.
xlate capture ref_grant vss vss vdd vdd late sky130_fd_sc_hd__dfxtp_1

* match the load on fbp
* Dummy delay cell, output open, so fbp sees the same cells as refd.
xfbpdummy fbp vss vss vdd vdd fbp_dummy sky130_fd_sc_hd__clkdlybuf4s50_1

.ends
