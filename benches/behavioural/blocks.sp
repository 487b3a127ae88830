* mocrel behavioural blocks for loop bring-up

* reference buffer from kit inverters
.subckt refbuf ref_in stop ref refb vdd vss
x1 ref_in vss vss vdd vdd r1 sky130_fd_sc_hd__inv_2
x2 r1 stop vss vss vdd vdd ref sky130_fd_sc_hd__nor2_4
x3 ref vss vss vdd vdd refb sky130_fd_sc_hd__inv_2
.ends refbuf

* detector from kit flops, armed by sel, no early-reference memory
.subckt pfd refd fbp sel arm up upb dn dnb vdd vss
xu refd vdd rstb vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1
xd fbp vdd rstb vss vss vdd vdd dn sky130_fd_sc_hd__dfrtp_1
xa up dn vss vss vdd vdd both sky130_fd_sc_hd__nand2_1
xd1 both vss vss vdd vdd b1 sky130_fd_sc_hd__clkdlybuf4s50_1
xd2 b1 sel vss vss vdd vdd rstb sky130_fd_sc_hd__and2_1
xiu up vss vss vdd vdd upb sky130_fd_sc_hd__inv_1
xid dn vss vss vdd vdd dnb sky130_fd_sc_hd__inv_1
.ends pfd

* pump as switched ideal currents, scaled by the gain code's multiplier in sixty-fourths
.subckt chargepump up upb dn dnb trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0 cp_en clk80 vmid vc vdd vss
bcode code vss v=(v(gain2,vss)>0.9 ? 4 : 0)+(v(gain1,vss)>0.9 ? 2 : 0)+(v(gain0,vss)>0.9 ? 1 : 0)
bmult mult vss v=v(code)<0.5 ? 35 : v(code)<1.5 ? 42 : v(code)<2.5 ? 50 : v(code)<3.5 ? 59 : v(code)<4.5 ? 71 : v(code)<5.5 ? 84 : v(code)<6.5 ? 100 : 119
bcp vss vc i=100u*v(mult)/64*(v(cp_en,vss)/1.8)*(v(up,vss)/1.8-v(dn,vss)/1.8)
.ends chargepump

* loop capacitor with an ideal preset switch to vmid, vlow (level 1) or vhigh (level 2)
.subckt loopcap vc vmid vlow vhigh preset level1 level0 vdd vss
c1 vc vss 2p
bt target vss v=(v(level0,vss)>0.9 && v(level1,vss)<0.9) ? v(vlow,vss) : (v(level1,vss)>0.9 && v(level0,vss)<0.9) ? v(vhigh,vss) : v(vmid,vss)
bsw vc target i=(v(vc)-v(target))*1m*(v(preset,vss)/1.8)
.ends loopcap

* bias as an ideal current into the diode pair
.subckt vtoi vc vmid band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 bias_en vbp vbn vdd vss
.param ib0=22u ibd=6u ifn=16n kv=0.33
bcode cs vss v=(8*v(band3)+4*v(band2)+2*v(band1)+v(band0))/1.8
bfine fs vss v=(512*v(fine9)+256*v(fine8)+128*v(fine7)+64*v(fine6)+32*v(fine5)+16*v(fine4)+8*v(fine3)+4*v(fine2)+2*v(fine1)+v(fine0))/1.8
bi vdd vbn i=(v(bias_en)/1.8)*(ib0+ibd*v(cs)+ifn*v(fs))*(1+kv*(v(vc)-v(vmid)))
xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
bip vbp vss i=(v(bias_en)/1.8)*(ib0+ibd*v(cs)+ifn*v(fs))*(1+kv*(v(vc)-v(vmid)))
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
.ends vtoi

* johnson divider from kit flops, sel one period, clk80 mid-cycle
.subckt divider ckp ckn run sel clk80 vdd vss
xq0 ckp d0 vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xq1 ckp q0 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xq2 ckp q1 vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xq3 ckp q2 vss vss vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xiv q3 vss vss vdd vdd d0 sky130_fd_sc_hd__inv_1
xsl q1 q0 vss vss vdd vdd sel sky130_fd_sc_hd__and2b_1
xck q0 run vss vss vdd vdd clk80 sky130_fd_sc_hd__and2b_1
.ends divider

* sampler as a kit flop clocked by refd
.subckt sampler refd fbp early vdd vss
xf refd fbp vss vss vdd vdd early sky130_fd_sc_hd__dfxtp_1
.ends sampler

* window comparator as ideal thresholds, with its ladder's edges
.subckt wincomp vc clk80 comp_en ladder_en vmid vlow vhigh above below vdd vss
bm vmid vss v=0.5*v(vdd,vss)*v(ladder_en,vss)/1.8
bl vlow vss v=0.86/1.8*v(vdd,vss)*v(ladder_en,vss)/1.8
bh vhigh vss v=0.94/1.8*v(vdd,vss)*v(ladder_en,vss)/1.8
ba above vss v=1.8*(v(comp_en)/1.8)*(v(vc)>0.94 ? 1 : 0)
bb below vss v=1.8*(v(comp_en)/1.8)*(v(vc)<0.86 ? 1 : 0)
.ends wincomp

* output gate from kit cells, enable retimed on the low phase
.subckt outgate ckp ckn out_en run clk_out vdd vss
xa out_en run vss vss vdd vdd en1 sky130_fd_sc_hd__and2_1
xl en1 ckp vss vss vdd vdd enl sky130_fd_sc_hd__dlxtn_1
xg ckp enl vss vss vdd vdd g1 sky130_fd_sc_hd__and2_4
xb1 g1 vss vss vdd vdd g2 sky130_fd_sc_hd__buf_8
xb2 g2 vss vss vdd vdd clk_out sky130_fd_sc_hd__buf_16
.ends outgate
