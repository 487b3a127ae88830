* mocrel charge pump
.subckt chargepump up upb dn dnb trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0 cp_en clk80 vmid vc vdd vss

* enable
xen_inv cp_en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
xen_buf en_b vss vss vdd vdd en sky130_fd_sc_hd__inv_1

* non-overlapping phases
xclk_in clk80 vss vss vdd vdd ck_b sky130_fd_sc_hd__inv_1
xclk_buf ck_b vss vss vdd vdd ck sky130_fd_sc_hd__inv_1
xph1 ck_b ph2_d en_b vss vss vdd vdd ph1 sky130_fd_sc_hd__nor3_1
xph2 ck ph1_d en_b vss vss vdd vdd ph2 sky130_fd_sc_hd__nor3_1
xph1_inv ph1 vss vss vdd vdd ph1_b sky130_fd_sc_hd__inv_1
xph1_dly ph1_b vss vss vdd vdd ph1_d sky130_fd_sc_hd__inv_1
xph2_inv ph2 vss vss vdd vdd ph2_b sky130_fd_sc_hd__inv_1
xph2_dly ph2_b vss vss vdd vdd ph2_d sky130_fd_sc_hd__inv_1

* isolate vmid
* The bypass keeps both resistor ends driven while cp_en is low. The poly model's resistance
* turns negative far from 0 V, so a resistor end with no other DC path can send the
* operating point to hundreds of volts.
xref_r vmid vref vss sky130_fd_pr__res_xhigh_po_0p35 l=14
xref_n vmid en_b vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, carries no current
xref_p vmid en vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, carries no current
xref_c vref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4

* gain code
xgain2_inv gain2 vss vss vdd vdd gain2_b sky130_fd_sc_hd__inv_1
xgain2_buf gain2_b vss vss vdd vdd gain2_t sky130_fd_sc_hd__inv_1
xgain1_inv gain1 vss vss vdd vdd gain1_b sky130_fd_sc_hd__inv_1
xgain1_buf gain1_b vss vss vdd vdd gain1_t sky130_fd_sc_hd__inv_1
xgain0_inv gain0 vss vss vdd vdd gain0_b sky130_fd_sc_hd__inv_1
xgain0_buf gain0_b vss vss vdd vdd gain0_t sky130_fd_sc_hd__inv_1

* sample capacitor pairs, one pair a code, alternate half cycles
* Each pair is the 5 um by 5 um unit scaled in area and in perimeter together (w + l = 10 R,
* w l = 25 R), so the MIM edge term keeps the ratio R at every corner. The switches scale with R
* too, so their junctions and injected charge follow. Codes 0 to 3 use twice their multiplier
* and halve it again with the second reference group below.

* code 0, 70/64 of the unit pair
xc70_g1 ph1 gain2_b gain1_b gain0_b vss vss vdd vdd c70_p1b sky130_fd_sc_hd__nand4_1
xc70_i1 c70_p1b vss vss vdd vdd c70_p1 sky130_fd_sc_hd__inv_1
xc70_g2 ph2 gain2_b gain1_b gain0_b vss vss vdd vdd c70_p2b sky130_fd_sc_hd__nand4_1
xc70_i2 c70_p2b vss vss vdd vdd c70_p2 sky130_fd_sc_hd__inv_1
xc70_san s c70_p1 c70_a vss sky130_fd_pr__nfet_01v8 w=2.19 l=0.15 ad=0.64 as=0.64 pd=4.96 ps=4.96 $ 2 um times 70/64, settles with its capacitor
xc70_sap s c70_p1b c70_a vdd sky130_fd_pr__pfet_01v8 w=2.19 l=0.15 ad=0.64 as=0.64 pd=4.96 ps=4.96 $ matches xc70_san
xc70_sad c70_a c70_p2 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ 0.42 um times 70/64, full discharge in a half cycle
xc70_ca c70_a vss sky130_fd_pr__cap_mim_m3_1 w=7.13 l=3.835 m=1
xc70_sbn s c70_p2 c70_b vss sky130_fd_pr__nfet_01v8 w=2.19 l=0.15 ad=0.64 as=0.64 pd=4.96 ps=4.96 $ as xc70_san
xc70_sbp s c70_p2b c70_b vdd sky130_fd_pr__pfet_01v8 w=2.19 l=0.15 ad=0.64 as=0.64 pd=4.96 ps=4.96 $ as xc70_sap
xc70_sbd c70_b c70_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ as xc70_sad
xc70_cb c70_b vss sky130_fd_pr__cap_mim_m3_1 w=7.13 l=3.835 m=1

