* mocrel voltage-to-current bias
.subckt vtoi vc vmid band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 bias_en vbp vbn vdd vss

* buffer the enable
xen_inv bias_en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
xen_buf en_b vss vss vdd vdd en sky130_fd_sc_hd__inv_1

* invert the codes for the pmos switches
xband3_inv band3 vss vss vdd vdd band3_b sky130_fd_sc_hd__inv_1
xband2_inv band2 vss vss vdd vdd band2_b sky130_fd_sc_hd__inv_1
xband1_inv band1 vss vss vdd vdd band1_b sky130_fd_sc_hd__inv_1
xband0_inv band0 vss vss vdd vdd band0_b sky130_fd_sc_hd__inv_1
xfine9_inv fine9 vss vss vdd vdd fine9_b sky130_fd_sc_hd__inv_1
xfine8_inv fine8 vss vss vdd vdd fine8_b sky130_fd_sc_hd__inv_1
xfine7_inv fine7 vss vss vdd vdd fine7_b sky130_fd_sc_hd__inv_1
xfine6_inv fine6 vss vss vdd vdd fine6_b sky130_fd_sc_hd__inv_1
xfine5_inv fine5 vss vss vdd vdd fine5_b sky130_fd_sc_hd__inv_1
xfine4_inv fine4 vss vss vdd vdd fine4_b sky130_fd_sc_hd__inv_1
xfine3_inv fine3 vss vss vdd vdd fine3_b sky130_fd_sc_hd__inv_1
xfine2_inv fine2 vss vss vdd vdd fine2_b sky130_fd_sc_hd__inv_1
xfine1_inv fine1 vss vss vdd vdd fine1_b sky130_fd_sc_hd__inv_1
xfine0_inv fine0 vss vss vdd vdd fine0_b sky130_fd_sc_hd__inv_1

* set the reference current, Vgs over a poly resistor
* The pmos diode shares its branch with a single nmos only. A pmos diode stacked on an nmos Vgs
* needs 1.8 V at ss and -40 C and does not fit in 1.71 V.
xref_load ref_p ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4.7 uA, long for low output conductance
xref_control ref_p ref_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closes the loop on ref_b
xref_feed ref_a ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy into the resistor
xref_res ref_a vss vss sky130_fd_pr__res_high_po_0p35 l=184 $ 185 kohm for 4.7 uA at 0.87 V, high_po for its small modelled TC
xref_copy ref_b ref_p ref_degen vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy into the Vgs device
* The copy is degenerated so that it can never outrun xref_core. Without it the loop has a second
* stable state with ref_a near vdd at ss and 125 C.
xref_degen_res vdd ref_degen vss sky130_fd_pr__res_high_po_0p35 l=80 $ limits the copy at full drive
xref_core ref_b ref_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dense, near its zero-TC point, so Vgs tracks the resistor
xref_comp ref_zero vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF dominant pole, 67 deg margin at ff
xref_zero ref_b ref_zero vss sky130_fd_pr__res_high_po_0p35 l=15 $ zero near the ref_a pole

* copy the reference to the nmos bias line
xbias_feed bias_n ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference copy
xbias_diode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, so the line charges in a few ns at start-up

* start the reference
* While the compensation node sits below about 0.5 V and the block is enabled, a small pmos lifts
* ref_b until xref_control conducts. Sensing that node, not the bias line, stops the lift early
* enough to avoid a relaxation loop with the start-up at ff.
xstart_sense start_dead ref_zero vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips near 0.5 V, its running level is 0.69 to 0.74 V
xstart_pullup start_dead vss start_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series give well under 1 uA, which loses to xstart_sense
xstart_pullup_top start_stack vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ upper half of the pull-up
xstart_preset start_dead en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the sense node high in standby, so the kick starts at once
xstart_gate en start_dead vss vss vdd vdd start_kick_b sky130_fd_sc_hd__nand2_1
xstart_lift ref_b start_kick_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 20 uA into ref_b until the sense trips

* clamp every bias node in standby
xoff_ref_p ref_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standby clamp
xoff_ref_a ref_a en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standby clamp
xoff_ref_b ref_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standby clamp
xoff_bias bias_n en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standby clamp
xoff_master master en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standby clamp
xoff_vbn vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standby clamp
xoff_vbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standby clamp
xoff_replica replica en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standby clamp
xoff_follow follow_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standby clamp

* steer vc minus vmid into the master current
* Only the 4 uA pair current is steered and the constant part comes from xmaster_sink. When the vc
* side runs out of headroom below about 0.7 V, the master current stops falling at about 85 %
* of its centre value instead of collapsing.
xgm_vc master vc gm_a vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.4 uA/um keeps Vgs low for range at low vc
xgm_mid gm_dummy vmid gm_b vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xgm_vc
xgm_degen gm_a gm_b vss sky130_fd_pr__res_high_po_0p35 l=120 $ 120 kohm sets k, trim k here
xgm_tail_a gm_a bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4.4 uA
xgm_tail_b gm_b bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4.4 uA
xgm_load gm_dummy gm_dummy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 $ same drain level as the master
xmaster_sink master_foot bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ 17 uA, constant part of the master current
xmaster_shield master vmid master_foot vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode on vmid, keeps the sink drain off vdd

