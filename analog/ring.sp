* mocrel realigned ring

* full-swing gates ring_* are in analog/gates.sp

* starved inverter of the earliest-restart tap, lighter than a ring stage
.subckt ring_starved_tap a y vbp vbn vdd vss
xs sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt sn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp y a sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends ring_starved_tap

* starved inverter of the timeout line, same current density as a delay cell side
.subckt ring_starved a y vbp vbn vdd vss
xs sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt sn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp y a sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage load, stands for the next cell and the latch a delay cell carries
cload y vss 6f
.ends ring_starved

.subckt ring ref sel arm run vbp vbn ckp ckn xp seen vdd vss

* delay cells, three inversions around the loop
x1 ap an bp bn vbp vbn vdd vss delaycell
x2 bp bn cp cn vbp vbn vdd vss delaycell
x3 cp cn xp xn vbp vbn vdd vss delaycell

* realignment pair, side p: ap follows xp, held high in the window until restart
xip xp holdb ip vdd vss ring_nand2 wn=1.5 wp=1.5
xap ip gop ap vdd vss ring_nand2s wn=2 wp=1.5
* side n: an follows xn, held low in the window until restart
xin xn holdb in vdd vss ring_nand2 wn=1.5 wp=1.5
xan in gon an vdd vss ring_nand2s wn=2 wp=1.5

* window: opens on the ring's own rising edge while sel is high and the ring
* is armed or halting, and closes after sel falls once the hold is released
xrunb run runb vdd vss ring_inv
xahb arm runb ahb vdd vss ring_nor2
xah ahb ah vdd vss ring_inv
xhws sel ap ah hws_b vdd vss ring_nand3 wn=1 wp=1
xselb sel selb vdd vss ring_inv
xhwr selb hrel hwr_b vdd vss ring_nand2 wn=0.5 wp=0.5
xhw1 hws_b hwb hw vdd vss ring_nand2 wn=1 wp=2
xhw2 hwr_b hw hwb vdd vss ring_nand2 wn=1 wp=1

* arming latch, set only while the reference is low, cleared with the window or when armed
* falls. A latch set before run fell let the buffer's release, with the reference still high,
* restart the halted ring on run's rising edge.
xrefb ref refb vdd vss ring_inv
* arm only about a nanosecond after run rises, because the reference buffer's stop
* is released by run too, and a reference that is high then must not count as an edge
xarr run run_rc vss sky130_fd_pr__res_high_po_0p35 l=20
+ $ about 20 kohm into the gate below, a 0.7 ns delay
xarc vss run_rc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xard1 run_rc run_db vdd vss ring_inv wn=0.42 wp=0.42
xard2 run_db run_d vdd vss ring_inv wn=0.42 wp=0.42
xarm arm run_d armed_b vdd vss ring_nand2
xarmd armed_b armed vdd vss ring_inv
xens hw armed refb ens_b vdd vss ring_nand3
xen1 ens_b enb en vdd vss ring_nand2
xen2 en hw armed enb vdd vss ring_nand3 wn=1 wp=1
+ $ the latch's hold side only keeps en, so its nmos are 1 um, not the default 1.5, to load hw and armed less

* restart node, discharged by the reference edge or by the timeout, kept
xpre lb hw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ precharge; off for the whole window
xdr1 lb ref dm1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=3
+ $ reference path, wide so the edge is the latch's fastest event
xdr2 dm1 en dm3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.45 pd=3 ps=3
xdr3 dm3 ok vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.87 pd=3 ps=6.58
+ $ earliest-restart gate, already on when the reference arrives at lock
xdt1 lb tor dm2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.08 pd=1.58 ps=0.5
+ $ timeout path needs no speed
xdt2 dm2 run dm4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.08 as=0.08 pd=0.5 ps=0.5
xdt3 dm4 wait_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.08 as=0.15 pd=0.5 ps=1.58
xlr lb l vdd vss ring_inv wn=1 wp=2
xkpu lb l vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ keeper, long so the precharge and the reference stack overpower it
xkpd lb l kd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkpe kd hw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ keeper pull-down only inside the window, never against the precharge

* pair controls; the p side takes lb through two inverters so that ap falls
* together with an, whose control needs one inversion more than gop's
xlbd1 lb lbd1 vdd vss ring_inv wn=0.5 wp=1
xlbd2 lbd1 lbd vdd vss ring_inv wn=1 wp=2
xgop hw lbd gop vdd vss ring_nand2 wn=1.5 wp=2
xgon l in hold gon vdd vss ring_nand3 wn=2 wp=1.5

* hold release once restarted and the ring's own edge is in (or the late timeout
* has run out), never while the ring is halted
xhs xn tol l hs_b vdd vss ring_oai21 wn=0.5 wp=1
xhr1 hs_b hrelb hrel vdd vss ring_nand2 wn=0.5 wp=0.5
xhr2 hrel hw hrelb vdd vss ring_nand2 wn=0.5 wp=0.5
xhob hw hrelb holdb vdd vss ring_nand2 wn=1.5 wp=1.5
xho holdb hold vdd vss ring_inv wn=0.5 wp=1
* dummy on xp to match the hold-release gate on xn
xdmx xp vss vss dmx vdd vss ring_oai21 wn=0.5 wp=1

