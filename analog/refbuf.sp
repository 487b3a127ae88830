* mocrel reference buffer
.subckt refbuf ref_in stop ref refb vdd vss

* square up the pin with hysteresis
xm1 sn ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ small, this stage also runs in standby
xm2 s1 ref_in sn vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ same as xm1
xm3 sn s1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long feedback sets about 300 mV hysteresis
xm4 sp ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ twice xm1 for a centred threshold
xm5 s1 ref_in sp vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ same as xm4
xm6 sp s1 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xm3

* gate the chain with stop
* The stop pmos sits on the supply side so that s1 toggling in standby only moves the isolated middle node.
xm7 gm stop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice single width
xm8 x s1 gm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xm7
xm9 x s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ light load on s1
xm10 x stop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ holds x low in standby

* taper up
xm11 a x vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ fanout about 3 from the gate
xm12 a x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.5 times nmos for equal edges
xm13 b a vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ fanout about 3
xm14 b a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same ratio

* drive ref
xm15 y b vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ fanout about 2.5 into xm17 and xm18
xm16 y b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ strong pull-up, so ref falls as fast as refb rises
xm17 ref y vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 60 ps fall into 40 fF at ss
xm18 ref y vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 60 ps rise into 40 fF at ss

* drive refb
* The always-on pass gate stands in for the inverter of the ref path, so ref and refb switch together.
xm19 z vdd b vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ pass gate, delay near xm15
xm20 z vss b vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pass gate, delay near xm16
xm21 refb z vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ larger than half of xm17, the pass gate slows z
xm22 refb z vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ 60 ps rise into 20 fF at ss behind the pass gate

.ends