* codes 1 and 5, 84/64 of the unit pair
xc84_g1 ph1 gain1_b gain0_t vss vss vdd vdd c84_p1b sky130_fd_sc_hd__nand3_1
xc84_i1 c84_p1b vss vss vdd vdd c84_p1 sky130_fd_sc_hd__inv_1
xc84_g2 ph2 gain1_b gain0_t vss vss vdd vdd c84_p2b sky130_fd_sc_hd__nand3_1
xc84_i2 c84_p2b vss vss vdd vdd c84_p2 sky130_fd_sc_hd__inv_1
xc84_san s c84_p1 c84_a vss sky130_fd_pr__nfet_01v8 w=2.62 l=0.15 ad=0.76 as=0.76 pd=5.82 ps=5.82 $ 2 um times 84/64, settles with its capacitor
xc84_sap s c84_p1b c84_a vdd sky130_fd_pr__pfet_01v8 w=2.62 l=0.15 ad=0.76 as=0.76 pd=5.82 ps=5.82 $ matches xc84_san
xc84_sad c84_a c84_p2 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ 0.42 um times 84/64, full discharge in a half cycle
xc84_ca c84_a vss sky130_fd_pr__cap_mim_m3_1 w=9.955 l=3.295 m=1
xc84_sbn s c84_p2 c84_b vss sky130_fd_pr__nfet_01v8 w=2.62 l=0.15 ad=0.76 as=0.76 pd=5.82 ps=5.82 $ as xc84_san
xc84_sbp s c84_p2b c84_b vdd sky130_fd_pr__pfet_01v8 w=2.62 l=0.15 ad=0.76 as=0.76 pd=5.82 ps=5.82 $ as xc84_sap
xc84_sbd c84_b c84_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ as xc84_sad
xc84_cb c84_b vss sky130_fd_pr__cap_mim_m3_1 w=9.955 l=3.295 m=1

* codes 2 and 6, 100/64 of the unit pair
xc100_g1 ph1 gain1_t gain0_b vss vss vdd vdd c100_p1b sky130_fd_sc_hd__nand3_1
xc100_i1 c100_p1b vss vss vdd vdd c100_p1 sky130_fd_sc_hd__inv_1
xc100_g2 ph2 gain1_t gain0_b vss vss vdd vdd c100_p2b sky130_fd_sc_hd__nand3_1
xc100_i2 c100_p2b vss vss vdd vdd c100_p2 sky130_fd_sc_hd__inv_1
xc100_san s c100_p1 c100_a vss sky130_fd_pr__nfet_01v8 w=3.12 l=0.15 ad=0.9 as=0.9 pd=6.82 ps=6.82 $ 2 um times 100/64, settles with its capacitor
xc100_sap s c100_p1b c100_a vdd sky130_fd_pr__pfet_01v8 w=3.12 l=0.15 ad=0.9 as=0.9 pd=6.82 ps=6.82 $ matches xc100_san
xc100_sad c100_a c100_p2 vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9 $ 0.42 um times 100/64, full discharge in a half cycle
xc100_ca c100_a vss sky130_fd_pr__cap_mim_m3_1 w=12.7 l=3.075 m=1
xc100_sbn s c100_p2 c100_b vss sky130_fd_pr__nfet_01v8 w=3.12 l=0.15 ad=0.9 as=0.9 pd=6.82 ps=6.82 $ as xc100_san
xc100_sbp s c100_p2b c100_b vdd sky130_fd_pr__pfet_01v8 w=3.12 l=0.15 ad=0.9 as=0.9 pd=6.82 ps=6.82 $ as xc100_sap
xc100_sbd c100_b c100_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9 $ as xc100_sad
xc100_cb c100_b vss sky130_fd_pr__cap_mim_m3_1 w=12.7 l=3.075 m=1

