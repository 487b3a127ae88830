* mocrel phase-frequency detector
.subckt pfd refd fbp sel arm up upb dn dnb vdd vss

* catch the edges
* Both flops are the same cell with the same loads, so refd to up and fbp to dn match.
* The reference flop is cleared by a pulse after sel falls, so a reference edge before the
* window is kept and asserts up when sel rises; while arm is low it is held clear, so no edge
* caught before the loop is armed reaches the first armed window.
xref refd vdd clear_b vss vss vdd vdd up_set sky130_fd_sc_hd__dfrtp_2
xring fbp vdd sel vss vss vdd vdd dn_set sky130_fd_sc_hd__dfrtp_2

* clear the reference memory after the window
* The clear pulse lasts one cell delay (0.25 to 0.55 ns over the corners), so a window must
* stay open at least that long, or the dfrtp is only partly reset.
xselinv sel vss vss vdd vdd sel_b sky130_fd_sc_hd__inv_1
xseldly sel vss vss vdd vdd sel_late sky130_fd_sc_hd__clkdlybuf4s50_1
xarmb arm vss vss vdd vdd arm_b sky130_fd_sc_hd__inv_1
* clear_b = arm and not (sel_b and sel_late): the nand of the window's end, with arm low forcing it
xclear sel_b sel_late arm_b vss vss vdd vdd clear_b sky130_fd_sc_hd__a21oi_1

* end both pulses a set delay after the later edge
* The flops stay set until sel falls, so the reset also holds the outputs off for the rest of the window.
xm1 up_tap up_set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap, keeps the Miller load of the next gate off up_set
xm2 up_tap up_set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap
xm3 dn_tap dn_set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xm1
xm4 dn_tap dn_set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xm2
xm5 both_p1 up_tap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two mirrored stacks make the gate symmetric in up_tap and dn_tap
xm6 both dn_tap both_p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirrored stack
xm7 both_p2 dn_tap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirrored stack
xm8 both up_tap both_p2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirrored stack
xm9 both up_tap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ pull-down, timing not critical
xm10 both dn_tap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ pull-down

* enable both gates while sel is high and the reset has not fired
xm11 enable_pre sel_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closes the gates when sel falls
xm12 enable_pre both vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fires the reset into two gate inputs
xm13 enable_p sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, only the window opening rides on it
xm14 enable_pre both enable_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair

* buffer the enable
xm15 enable_b enable_pre vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ reset delay
xm16 enable_b enable_pre vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset delay
xm17 enable enable_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ stiff, so one gate switching does not slow the other
xm18 enable enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stiff

* gate up
* enable sits next to the output, so the end of the pulse does not depend on how long it lasted.
xm19 up_s up_set vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall into the two driver paths
xm20 up_n enable up_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two
xm21 up_n up_set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up
xm22 up_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ends the pulse

* drive up and upb
* The always-on pass gate stands in for the extra inverter of the upb path.
xm23 up_pass vdd up_n vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ pass gate, delay near xm29
xm24 up_pass vss up_n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pass gate, delay near xm30
xm25 up up_pass vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ 8 fF switch gate
xm26 up up_pass vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 fF switch gate
xm27 upb up_mid vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ same as xm25
xm28 upb up_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xm26
xm29 up_mid up_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout about 3
xm30 up_mid up_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout about 3
xm31 upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak cross pair pulls the crossings together
xm32 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak cross pair
xm33 up upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak cross pair
xm34 up upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak cross pair

* gate dn, a copy of the up gate
xm35 dn_s dn_set vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xm19
xm36 dn_n enable dn_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xm20
xm37 dn_n dn_set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xm21
xm38 dn_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xm22

* drive dn and dnb, a copy of the up driver
xm39 dn_pass vdd dn_n vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ same as xm23
xm40 dn_pass vss dn_n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xm24
xm41 dn dn_pass vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ same as xm25
xm42 dn dn_pass vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xm26
xm43 dnb dn_mid vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ same as xm27
xm44 dnb dn_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xm28
xm45 dn_mid dn_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xm29
xm46 dn_mid dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xm30
xm47 dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xm31
xm48 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xm32
xm49 dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xm33
xm50 dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xm34

.ends