* timeout line bias through a low-pass, so that the line's switching stays off the ring's bias
xrtn vbn vbn_to vss sky130_fd_pr__res_high_po_0p35 l=50
+ $ 50 kohm into about 0.14 pF, a 7 ns pole
xrtp vbp vbp_to vss sky130_fd_pr__res_high_po_0p35 l=50
xctn vss vbn_to vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ gate capacitor, inverted at the bias voltage
xctp vdd vbp_to vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* timeout line, about one ring period from the window opening, and a late tap
xt1 hw t1 vbp_to vbn_to vdd vss ring_starved
xt2 t1 t2 vbp_to vbn_to vdd vss ring_starved
xt3 t2 t3 vbp_to vbn_to vdd vss ring_starved
xt4 t3 t4 vbp_to vbn_to vdd vss ring_starved
xt5 t4 t5 vbp_to vbn_to vdd vss ring_starved
xt6 t5 t6 vbp_to vbn_to vdd vss ring_starved
xt7 t6 t7 vbp_to vbn_to vdd vss ring_starved
xt8 t7 t8 vbp_to vbn_to vdd vss ring_starved
xt9 t8 t9 vbp_to vbn_to vdd vss ring_starved
xt10 t9 t10 vbp_to vbn_to vdd vss ring_starved
xt11 t10 t11 vbp_to vbn_to vdd vss ring_starved
xt12 t11 t12 vbp_to vbn_to vdd vss ring_starved
xtoa hw t8 toab vdd vss ring_nand2 wn=0.5 wp=0.5
xto toab tor vdd vss ring_inv
xtla hw t12 tolb vdd vss ring_nand2 wn=0.5 wp=0.5
xtl tolb tol vdd vss ring_inv

* earliest restart: the reference restarts the ring no sooner than about 4 % of a
* period before the ring's own edge, so an early edge can never leave a runt
xok1 cp okb vbp_to vbn_to vdd vss ring_starved_tap
xok2 okb ok vdd vss ring_inv wn=1 wp=2

* standby exit: while armed, the first window after run rises waits for the
* reference instead of restarting at once, bounded by an RC timeout. The timeout must
* outlast a reference period and the arming delay at ff, where 100 kohm gave only 10 ns.
* The RC is emptied while run is low, because one left charged by a short stop let the
* timeout restart the ring on run's edge instead of the reference
xhl1 hw runb hl_sb vdd vss ring_nand2 wn=0.5 wp=0.5
xhl2 hl_sb haltedb halted vdd vss ring_nand2 wn=0.5 wp=0.5
xhl3 halted hw haltedb vdd vss ring_nand2 wn=0.5 wp=0.5
xlongr run rl vss sky130_fd_pr__res_high_po_0p35 l=200
+ $ about 200 kohm; high_po because xhigh_po misleads the operating point
xlongc vss rl vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ $ about 0.3 pF gate capacitor, tau near 60 ns
xlongd rl runb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ empties the RC within about a nanosecond of run falling, so even a short stop waits for the reference
xli1 rl ltb vdd vss ring_inv wn=0.42 wp=0.42
xli2 ltb lt vdd vss ring_inv wn=0.42 wp=0.42
xlt lt ltn vdd vss ring_inv wn=0.42 wp=0.42
xwt halted arm ltn wait_b vdd vss ring_nand3 wn=0.5 wp=0.5

* seen: reference arrived in the window, held until the next window
xsm1 ref en sm_b vdd vss ring_nand2 wn=0.5 wp=0.5
xsm2 sm_b smb sm vdd vss ring_nand2 wn=0.5 wp=0.5
xsm3 sm hwd smb vdd vss ring_nand2 wn=0.5 wp=0.5
xhwd1 hw hwd1 vdd vss ring_inv wn=0.42 wp=0.42
xhwd2 hwd1 hwd vdd vss ring_inv wn=0.42 wp=0.42
* slave latch, transparent while the window is open
xsg1 sm hw ss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsg2 sm hwb ss vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xss1 ss ssb vdd vss ring_inv wn=0.5 wp=1
xss2 ssb ssk vdd vss ring_inv wn=0.42 wp=0.42
xsk1 ssk hwb ss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsk2 ssk hw ss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsout ssb seen vdd vss ring_inv wn=0.5 wp=1

* the detector replicas (analog/replica.sp) take xp and ref from the core, so that the
* drawn ring holds no subcircuit of its own beyond its gates

* tap buffers, one on every stage so the four stages stay evenly loaded
xca ap ca1 vdd vss ring_inv wn=0.5 wp=1
xca2 ca1 ckp vdd vss ring_inv wn=2 wp=4
xcb an cb1 vdd vss ring_inv wn=0.5 wp=1
xcb2 cb1 ckn vdd vss ring_inv wn=2 wp=4
xdb1 bp dmb1 vdd vss ring_inv wn=0.5 wp=1
xdb2 bn dmb2 vdd vss ring_inv wn=0.5 wp=1
xdc2 cn dmc2 vdd vss ring_inv wn=0.5 wp=1
xdx2 xn vdd dmx2 vdd vss ring_nand2 wn=1.5 wp=1.5
+ $ matches the replica gate on xp

* wire estimates on the long nets
cwsel sel vss 5f
cwref ref vss 5f
cwhw hw vss 5f
cwlb lb vss 2f

.ends ring
