* mocrel window comparator
.subckt wincomp vc clk80 comp_en ladder_en vmid vlow vhigh above below vdd vss

* ladder enables
xladder_inv ladder_en vss vss vdd vdd ladder_off sky130_fd_sc_hd__inv_1
xladder_buf ladder_off vss vss vdd vdd ladder_on sky130_fd_sc_hd__inv_1

* reference ladder
xtop_switch ladder_top ladder_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ R_on below 1 % of the ladder
xrtop1 ladder_top top1 vss sky130_fd_pr__res_high_po_0p35 l=22.83 $ four segments of 23.7 kohm, 21.5 times the window step
xrtop2 top1 top2 vss sky130_fd_pr__res_high_po_0p35 l=22.83 $ segment
xrtop3 top2 top3 vss sky130_fd_pr__res_high_po_0p35 l=22.83 $ segment
xrtop4 top3 vhigh vss sky130_fd_pr__res_high_po_0p35 l=22.83 $ segment
xrhigh vhigh mid vss sky130_fd_pr__res_high_po_0p35 l=3.5 $ 40 mV window step at 9 uA
xrlow mid vlow vss sky130_fd_pr__res_high_po_0p35 l=3.5 $ 40 mV window step at 9 uA
xrbot4 vlow bot3 vss sky130_fd_pr__res_high_po_0p35 l=22.83 $ segment
xrbot3 bot3 bot2 vss sky130_fd_pr__res_high_po_0p35 l=22.83 $ segment
xrbot2 bot2 bot1 vss sky130_fd_pr__res_high_po_0p35 l=22.83 $ segment
xrbot1 bot1 ladder_bottom vss sky130_fd_pr__res_high_po_0p35 l=22.83 $ segment
xbot_switch ladder_bottom ladder_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ R_on matched to xtop_switch at tt
xmid_clear mid ladder_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ defines the idle ladder, no path to vdd

* buffer bias
xbias_switch bias_top ladder_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xrbias bias_top bias vss sky130_fd_pr__res_xhigh_po_0p35 l=28 $ about 5 uA reference
xbias_diode bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror reference, L matches the tail
xbias_clear bias ladder_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ turns the tail fully off

* vmid buffer
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 25 uA tail, gm for a 6 ns settling constant at ss
xbuf_inp buf_diode mid tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion for gm, L=0.5 for gain and matching
xbuf_inn vmid vmid tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xbuf_inp
xbuf_diode buf_diode buf_diode vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ large W keeps buf_diode near vmid
xbuf_out vmid buf_diode vdd vdd sky130_fd_pr__pfet_01v8 w=33 l=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58 $ 3 % above the diode to centre the systematic offset
xvmid_clear vmid ladder_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds vmid low in standby

* precharge pulse
* A pulse of about 8 to 13 ns after ladder_en rises drives vmid and mid from a stiff divider,
* because the buffer alone would slew 1 pF for 40 ns.
xrdelay ladder_on delay vss sky130_fd_pr__res_high_po_0p35 l=30 $ sets the precharge pulse length with xcdelay
xcdelay delay vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 420 fF delay capacitor
xdelay_clear delay ladder_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resets the delay at once
xboost_nor ladder_off delay vss vss vdd vdd boost sky130_fd_sc_hd__nor2_1
xboost_inv boost vss vss vdd vdd boost_off sky130_fd_sc_hd__inv_1
xboost_buf boost_off vss vss vdd vdd boost_on sky130_fd_sc_hd__inv_4

* precharge divider
* The pfet releases one fast inverter before the nfet, so the divider is set high to
* cancel the pull-down step at the end of the pulse.
xpre_top_switch pre_top boost_off vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ R_on small against 2.4 kohm
xrpre_top pre_top vmid vss sky130_fd_pr__res_high_po_0p35 l=1.46 $ 2.4 kohm, set 15 mV high for the turn-off step
xrpre_bot vmid pre_bottom vss sky130_fd_pr__res_high_po_0p35 l=1.54 $ 2.5 kohm
xpre_bot_switch pre_bottom boost_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ R_on matched to xpre_top_switch
xmid_tie_n mid boost_on vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges mid through vmid
xmid_tie_p mid boost_off vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, little injection on mid

* estimated wire loads
cwire_vhigh vhigh vss 5f
cwire_vlow vlow vss 5f
cwire_clock clk vss 6f

