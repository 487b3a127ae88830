* mocrel charge pump
.subckt chargepump up upb dn dnb trim4 trim3 trim2 trim1 trim0 cp_en clk80 vmid vc vdd vss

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

* sample capacitors, one unit each, alternate half cycles
xsa_n s ph1 ca vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um so 53 fF settles at 0.86 V at ss cold
xsa_p s ph1_b ca vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xsa_n
xsa_d ca ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, full discharge in a half cycle
xca ca vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
xsb_n s ph2 cb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsa_n
xsb_p s ph2_b cb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsa_p
xsb_d cb ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsa_d
xcb cb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1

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
