* mocrel analog core, built from its three paths
* The benches instantiate these subcircuits rather than re-typing their wiring: the ring decks
* take the ring path and the replicas, the trim deck takes the loop and the replicas, and the
* lock deck takes the whole core.

* reference buffer, V-to-I, ring, divider and output gate
.subckt ringpath ref_in run arm vc vmid band3 band2 band1 band0 fine9 fine8 fine7 fine6
+ fine5 fine4 fine3 fine2 fine1 fine0 bias_en out_en ref sel clk80 xp seen clk_out vdd vss
* the reference buffer stops while run is low
xrunb run vss vss vdd vdd runb sky130_fd_sc_hd__inv_1
xrefbuf ref_in runb ref refb vdd vss refbuf
xbias vc vmid band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ bias_en vbp vbn vdd vss vtoi
xring ref sel arm run vbp vbn ckp ckn xp seen vdd vss ring
* divider counts the ring's falling realignment phase, so sel opens a period ahead
xdiv ckn ckp run sel clk80 vdd vss divider
xout ckp ckn out_en run clk_out vdd vss outgate
* wire estimates on the bias nets, which run the length of the ring
cwvbp vbp vss 20f
cwvbn vbn vss 20f
.ends ringpath

* detector window, detector, pump, loop capacitor, sampler and window comparator
.subckt loop refd fbp sel clk80 cp_en bias_en trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0 preset
+ level1 level0 comp_en ladder_en vc vmid early above below vdd vss
* cp_en arms the detector, while the pump and its reference run whenever the bias does, so
* after a cold start the pump current is settled by the time the loop closes. After standby
* it is not: the reference is slow to deliver its current once bias_en rises, and at ff at
* 125 C the loop closes with almost no pump current.
* The detector's window is stretched past sel's fall by two kit delay cells, because sel falls
* only a few gate delays after the restart and the detector's pulses end later than that.
* With one cell the window closed 40 ps after the later pulse at ff for a 100 ps error.
xseld sel vss vss vdd vdd sel_late1 sky130_fd_sc_hd__clkdlybuf4s50_1
xseld2 sel_late1 vss vss vdd vdd sel_late sky130_fd_sc_hd__clkdlybuf4s25_1
xselo sel sel_late vss vss vdd vdd sel_wide sky130_fd_sc_hd__or2_1
xsel sel_wide cp_en vss vss vdd vdd sel_pfd sky130_fd_sc_hd__and2_1
xpfd refd fbp sel_pfd cp_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0 bias_en clk80 vmid vc vdd vss
+ chargepump
xcap vc vmid vlow vhigh preset level1 level0 vdd vss loopcap
xsamp refd fbp early vdd vss sampler
xwin vc clk80 comp_en ladder_en vmid vlow vhigh above below vdd vss wincomp
* wire estimates on the ladder's edges, from the comparator to the loop capacitor
cwvlow vlow vss 10f
cwvhigh vhigh vss 10f
.ends loop

.subckt mocrel_core ref_in en stby stby_ack arm cp_en preset comp_en bias_en out_en
+ band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0 preset_level1 preset_level0
+ clk_out clk80 ref early seen above below vdd vss

* run = en and not (stby and stby_ack); the logic has no clock while the ring is stopped
xsa stby stby_ack vss vss vdd vdd stop_req_b sky130_fd_sc_hd__nand2_1
xrun en stop_req_b vss vss vdd vdd run sky130_fd_sc_hd__and2_1
* ladder follows stby directly, so vmid is ready at standby exit
xlad stby en vss vss vdd vdd ladder_en sky130_fd_sc_hd__and2b_1

xpath ref_in run arm vc vmid band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4
+ fine3 fine2 fine1 fine0 bias_en out_en ref sel clk80 xp seen clk_out vdd vss ringpath
xrep ref sel xp refd fbp vdd vss replica
xloop refd fbp sel clk80 cp_en bias_en trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0 preset
+ preset_level1 preset_level0 comp_en ladder_en vc vmid early above below vdd vss loop

* wire estimates on the nets between the paths
cwvc vc vss 10f
cwvmid vmid vss 20f
cwclk clk80 vss 30f
cwsel sel vss 10f
cwrefd refd vss 8f
cwfbp fbp vss 8f
.ends mocrel_core
