* mocrel divider
.subckt divider ckp ckn run sel clk80 vdd vss

* buffer the counter clock
xm1 ckb ckp vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ fanout about 4, light load on ckp
xm2 ckb ckp vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ twice xm1
xm3 cka ckb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ about 25 fF of counter clock gates, 85 ps edges
xm4 cka ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ twice xm3
ccka cka vss 4f $ counter clock across the four flops (estimate)

* make a late copy of cka for the keepers of x and y
* cka_late rises 300 to 400 ps after cka, once x, y and n have settled, and falls with it.
* The keepers it enables then only ever agree with the state, so they need not be weak.
xm5 late1 ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel for delay
xm6 late1 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xm5
xm7 late2 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm5
xm8 late2 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xm5
xm9 late3 late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm5
xm10 late3 late2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xm5
xm11 late4 late3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm5
xm12 late4 late3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xm5
xm13 late_up ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ series pair drives eight keeper gates
xm14 cka_late late4 late_up vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ same as xm13
xm15 cka_late ckb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ falls with cka
xm16 cka_late late4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ same as xm15

* count
* Each flop is a TSPC flop with weak keepers on x, y and n, so the count survives a
* stopped ckp in either phase. Flop c takes b and (a or c) instead of b, which brings
* any state into the sequence 0000, 1000, 1100, ... 0001 within five cycles.

* flop a
* While run is low, flop a also takes na, so the count reaches a state that raises sel
* (a and d low) within five clocks from any state and leaves it at the next clock. The ring
* then halts in the next window, and a ring that the reference restarted as run fell halts
* in the window after; a count held at 0000 would hold sel high and never let the window close.
xm17 a_up nd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos
xm17r a_drain run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=0.84 $ drain path only, needs no speed
xm17n a_up na a_drain vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=0.84 ps=2.26 $ as xm17r
xm18 xa cka a_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as the data pmos
xm19 xa nd a_run vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=0.84 $ stack of two at twice the width, as fast as one minimum device
xm19r a_run run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=0.84 ps=2.26 $ same as xm19
xm19n a_run na vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=0.84 ps=2.26 $ same as xm19
xm20 xa ya a_keep_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds x low while ckp stays high
xm21 a_keep_x cka_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ on once y has settled
xm22 ya cka vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ precharges y in half a period
xm23 ya xa a_eval vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast discharge keeps the dip on n short
xm24 a_eval cka vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the data device
xm25 na ya vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ n settles well within half a period at 1.4 GHz
xm26 na cka a_stack vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ pulls n down well ahead of the y keeper
xm27 a_stack ya vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ same as the clocked device
xm28 qa na vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ low threshold keeps the dip off q
xm29 qa na vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weaker than the nmos
xm30 ya na a_keep_yh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, holds y high while ckp stays high
xm31 a_keep_yh vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 6 uA
xm32 ya na a_keep_yl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds y low while ckp stays high
xm33 a_keep_yl cka_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ on once n has settled
xm34 na qa a_keep_nh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, holds n high while ckp stays low
xm35 a_keep_nh vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 6 uA
xm36 na qa a_keep_nl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, holds n low while ckp stays low
xm37 a_keep_nl vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 30 uA, far below the pull-up of n

* flop b
xm38 b_up qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xm17
xm39 xb cka b_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xm18
xm40 xb qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm19
xm41 xb yb b_keep_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm20
xm42 b_keep_x cka_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm21
xm43 yb cka vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as xm22
xm44 yb xb b_eval vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm23
xm45 b_eval cka vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm24
xm46 nb yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as xm25
xm47 nb cka b_stack vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as xm26
xm48 b_stack yb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as xm27
xm49 qb nb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as xm28
xm50 qb nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xm29
xm51 yb nb b_keep_yh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm30
xm52 b_keep_yh vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm31
xm53 yb nb b_keep_yl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm32
xm54 b_keep_yl cka_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm33
xm55 nb qb b_keep_nh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm34
xm56 b_keep_nh vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm35
xm57 nb qb b_keep_nl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm36
xm58 b_keep_nl vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm37

