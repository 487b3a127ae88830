* loop capacitor bench
.include $ROOT/analog/loopcap.sp

* supplies
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdd_a 0.5
vsupply_b supply_b 0 {vdd}
rsupply_b supply_b vdd_b 0.5
vsupply_c supply_c 0 {vdd}
rsupply_c supply_c vdd_c 0.5
vdrive vdrv 0 {vdd}

* vmid ladders, 10 kohm each
xlad_a1 vdrv vmid_a 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_a2 vmid_a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_b1 vdrv vmid_b 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_b2 vmid_b 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_c1 vdrv vmid_c 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_c2 vmid_c 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
* loads: vmid wire to the ladder, comparator and pump (estimate)
cvmid_a vmid_a 0 50f
cvmid_b vmid_b 0 50f
cvmid_c vmid_c 0 50f
xlad_d1 vdrv vmid_d 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_d2 vmid_d 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_d vmid_d 0 50f

* window ladder as in wincomp, without its switches
xedge_top1 vdrv edge_t1 0 sky130_fd_pr__res_high_po_0p35 l=22.83
xedge_top2 edge_t1 edge_t2 0 sky130_fd_pr__res_high_po_0p35 l=22.83
xedge_top3 edge_t2 edge_t3 0 sky130_fd_pr__res_high_po_0p35 l=22.83
xedge_top4 edge_t3 vhigh 0 sky130_fd_pr__res_high_po_0p35 l=22.83
xedge_high vhigh edge_mid 0 sky130_fd_pr__res_high_po_0p35 l=3.5
xedge_low edge_mid vlow 0 sky130_fd_pr__res_high_po_0p35 l=3.5
xedge_bot4 vlow edge_b3 0 sky130_fd_pr__res_high_po_0p35 l=22.83
xedge_bot3 edge_b3 edge_b2 0 sky130_fd_pr__res_high_po_0p35 l=22.83
xedge_bot2 edge_b2 edge_b1 0 sky130_fd_pr__res_high_po_0p35 l=22.83
xedge_bot1 edge_b1 0 0 sky130_fd_pr__res_high_po_0p35 l=22.83
* loads: comparator inputs and the wire from wincomp (estimate)
cvlow vlow 0 15f
cvhigh vhigh 0 15f

* Start the ladders near their taps. The poly model has spurious solutions far from 0 V.
.nodeset v(vmid_a)=0.9 v(vmid_b)=0.9 v(vmid_c)=0.9 v(vmid_d)=0.9 v(vlow)=0.86 v(vhigh)=0.94

* preset high from 20 to 80 ns through a kit buffer
vpreset preset_src 0 pwl(0 0 20n 0 20.05n {vdd} 80n {vdd} 80.05n 0)
xpreset preset_src 0 0 vdrv vdrv preset sky130_fd_sc_hd__buf_2

* capacitors starting at 0.3 V and 1.5 V, level 0
xa vc_a vmid_a vlow vhigh preset 0 0 vdd_a 0 loopcap
xb vc_b vmid_b vlow vhigh preset 0 0 vdd_b 0 loopcap
* loads: pump switches, v-to-i and comparator inputs and wire (estimate)
cvc_a vc_a 0 20f
cvc_b vc_b 0 20f
.ic v(vc_a)=0.3 v(vc_b)=1.5

* capacitor held by a source, preset low
vhold vc_c 0 dc 0.9 ac 1
xc vc_c vmid_c vlow vhigh 0 0 0 vdd_c 0 loopcap

* level steps with preset held high from 20 to 260 ns: level 0, 1, 2 and 3 for 60 ns each
vsupply_d supply_d 0 {vdd}
rsupply_d supply_d vdd_d 0.5
vpreset_d preset_d_src 0 pwl(0 0 20n 0 20.05n {vdd} 260n {vdd} 260.05n 0)
xpreset_d preset_d_src 0 0 vdrv vdrv preset_d sky130_fd_sc_hd__buf_2
vlevel0 level0_src 0 pwl(0 0 80n 0 80.05n {vdd} 140n {vdd} 140.05n 0 200n 0 200.05n {vdd})
xlevel0 level0_src 0 0 vdrv vdrv level0 sky130_fd_sc_hd__buf_2
vlevel1 level1_src 0 pwl(0 0 140n 0 140.05n {vdd})
xlevel1 level1_src 0 0 vdrv vdrv level1 sky130_fd_sc_hd__buf_2
xd vc_d vmid_d vlow vhigh preset_d level1 level0 vdd_d 0 loopcap
cvc_d vc_d 0 20f
.ic v(vc_d)=0.3

.options method=trap
.control
let bad = 1e30
let failed = 0

tran 5p 300n 0 10p
let m.tmp = bad
meas tran m.tmp find v(vmid_a) at=19n
if m.tmp = bad
  let failed = failed + 1
end
let vmid_ref = m.tmp
let err_a = abs(v(vc_a) - vmid_ref)
let err_b = abs(v(vc_b) - vmid_ref)

* preset settling to 1 mV from 0.3 V and 1.5 V
let m.tmp = bad
meas tran m.tmp when err_a=1m fall=last from=20n to=79n
if m.tmp = bad
  let failed = failed + 1
end
let settle_from03_ns = (m.tmp - 20n) * 1e9
let m.tmp = bad
meas tran m.tmp when err_b=1m fall=last from=20n to=79n
if m.tmp = bad
  let failed = failed + 1