* code 3, 118/64 of the unit pair
xc118_g1 ph1 gain2_b gain1_t gain0_t vss vss vdd vdd c118_p1b sky130_fd_sc_hd__nand4_1
xc118_i1 c118_p1b vss vss vdd vdd c118_p1 sky130_fd_sc_hd__inv_1
xc118_g2 ph2 gain2_b gain1_t gain0_t vss vss vdd vdd c118_p2b sky130_fd_sc_hd__nand4_1
xc118_i2 c118_p2b vss vss vdd vdd c118_p2 sky130_fd_sc_hd__inv_1
xc118_san s c118_p1 c118_a vss sky130_fd_pr__nfet_01v8 w=3.69 l=0.15 ad=1.07 as=1.07 pd=7.96 ps=7.96 $ 2 um times 118/64, settles with its capacitor
xc118_sap s c118_p1b c118_a vdd sky130_fd_pr__pfet_01v8 w=3.69 l=0.15 ad=1.07 as=1.07 pd=7.96 ps=7.96 $ matches xc118_san
xc118_sad c118_a c118_p2 vss vss sky130_fd_pr__nfet_01v8 w=0.77 l=0.15 ad=0.22 as=0.22 pd=2.12 ps=2.12 $ 0.42 um times 118/64, full discharge in a half cycle
xc118_ca c118_a vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=2.945 m=1
xc118_sbn s c118_p2 c118_b vss sky130_fd_pr__nfet_01v8 w=3.69 l=0.15 ad=1.07 as=1.07 pd=7.96 ps=7.96 $ as xc118_san
xc118_sbp s c118_p2b c118_b vdd sky130_fd_pr__pfet_01v8 w=3.69 l=0.15 ad=1.07 as=1.07 pd=7.96 ps=7.96 $ as xc118_sap
xc118_sbd c118_b c118_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.77 l=0.15 ad=0.22 as=0.22 pd=2.12 ps=2.12 $ as xc118_sad
xc118_cb c118_b vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=2.945 m=1

* code 4, 71/64 of the unit pair
xc71_g1 ph1 gain2_t gain1_b gain0_b vss vss vdd vdd c71_p1b sky130_fd_sc_hd__nand4_1
xc71_i1 c71_p1b vss vss vdd vdd c71_p1 sky130_fd_sc_hd__inv_1
xc71_g2 ph2 gain2_t gain1_b gain0_b vss vss vdd vdd c71_p2b sky130_fd_sc_hd__nand4_1
xc71_i2 c71_p2b vss vss vdd vdd c71_p2 sky130_fd_sc_hd__inv_1
xc71_san s c71_p1 c71_a vss sky130_fd_pr__nfet_01v8 w=2.22 l=0.15 ad=0.64 as=0.64 pd=5.02 ps=5.02 $ 2 um times 71/64, settles with its capacitor
xc71_sap s c71_p1b c71_a vdd sky130_fd_pr__pfet_01v8 w=2.22 l=0.15 ad=0.64 as=0.64 pd=5.02 ps=5.02 $ matches xc71_san
xc71_sad c71_a c71_p2 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.14 as=0.14 pd=1.52 ps=1.52 $ 0.42 um times 71/64, full discharge in a half cycle
xc71_ca c71_a vss sky130_fd_pr__cap_mim_m3_1 w=7.385 l=3.755 m=1
xc71_sbn s c71_p2 c71_b vss sky130_fd_pr__nfet_01v8 w=2.22 l=0.15 ad=0.64 as=0.64 pd=5.02 ps=5.02 $ as xc71_san
xc71_sbp s c71_p2b c71_b vdd sky130_fd_pr__pfet_01v8 w=2.22 l=0.15 ad=0.64 as=0.64 pd=5.02 ps=5.02 $ as xc71_sap
xc71_sbd c71_b c71_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.14 as=0.14 pd=1.52 ps=1.52 $ as xc71_sad
xc71_cb c71_b vss sky130_fd_pr__cap_mim_m3_1 w=7.385 l=3.755 m=1