* bias the unit cascodes
xcasc_follow vdd vmid casc_bias vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same Vgs as the pair, about 0.25 V out
xcasc_tail casc_bias bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4.4 uA

* copy the master into the DAC units
* Every unit, the master and the splitter feed have their drains near 1.25 V, set by cascodes on
* casc_bias, so the ratios hold over the supply and the splitter's parts add up to a unit. Band and
* base units carry 0.54 uA. Fine units are longer and carry 0.41 uA, so the LSB stays below 0.04 %
* of the 640 MHz current at the fast-reference corners.
xmaster master_cell master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=40 $ 40 units
xmaster_casc master casc_bias master_cell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=40 $ unit cascodes
xbase_cell base_cell master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=39 $ 21 uA base, always on, low enough for 480 MHz in band 0 at ff
xbase_casc base_casc casc_bias base_cell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=39 $ unit cascode
xbase_sw vbn vss base_casc vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 21 uA, sized to keep vbn light
xband3_cell band3_cell master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=96 $ 8 bands
xband3_casc band3_casc casc_bias band3_cell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=96 $ unit cascode
xband3_sw vbn band3_b band3_casc vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 49 uA, sized to keep vbn light
xband2_cell band2_cell master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=48 $ 4 bands
xband2_casc band2_casc casc_bias band2_cell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=48 $ unit cascode
xband2_sw vbn band2_b band2_casc vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 25 uA, sized to keep vbn light
xband1_cell band1_cell master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=24 $ 2 bands
xband1_casc band1_casc casc_bias band1_cell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=24 $ unit cascode
xband1_sw vbn band1_b band1_casc vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 12 uA, sized to keep vbn light
xband0_cell band0_cell master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=12 $ 6.3 uA band step
xband0_casc band0_casc casc_bias band0_cell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=12 $ unit cascode
xband0_sw vbn band0_b band0_casc vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 6 uA, sized to keep vbn light
xfine9_cell fine9_cell master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.58 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 $ 512 LSB
xfine9_casc fine9_casc casc_bias fine9_cell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 $ unit cascode
xfine9_sw vbn fine9_b fine9_casc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7 uA, sized to keep vbn light
xfine8_cell fine8_cell master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.58 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 $ 256 LSB
xfine8_casc fine8_casc casc_bias fine8_cell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 $ unit cascode
xfine8_sw vbn fine8_b fine8_casc vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 3.5 uA, sized to keep vbn light
xfine7_cell fine7_cell master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.58 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 $ 128 LSB
xfine7_casc fine7_casc casc_bias fine7_cell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 $ unit cascode
xfine7_sw vbn fine7_b fine7_casc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1.8 uA, sized to keep vbn light
xfine6_cell fine6_cell master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.58 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 $ 64 LSB
xfine6_casc fine6_casc casc_bias fine6_cell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 $ unit cascode
xfine6_sw vbn fine6_b fine6_casc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.9 uA, sized to keep vbn light
xfine5_cell fine5_cell master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.58 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 32 LSB
xfine5_casc fine5_casc casc_bias fine5_cell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit cascode
xfine5_sw vbn fine5_b fine5_casc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.45 uA, sized to keep vbn light

* split one fine unit into 32 parts for the five low bits
xsplit_cell split_source master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.58 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one unit feeds the splitter
xsplit4 fine4_split casc_bias split_source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 $ 32 equal parts of one unit
xsplit3 fine3_split casc_bias split_source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 $ splitter part
xsplit2 fine2_split casc_bias split_source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 $ splitter part
xsplit1 fine1_split casc_bias split_source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 $ splitter part
xsplit0 fine0_split casc_bias split_source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ splitter part
xsplit_end split_end casc_bias split_source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ terminating part, always dumped
xdump_end vss vss split_end vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dump switch
xfine4_on vbn fine4_b fine4_split vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to output
xfine4_off vss fine4 fine4_split vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to dump
xfine3_on vbn fine3_b fine3_split vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to output
xfine3_off vss fine3 fine3_split vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to dump
xfine2_on vbn fine2_b fine2_split vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to output
xfine2_off vss fine2 fine2_split vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to dump
xfine1_on vbn fine1_b fine1_split vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to output
xfine1_off vss fine1 fine1_split vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to dump
xfine0_on vbn fine0_b fine0_split vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to output
xfine0_off vss fine0 fine0_split vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to dump

* form vbn
xvbn_diode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ring source reference, size fixed by the ring

* form vbp from a copy of the output current
xvbp_feed vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xvbn_diode
xvbp_diode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ring source reference, size fixed by the ring

* lower the vbp impedance
* The follower gate comes from a full-size replica of the vbp branch, so the follower follows the
* code and vc while a kick on vbp alone meets the gm of diode and follower. A quarter-size replica
* was 25 % off because of narrow-width effects in the W=1 and W=2 copies.
xfollow vdd follow_gate vbp vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ two replica followers, near weak inversion
xfollow_sink vbp bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 9 uA
xreplica_diode replica replica vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xvbp_diode
xreplica_feed replica vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xvbp_feed
xreplica_sink replica bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4.4 uA, returns the replica follower current
xreplica_follow follow_gate follow_gate replica vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of xfollow
xreplica_bias follow_gate ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4.6 uA, same as xbias_feed

.ends