* flop c
xm59 c_up qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ x falls only for b and (a or c)
xm60 c_up2 qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xm59
xm61 c_up qc c_up2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xm59
xm62 xc cka c_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clocked pull-up, as in the other flops
xm63 xc qb c_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, x has half a period
xm64 c_down qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xm65 c_down qc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xm66 xc yc c_keep_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm20
xm67 c_keep_x cka_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm21
xm68 yc cka vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as xm22
xm69 yc xc c_eval vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm23
xm70 c_eval cka vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm24
xm71 nc yc vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as xm25
xm72 nc cka c_stack vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as xm26
xm73 c_stack yc vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as xm27
xm74 qc nc vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as xm28
xm75 qc nc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xm29
xm76 yc nc c_keep_yh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm30
xm77 c_keep_yh vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm31
xm78 yc nc c_keep_yl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm32
xm79 c_keep_yl cka_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm33
xm80 nc qc c_keep_nh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm34
xm81 c_keep_nh vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm35
xm82 nc qc c_keep_nl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm36
xm83 c_keep_nl vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm37

* flop d
xm84 d_up qc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xm17
xm85 xd cka d_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xm18
xm86 xd qc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm19
xm87 xd yd d_keep_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm20
xm88 d_keep_x cka_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm21
xm89 yd cka vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as xm22
xm90 yd xd d_eval vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm23
xm91 d_eval cka vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm24
xm92 nd yd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as xm25
xm93 nd cka d_stack vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as xm26
xm94 d_stack yd vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as xm27
xm95 qd nd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as xm28
xm96 qd nd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xm29
xm97 yd nd d_keep_yh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm30
xm98 d_keep_yh vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm31
xm99 yd nd d_keep_yl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm32
xm100 d_keep_yl cka_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm33
xm101 nd qd d_keep_nh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm34
xm102 d_keep_nh vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm35
xm103 nd qd d_keep_nl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm36
xm104 d_keep_nl vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xm37

* decode state 0000
* The decode reads n directly to save a gate delay at 1.4 GHz. The dip on na or nd
* only comes with a real change of seld, after the select master has closed.
xm105 seld na vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, seld has most of a period
xm106 seld nd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xm105
xm107 seld na seld_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xm105
xm108 seld_stack nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xm105

* latch the select while ckp is low
* The select flop is static and runs on ckp and ckn directly, so sel has one gate
* less to ckp than a kit flop and keeps its level through any stop.
xm109 seld ckn master vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ pass gate
xm110 seld ckp master vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pass gate
xm111 master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ charges slave through the pass gate
xm112 master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ half of xm111
xm113 master_up master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum feedback
xm114 master ckn master_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xm113
xm115 master ckp master_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xm113
xm116 master_down master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xm113

* pass the select to sel while ckp is high
xm117 master_b ckp slave vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ pass gate, part of the 80 to 250 ps from ckp
xm118 master_b ckn slave vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pass gate
xm119 slave_b slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ fanout about 3 into the output stage
xm120 slave_b slave vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ half of xm119
xm121 slave_up slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum feedback
xm122 slave ckp slave_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xm121
xm123 slave ckn slave_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xm121
xm124 slave_down slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xm121
xm125 sel slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 25 fF load, 110 ps rise at tt
xm126 sel slave_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of xm125

* hold clk80 off for nine to seventeen ckp edges after run rises
* run passes three flops clocked by d rising, b falling and d falling. Each clock edge
* comes two cycles after the previous one in the sequence, and the chain holds even
* from a state off the sequence. Every flop clears while run is low.
xsync1 qd run run vss vss vdd vdd run1 sky130_fd_sc_hd__dfrtp_1
xsync2 qb run1 run vss vss vdd vdd run2 sky130_fd_sc_hd__dfrtn_1
xsync3 qd run2 run vss vss vdd vdd run3 sky130_fd_sc_hd__dfrtn_1

* retime d as clk80
* run low clears clk80 at once, also before ckp has ever run.
xgate nd run3 vss vss vdd vdd clk80_d sky130_fd_sc_hd__nor2b_1
xclk80 ckp clk80_d run vss vss vdd vdd clk80 sky130_fd_sc_hd__dfrtp_4

.ends