* code 7, 119/64 of the unit pair
xc119_g1 ph1 gain2_t gain1_t gain0_t vss vss vdd vdd c119_p1b sky130_fd_sc_hd__nand4_1
xc119_i1 c119_p1b vss vss vdd vdd c119_p1 sky130_fd_sc_hd__inv_1
xc119_g2 ph2 gain2_t gain1_t gain0_t vss vss vdd vdd c119_p2b sky130_fd_sc_hd__nand4_1
xc119_i2 c119_p2b vss vss vdd vdd c119_p2 sky130_fd_sc_hd__inv_1
xc119_san s c119_p1 c119_a vss sky130_fd_pr__nfet_01v8 w=3.72 l=0.15 ad=1.08 as=1.08 pd=8.02 ps=8.02 $ 2 um times 119/64, settles with its capacitor
xc119_sap s c119_p1b c119_a vdd sky130_fd_pr__pfet_01v8 w=3.72 l=0.15 ad=1.08 as=1.08 pd=8.02 ps=8.02 $ matches xc119_san
xc119_sad c119_a c119_p2 vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.23 as=0.23 pd=2.14 ps=2.14 $ 0.42 um times 119/64, full discharge in a half cycle
xc119_ca c119_a vss sky130_fd_pr__cap_mim_m3_1 w=15.76 l=2.95 m=1
xc119_sbn s c119_p2 c119_b vss sky130_fd_pr__nfet_01v8 w=3.72 l=0.15 ad=1.08 as=1.08 pd=8.02 ps=8.02 $ as xc119_san
xc119_sbp s c119_p2b c119_b vdd sky130_fd_pr__pfet_01v8 w=3.72 l=0.15 ad=1.08 as=1.08 pd=8.02 ps=8.02 $ as xc119_sap
xc119_sbd c119_b c119_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.23 as=0.23 pd=2.14 ps=2.14 $ as xc119_sad
xc119_cb c119_b vss sky130_fd_pr__cap_mim_m3_1 w=15.76 l=2.95 m=1

* integrator
xhold s vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=19
xint s o sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=20
xota_p ota_d vref ota_t vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.2 uA/sq, gm about 5 times the reference's
xota_m o s ota_t vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xota_p
xota_ld ota_d ota_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps ota_d above 0.35 V at ss cold
xota_lo o ota_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xota_ld
xota_tail ota_t en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 19 uA at tt, doubles as the enable

* park the integrator at vmid
xpark_sn s en_b vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, charge only
xpark_sp s en vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, charge only
xpark_on o en_b s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, charge only
xpark_op o en s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, charge only

* reference current
* The degeneration puts o near 0.9 V at 7.6 uA, so the parked integrator restarts close to its final state.
xmn p o mn_s vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA/sq keeps its knee under 0.25 V
xmn_deg mn_s en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 25 kohm in triode, sets the correction near 0.3 a cycle
xpd p p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pmos unit, 0.48 uA at 0.3 uA/sq
xpd_off p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parks p at vdd
xmr mr p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 m=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pmos unit, feeds the sample capacitors
* Codes 0 to 3 add a second group of 15 units by its gate, so no switch sits in the drain path.
* The group has its own cascode to keep the cascode density, and with it the drain voltage, of
* the output sources. A shared cascode at twice the current gave 6 to 7 % too much current at
* code 0.
xmrx mrx mrx_g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 m=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pmos unit, equals xmr
xmrx_c s vbpc mrx vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equals xmr_c
xmrx_n p gain2_b mrx_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, carries no current
xmrx_p p gain2_t mrx_g vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, carries no current
xmrx_off mrx_g gain2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parks the group at vdd
xmr_c s vbpc mr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode at the up cascode's density

* ripple filter
* A triode nmos replaces a poly resistor here because the poly model let the operating point
* put 35 V across it at ss with low resistors.
xfilt p en vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 15 to 30 kohm with 0.3 pF of gates, 5 to 10 ns
xfilt_off vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parks vbp at vdd

* pmos cascode bias
xbp_sw bp_s en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 mV drop at 3.8 uA
xbp_m nb p bp_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pmos unit, half the reference
xbp_nd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.9 uA/sq, knee under 0.25 V
xbp_clr nb en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parks nb
xbp_r vdd bpc_s vss sky130_fd_pr__res_xhigh_po_0p35 l=7
xbp_park bpc_s en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the resistor end while off
xbp_d vbpc vbpc bpc_s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode density, so the sources sit at 0.2 V
xbp_ns vbpc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrors xbp_nd, works from 0.33 V at ss cold
xbp_up vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, cuts the pmos cascodes
xbp_cap vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF against the up cascode's drain coupling