end
let settle_from15_ns = (m.tmp - 20n) * 1e9
let m.tmp = bad
meas tran m.tmp find err_a at=79n
if m.tmp = bad
  let failed = failed + 1
end
let preset_err_mv = m.tmp * 1e3
print settle_from03_ns settle_from15_ns preset_err_mv

* vc after the gate opens
let m.tmp = bad
meas tran m.tmp find v(vc_a) at=118n
if m.tmp = bad
  let failed = failed + 1
end
let release_err_mv = (m.tmp - vmid_ref) * 1e3
print release_err_mv

* disturbance on vmid at the preset edges
let m.tmp = bad
meas tran m.tmp min v(vmid_a) from=20n to=79n
if m.tmp = bad
  let failed = failed + 1
end
let vmid_dip_mv = (vmid_ref - m.tmp) * 1e3
let m.tmp = bad
meas tran m.tmp max v(vmid_a) from=80n to=118n
if m.tmp = bad
  let failed = failed + 1
end
let vmid_rise_mv = (m.tmp - vmid_ref) * 1e3
print vmid_dip_mv vmid_rise_mv

* supply current while presetting, after settling
let m.tmp = bad
meas tran m.tmp avg i(vsupply_a) from=60n to=79n
if m.tmp = bad
  let failed = failed + 1
end
let preset_current_ua = -m.tmp * 1e6
print preset_current_ua

* vc at the end of each level against its tap
let m.tmp = bad
meas tran m.tmp find v(vlow) at=139n
if m.tmp = bad
  let failed = failed + 1
end
let vlow_v = m.tmp
let m.tmp = bad
meas tran m.tmp find v(vhigh) at=199n
if m.tmp = bad
  let failed = failed + 1
end
let vhigh_v = m.tmp
let m.tmp = bad
meas tran m.tmp find v(vmid_d) at=79n
if m.tmp = bad
  let failed = failed + 1
end
let vmid_v = m.tmp
let m.tmp = bad
meas tran m.tmp find v(vc_d) at=79n
if m.tmp = bad
  let failed = failed + 1
end
let level0_err_mv = (m.tmp - vmid_v) * 1e3
let m.tmp = bad
meas tran m.tmp find v(vc_d) at=139n
if m.tmp = bad
  let failed = failed + 1
end
let level1_err_mv = (m.tmp - vlow_v) * 1e3
let m.tmp = bad
meas tran m.tmp find v(vc_d) at=199n
if m.tmp = bad
  let failed = failed + 1
end
let level2_err_mv = (m.tmp - vhigh_v) * 1e3
let m.tmp = bad
meas tran m.tmp find v(vc_d) at=259n
if m.tmp = bad
  let failed = failed + 1
end
let level3_err_mv = (m.tmp - vmid_v) * 1e3
print vmid_v vlow_v vhigh_v level0_err_mv level1_err_mv level2_err_mv level3_err_mv

* settling to 1 mV after each level change
let err_d = abs(v(vc_d) - vlow_v)
let m.tmp = bad
meas tran m.tmp when err_d=1m fall=last from=80n to=139n
if m.tmp = bad
  let failed = failed + 1
end
let settle_level1_ns = (m.tmp - 80n) * 1e9
let err_d = abs(v(vc_d) - vhigh_v)
let m.tmp = bad
meas tran m.tmp when err_d=1m fall=last from=140n to=199n
if m.tmp = bad
  let failed = failed + 1
end
let settle_level2_ns = (m.tmp - 140n) * 1e9
let err_d = abs(v(vc_d) - vmid_v)
let m.tmp = bad
meas tran m.tmp when err_d=1m fall=last from=200n to=259n
if m.tmp = bad
  let failed = failed + 1
end
let settle_level3_ns = (m.tmp - 200n) * 1e9
print settle_level1_ns settle_level2_ns settle_level3_ns

* disturbance on the taps while the mux switches
let m.tmp = bad
meas tran m.tmp max v(vlow) from=80n to=139n
if m.tmp = bad
  let failed = failed + 1
end
let vlow_max = m.tmp
let m.tmp = bad
meas tran m.tmp min v(vlow) from=80n to=139n
if m.tmp = bad
  let failed = failed + 1
end
let vlow_kick_mv = (vlow_max - m.tmp) * 1e3
let m.tmp = bad
meas tran m.tmp max v(vhigh) from=140n to=199n
if m.tmp = bad
  let failed = failed + 1
end
let vhigh_max = m.tmp
let m.tmp = bad
meas tran m.tmp min v(vhigh) from=140n to=199n
if m.tmp = bad
  let failed = failed + 1
end
let vhigh_kick_mv = (vhigh_max - m.tmp) * 1e3
print vlow_kick_mv vhigh_kick_mv

set failed_keep = "$&failed"

* leakage through the idle gate
alter vhold dc = 0.5
op
let leak_vc05_pa = i(vhold) * 1e12
print leak_vc05_pa
alter vhold dc = 0.9
op
let leak_vc09_pa = i(vhold) * 1e12
print leak_vc09_pa
alter vhold dc = 1.3
op
let leak_vc13_pa = i(vhold) * 1e12
print leak_vc13_pa
alter vhold dc = 0.9

* capacitance at 1 MHz
ac lin 1 1meg 1meg
let c_loop_pf = abs(imag(i(vhold))) / (2 * pi * 1e6) * 1e12
print c_loop_pf

let failed = $failed_keep
print failed
.endc
.end
