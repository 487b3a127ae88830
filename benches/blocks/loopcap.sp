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
* Start the ladders at 0.9 V. The poly model has spurious solutions far from 0 V.
.nodeset v(vmid_a)=0.9 v(vmid_b)=0.9 v(vmid_c)=0.9

* preset high from 20 to 80 ns through a kit buffer
vpreset preset_src 0 pwl(0 0 20n 0 20.05n {vdd} 80n {vdd} 80.05n 0)
xpreset preset_src 0 0 vdrv vdrv preset sky130_fd_sc_hd__buf_2

* capacitors starting at 0.3 V and 1.5 V
xa vc_a vmid_a preset vdd_a 0 loopcap
xb vc_b vmid_b preset vdd_b 0 loopcap
* loads: pump switches, v-to-i and comparator inputs and wire (estimate)
cvc_a vc_a 0 20f
cvc_b vc_b 0 20f
.ic v(vc_a)=0.3 v(vc_b)=1.5

* capacitor held by a source, preset low
vhold vc_c 0 dc 0.9 ac 1
xc vc_c vmid_c 0 vdd_c 0 loopcap

.options method=trap
.control
let bad = 1e30
let failed = 0

tran 5p 125n 0 10p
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
