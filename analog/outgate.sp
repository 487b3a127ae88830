* mocrel output gate and buffer
.subckt outgate ckp ckn out_en run clk_out vdd vss

* enable request and synchroniser
* run falling reaches the gate only through the request, so the gate closes on a low phase.
* Resetting the flops with run itself cut the high phase that was under way.
xrequest out_en run vss vss vdd vdd request sky130_fd_sc_hd__and2_1
xsync ckp request run_late vss vss vdd vdd synced sky130_fd_sc_hd__dfrtp_1

* retime on the low phase of ckp
* The flop resolves during the high phase, so enable only moves while ckp is low.
xretime synced ckn run_late vss vss vdd vdd enable sky130_fd_sc_hd__dlrtp_1

* clear both flops once run has been low for a few periods
* By then the clocked path has closed the gate, unless the ring halted in its high phase
* first; the clear then ends that phase's pulse, which has lasted at least the delay.
xlater run run_rc vss sky130_fd_pr__res_high_po_0p35 l=70
+ $ about 70 kohm into 0.13 pF, about 6 ns to the buffer's threshold at tt
xlatec vss run_rc vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ gate capacitor
xlateb run_rc vss vss vdd vdd run_late sky130_fd_sc_hd__buf_1

* gate
xgate_pa gated_b ckp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falling output edge, sets duty with stage 1
xgate_pb gated_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds gated_b high while closed
xgate_na gated_b ckp gate_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ckp next to the output for speed
xgate_nb gate_mid enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xgate_na

* ckn load matching the gate
xdummy_pa dummy_b ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xgate_pa
xdummy_pb dummy_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xgate_pb
xdummy_na dummy_b ckn dummy_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xgate_na
xdummy_nb dummy_mid enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xgate_nb
xdummy_load_p dummy_out dummy_b vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ copy of stage 1, same Miller load
xdummy_load_n dummy_out dummy_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of stage 1

* estimated wire loads
cwire_gated gated_b vss 2f
cwire_stage2 stage2 vss 6f

* tapered buffer
xstage1_p stage1 gated_b vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ fan-out 4 from the gate, ratio trimmed for duty
xstage1_n stage1 gated_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out 4 from the gate
xstage2_p1 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ two fingers of 18, fan-out 4 into stage 3
xstage2_p2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ finger of stage 2
xstage2_n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ ratio trimmed for duty
xstage3_p1 clk_out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ eight fingers of 16 for a rise under 150 ps into 1 pF at ss
xstage3_p2 clk_out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger of stage 3
xstage3_p3 clk_out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger of stage 3
xstage3_p4 clk_out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger of stage 3
xstage3_p5 clk_out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger of stage 3
xstage3_p6 clk_out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger of stage 3
xstage3_p7 clk_out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger of stage 3
xstage3_p8 clk_out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger of stage 3
xstage3_n1 clk_out stage2 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ four fingers of 11 for a fall under 150 ps into 1 pF at ss
xstage3_n2 clk_out stage2 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ finger of stage 3
xstage3_n3 clk_out stage2 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ finger of stage 3
xstage3_n4 clk_out stage2 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ finger of stage 3
.ends outgate
