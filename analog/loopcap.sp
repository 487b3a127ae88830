* mocrel loop capacitor
.subckt loopcap vc vmid vlow vhigh preset level1 level0 vdd vss

* capacitor, 40 units of the pump's 5 um sample capacitor
xcap vc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=40

* preset controls
* The buffer stays on four gate delays after the gate opens, so its shutdown never reaches vc.
xdly1 preset vss vss vdd vdd dly1 sky130_fd_sc_hd__inv_1
xdly2 dly1 vss vss vdd vdd dly2 sky130_fd_sc_hd__inv_1
xdly3 dly2 vss vss vdd vdd dly3 sky130_fd_sc_hd__inv_1
xdly4 dly3 vss vss vdd vdd late sky130_fd_sc_hd__inv_1
xgate_inv0 preset vss vss vdd vdd pre_b sky130_fd_sc_hd__inv_1
xgate_inv pre_b vss vss vdd vdd pre sky130_fd_sc_hd__inv_1
xamp_nor preset late vss vss vdd vdd amp_off sky130_fd_sc_hd__nor2_1
xamp_inv amp_off vss vss vdd vdd amp_on sky130_fd_sc_hd__inv_1

* buffer bias
xbias_src bias amp_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ about 30 uA with the full supply across it
xbias_d bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short so the bias node wakes in 2 ns
xbias_clr bias amp_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parks the bias

* level decode
xsel_mid level1 level0 vss vss vdd vdd pick_mid sky130_fd_sc_hd__xnor2_1
xsel_low level1 level0 vss vss vdd vdd pick_low sky130_fd_sc_hd__and2b_1
xsel_high level0 level1 vss vss vdd vdd pick_high sky130_fd_sc_hd__and2b_1
xmid_inv pick_mid vss vss vdd vdd pick_mid_b sky130_fd_sc_hd__inv_1
xlow_inv pick_low vss vss vdd vdd pick_low_b sky130_fd_sc_hd__inv_1
xhigh_inv pick_high vss vss vdd vdd pick_high_b sky130_fd_sc_hd__inv_1

* level mux
* The taps see only the pair's gate through the mux, so the ladder carries no DC load. The mux has
* no capacitor of its own because a filter would hold the pair's turn-on charge as an error.
xmux_mid_n vmid pick_mid target vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 9.6 kohm at tt, 62 kohm at ss cold, about 2.5 ns into the pair's gate
xmux_mid_p vmid pick_mid_b target vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos, as the pmos has half the mobility
xmux_low_n vlow pick_low target vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmux_mid_n
xmux_low_p vlow pick_low_b target vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmux_mid_p
xmux_high_n vhigh pick_high target vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmux_mid_n
xmux_high_p vhigh pick_high_b target vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmux_mid_p

* input stage
xin_p amp_o target amp_t vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low gate-source voltage leaves the tail 0.15 V
xin_m amp_d drv amp_t vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xin_p
xld_d amp_d amp_d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.26 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ short for a low threshold at ss cold
xld_o amp_o amp_d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.26 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xld_d
xtail amp_t bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the bias

* output stage
xout drv amp_o vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.26 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight loads, zero systematic offset with xsink
xsink drv bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight times the bias, pulls 2 pF down 0.6 V in 6 ns
xcomp drv amp_o sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=3
xout_off amp_o amp_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds the output off

* preset gate
* The gate's width is set by leakage: the nmos drain leaks about 3 pA per um at 125 C,
* the pmos little, and vc sits on the shared drains.
xtg_n vc pre drv vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2 ad=0.44 as=0.87 pd=3.29 ps=6.58 $ 1.3 kohm at 0.9 V, under 20 pA at 125 C
xtg_p vc pre_b drv vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 m=2 ad=1.09 as=2.18 pd=7.79 ps=15.58 $ balances the nmos charge when the gate opens
xpark drv amp_off vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, keeps the idle gate reverse biased without kicking vmid

.ends
