* mocrel delay cell

.subckt delaycell inp inn outp outn vbp vbn vdd vss

* side p, driver starved by its own pair of sources
xsp sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
+ $ 1.5x the vtoi pfet diode, sets the drive current
xsn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ $ 1.5x the vtoi nfet diode, matched to the pfet source
xdp outp inp sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ switch only; 2x the nfet for mobility
xdn outp inp sn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ lvt keeps the switch out of the way at ss and 1.71 V

* side p, cross-coupled latch on a third of the current
xkp kp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ latch gets a third of the driver current, so the driver always wins
xkn kn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ same third on the nfet side
xlp outp outn kp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ smallest pair that still forces complementary outputs
xln outp outn kn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ lvt minimum width

* side n, mirror of side p
xsp2 sn_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsn2 sn_n vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdp2 outn inn sn_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2 outn inn sn_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp2 kn_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn2 kn_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2 outn outp kn_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xln2 outn outp kn_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimate, one stage pitch of about 20 um each way
cwp outp vss 2f
cwn outn vss 2f

.ends delaycell