* nmos cascode bias
xbn_sw bn_s en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 mV drop at 3.8 uA
xbn_m vbnc p bn_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pmos unit, half the reference
xbn_d vbnc vbnc bnc_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode density, so the sources sit at 0.2 V
xbn_r bnc_s vss vss sky130_fd_pr__res_xhigh_po_0p35 l=7
xbn_park bnc_s en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the resistor end while off
xbn_clr vbnc en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, cuts the nmos cascodes
xbn_cap vss vbnc vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF against the dn cascode's drain coupling

* nmos mirror input
xnm_p nm_c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pmos unit, copies the reference
xnm_pc vbn vbpc nm_c vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long enough that vbn at 0.66 V costs under 0.3 %
xnm_c vbn vbnc nm_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn cascode density
xnm_n nm_s vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nmos unit, 0.48 uA/sq keeps the knee near 0.2 V
xnm_off vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parks vbn at vss

* up source, 158 units plus the offset-binary trim in steps of three
xup_m ns_up vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 m=158 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pmos unit, one over dn's 205 with code 0 to cover the DAC's loss
xup_c nu vbpc ns_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.95 uA/sq, saturated with nu at 1.4 V and vdd 1.71 V

* trim bits steer whole unit groups into the cascode source
* Each switch is sized for the same 3 mV drop, so the bits keep their ratio.
xtrim4_inv trim4 vss vss vdd vdd trim4_b sky130_fd_sc_hd__inv_1
xtrim3_inv trim3 vss vss vdd vdd trim3_b sky130_fd_sc_hd__inv_1
xtrim2_inv trim2 vss vss vdd vdd trim2_b sky130_fd_sc_hd__inv_1
xtrim1_inv trim1 vss vss vdd vdd trim1_b sky130_fd_sc_hd__inv_1
xtrim0_inv trim0 vss vss vdd vdd trim0_b sky130_fd_sc_hd__inv_1
xdac4 dac4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 m=48 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 16 LSB, on while trim4 is low
xdac4_sw ns_up trim4 dac4 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 mV at 23 uA
xdac3 dac3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 m=24 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 8 LSB
xdac3_sw ns_up trim3_b dac3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of xdac4_sw
xdac2 dac2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 m=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 4 LSB
xdac2_sw ns_up trim2_b dac2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m=3 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ quarter of xdac4_sw
xdac1 dac1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 m=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2 LSB
xdac1_sw ns_up trim1_b dac1 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 m=3 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ eighth of xdac4_sw
xdac0 dac0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 m=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 LSB, 1.46 % of dn
xdac0_sw ns_up trim0_b dac0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ near a sixteenth of xdac4_sw

* dn source
xdn_m ns_dn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 m=205 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nmos unit, 13.7 times the reference
xdn_c nd vbnc ns_dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 uA/sq, saturated down to vc 0.5 V

* steering switches
* The detector drives the gates directly, so the switches see its own complementary crossings.
xsw_upv vc upb nu vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=4 ad=0.44 as=0.87 pd=3.29 ps=6.58 $ 0.2 V drop at 110 uA, vc on the shared drains
xsw_upd dmy up nu vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=4 ad=0.44 as=0.87 pd=3.29 ps=6.58 $ matches xsw_upv
xsw_dnv vc dn nd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ 0.15 V drop at 110 uA, vc on the shared drain
xsw_dnd dmy dnb nd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ matches xsw_dnv

* dummy buffer
xbuf_p buf_o vc buf_t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion for the lowest vc it can follow
xbuf_m buf_d dmy buf_t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xbuf_p
xbuf_ld buf_d buf_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets buf_o near the output gate bias
xbuf_lo buf_o buf_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xbuf_ld
xbuf_t buf_t vbn buf_tf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nmos unit, 3.8 uA tail
xbuf_tsw buf_tf en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 mV drop
xbuf_out dmy buf_o vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sources the full dn current during up pulses
xbuf_snk dmy vbn buf_sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 m=64 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nmos unit, 30 uA covers the trim's static excess
xbuf_ssw buf_sf en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15 mV drop at 30 uA
xbuf_off buf_o en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds the output off
xbuf_cc dmy buf_o sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4
xbuf_cd dmy vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=10

.ends
