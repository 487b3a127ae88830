* mocrel detector replicas
* The detector and the sampler compare two copies of the ring's own timing paths instead of
* the ring's nodes, so their loads stay off the ring: refd copies the reference's restart path
* (precharge, discharge stack, keeper, the node's wire, the keeper inverter with its loads, the
* p side's two inverters and its pair gate), and fbp copies the pair's input gate that the ring's
* own edge on xp drives. The sizes are those of the ring's devices they copy, so both paths
* track the ring over corners.
.subckt replica ref sel xp refd fbp vdd vss

* reference restart path
* The ring's precharge is off for its whole window. sel stands for the window here, and the
* reference keeps the precharge off after sel falls while the stack still holds ld low.
xrpre ld sel rpre vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1 $ copy of the ring's precharge
xrpref rpre ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1 ps=2.58 $ off while the reference is high
xrd1 ld ref rm1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=3 $ copy of the reference device of the restart stack
xrd2 rm1 vdd rm3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.45 pd=3 ps=3 $ copy of the latch-enable device, held on
xrd3 rm3 vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.87 pd=3 ps=6.58 $ copy of the earliest-restart device, held on
xrt1 ld vss rm2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.08 pd=1.58 ps=0.5 $ copy of the timeout stack, held off, for its drain load
xrt2 rm2 vss rm4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.08 as=0.08 pd=0.5 ps=0.5 $ as xrt1
xrt3 rm4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.08 as=0.15 pd=0.5 ps=1.58 $ as xrt1
xrkpu ld lrep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of the keeper
xrkpd ld lrep rkd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of the keeper
xrkpe rkd sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of the keeper's enable, on in the window
xrl ld lrep vdd vss ring_inv wn=1 wp=2
* the keeper inverter's loads in the ring: the hold release and the n side's pair control
xrhs vss vss lrep dmhs vdd vss ring_oai21 wn=0.5 wp=1
xrgn lrep vdd vdd dmgn vdd vss ring_nand3 wn=2 wp=1.5
xrd1i ld ldd1 vdd vss ring_inv wn=0.5 wp=1
xrd2i ldd1 ldd vdd vss ring_inv wn=1 wp=2
xrgo vdd ldd goprep vdd vss ring_nand2 wn=1.5 wp=2
xrgl vdd goprep dmg1 vdd vss ring_nand2s wn=2 wp=1.5
+ $ stands for the pair gate that gop drives

* the ring's own edge: the pair's input gate on xp, loaded as in the pair
xrip xp vdd iprep vdd vss ring_nand2 wn=1.5 wp=1.5
xril iprep vdd dmi1 vdd vss ring_nand2s wn=2 wp=1.5
+ $ stands for the pair gate that ip drives

* wire estimate on the restart node, as in the ring
cwld ld vss 2f

* output buffers to the detector and the sampler, the same on both sides
xbr1 goprep rb1 vdd vss ring_inv wn=0.5 wp=1 $ smallest inverter, so the copied gate's output sees about the load of the ring's own
xbr2 rb1 refd vdd vss ring_inv wn=1.5 wp=3 $ fan-out of three, drives the detector's flop, the sampler and the wire to them
xbf1 iprep fb1 vdd vss ring_inv wn=0.5 wp=1 $ as xbr1
xbf2 fb1 fbp vdd vss ring_inv wn=1.5 wp=3 $ as xbr2

.ends replica