* comparator enables and clock
xcomp_inv comp_en vss vss vdd vdd comp_off sky130_fd_sc_hd__inv_1
xcomp_buf comp_off vss vss vdd vdd comp_on sky130_fd_sc_hd__inv_1
xclk_gate clk80 comp_on vss vss vdd vdd clk_off sky130_fd_sc_hd__nand2_1
xclk_buf clk_off vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* upper preamplifier
xhi_rl1 vdd hi_vc vss sky130_fd_pr__res_xhigh_po_0p35 l=68 $ 500 kohm, gain of about 8
xhi_rl2 vdd hi_ref vss sky130_fd_pr__res_xhigh_po_0p35 l=68 $ matches xhi_rl1
xhi_c1 hi_vc vdd hi_vc_c vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode keeps latch kick off vc
xhi_m1 hi_vc_c vc hi_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um2 gate for about 2 mV sigma, weak inversion
xhi_c2 hi_ref vdd hi_ref_c vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode keeps latch kick off the tap
xhi_m2 hi_ref_c vhigh hi_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xhi_m1
xhi_rt hi_tail hi_foot vss sky130_fd_pr__res_xhigh_po_0p35 l=29 $ about 1.4 uA tail
xhi_sw hi_foot comp_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only

* lower preamplifier
xlo_rl1 vdd lo_vc vss sky130_fd_pr__res_xhigh_po_0p35 l=68 $ 500 kohm, gain of about 8
xlo_rl2 vdd lo_ref vss sky130_fd_pr__res_xhigh_po_0p35 l=68 $ matches xlo_rl1
xlo_c1 lo_vc vdd lo_vc_c vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode keeps latch kick off vc
xlo_m1 lo_vc_c vc lo_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um2 gate for about 2 mV sigma, weak inversion
xlo_c2 lo_ref vdd lo_ref_c vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode keeps latch kick off the tap
xlo_m2 lo_ref_c vlow lo_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xlo_m1
xlo_rt lo_tail lo_foot vss sky130_fd_pr__res_xhigh_po_0p35 l=29 $ about 1.4 uA tail
xlo_sw lo_foot comp_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only

* upper latch
xhi_tail hi_s clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong tail for a fast decision
xhi_inp hi_x hi_ref hi_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small against kick, offset divided by the preamplifier gain
xhi_inn hi_y hi_vc hi_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the other input
xhi_ln1 hi_on hi_op hi_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xhi_ln2 hi_op hi_on hi_y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xhi_lp1 hi_on hi_op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, restores the losing side
xhi_lp2 hi_op hi_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xhi_r1 hi_on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset only
xhi_r2 hi_op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset only
xhi_r3 hi_x clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset only
xhi_r4 hi_y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset only

* lower latch
xlo_tail lo_s clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong tail for a fast decision
xlo_inp lo_x lo_vc lo_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small against kick, offset divided by the preamplifier gain
xlo_inn lo_y lo_ref lo_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the other input
xlo_ln1 lo_on lo_op lo_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xlo_ln2 lo_op lo_on lo_y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xlo_lp1 lo_on lo_op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, restores the losing side
xlo_lp2 lo_op lo_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xlo_r1 lo_on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset only
xlo_r2 lo_op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset only
xlo_r3 lo_x clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset only
xlo_r4 lo_y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset only

* output latches
* The latch outputs go through equal inverters so that the set-reset state never
* loads them unevenly, which would add hysteresis.
xhi_set_inv hi_on vss vss vdd vdd hi_set sky130_fd_sc_hd__inv_1
xhi_clear_inv hi_op vss vss vdd vdd hi_clear sky130_fd_sc_hd__inv_1
xabove_b hi_set above vss vss vdd vdd above_b sky130_fd_sc_hd__nor2_1
xabove hi_clear above_b comp_off vss vss vdd vdd above sky130_fd_sc_hd__nor3_1
xlo_set_inv lo_on vss vss vdd vdd lo_set sky130_fd_sc_hd__inv_1
xlo_clear_inv lo_op vss vss vdd vdd lo_clear sky130_fd_sc_hd__inv_1
xbelow_b lo_set below vss vss vdd vdd below_b sky130_fd_sc_hd__nor2_1
xbelow lo_clear below_b comp_off vss vss vdd vdd below sky130_fd_sc_hd__nor3_1
.ends wincomp
