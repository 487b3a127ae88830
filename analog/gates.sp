* mocrel full-swing gates of the ring and its detector replicas
* Junction areas and perimeters follow the finger width. They stand in a file of their own so
* that the replicas keep them when the drawn ring becomes a flat extracted netlist.

.subckt ring_inv a y vdd vss wn=0.5 wp=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends ring_inv

.subckt ring_nand2 a b y vdd vss wn=1 wp=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={wn}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn} ps={2*wn+0.58}
.ends ring_nand2

* nand2 with both stack orders in parallel, so either input sees the same delay
.subckt ring_nand2s a b y vdd vss wn=1 wp=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna1 y a m1 vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={0.145*wn} as={0.075*wn} pd={wn+0.58} ps={wn/2}
xnb1 m1 b vss vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={0.075*wn} as={0.145*wn} pd={wn/2} ps={wn+0.58}
xnb2 y b m2 vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={0.145*wn} as={0.075*wn} pd={wn+0.58} ps={wn/2}
xna2 m2 a vss vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={0.075*wn} as={0.145*wn} pd={wn/2} ps={wn+0.58}
.ends ring_nand2s

.subckt ring_nand3 a b c y vdd vss wn=1.5 wp=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={wn}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.15*wn} pd={wn} ps={wn}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn} ps={2*wn+0.58}
.ends ring_nand3

* y = not (a or b)
.subckt ring_nor2 a b y vdd vss wn=0.5 wp=2
xpa pm a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.15*wp} pd={2*wp+0.58} ps={wp}
xpb y b pm vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.15*wp} as={0.29*wp} pd={wp} ps={2*wp+0.58}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends ring_nor2

* y = not ((a or b) and c)
.subckt ring_oai21 a b c y vdd vss wn=1 wp=2
xpa pm a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.15*wp} pd={2*wp+0.58} ps={wp}
xpb y b pm vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.15*wp} as={0.29*wp} pd={wp} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a nm vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={wn}
xnb y b nm vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={wn}
xnc nm c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn} ps={2*wn+0.58}
.ends ring_oai21

* y = not (a and b or c)
.subckt ring_aoi21 a b c y vdd vss wn=1 wp=2
xpa pm a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.15*wp} pd={2*wp+0.58} ps={wp}
xpb pm b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.15*wp} pd={2*wp+0.58} ps={wp}
xpc y c pm vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.15*wp} as={0.29*wp} pd={wp} ps={2*wp+0.58}
xna y a nm vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={wn}
xnb nm b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn} ps={2*wn+0.58}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends ring_aoi21
