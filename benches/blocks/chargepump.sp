* charge pump bench
.include $ROOT/analog/chargepump.sp
.include $ROOT/analog/loopcap.sp

* supplies, one a pump
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdd_a 0.5
vsupply_b supply_b 0 {vdd}
rsupply_b supply_b vdd_b 0.5
vsupply_d supply_d 0 {vdd}
rsupply_d supply_d vdd_d 0.5
vsupply_h0 supply_h0 0 {vdd}
rsupply_h0 supply_h0 vdd_h0 0.5
vsupply_h3 supply_h3 0 {vdd}
rsupply_h3 supply_h3 vdd_h3 0.5
vsupply_h7 supply_h7 0 {vdd}
rsupply_h7 supply_h7 vdd_h7 0.5
vdrive vdrv 0 {vdd}
vlevel level 0 {vdd}

* vmid ladders, 10 kohm each, with the wire, comparator and loop capacitor load (estimate)
xlad_a1 vdrv vmid_a 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_a2 vmid_a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_a vmid_a 0 50f
xlad_b1 vdrv vmid_b 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_b2 vmid_b 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_b vmid_b 0 50f
xlad_c1 vdrv vmid_c 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_c2 vmid_c 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_c vmid_c 0 50f
xlad_d1 vdrv vmid_d 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_d2 vmid_d 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_d vmid_d 0 50f
xlad_h01 vdrv vmid_h0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_h02 vmid_h0 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_h0 vmid_h0 0 50f
xlad_h31 vdrv vmid_h3 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_h32 vmid_h3 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_h3 vmid_h3 0 50f
xlad_h71 vdrv vmid_h7 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_h72 vmid_h7 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_h7 vmid_h7 0 50f

* Start the ladders, vref and the integrators at 0.9 V and the parked pump gates at the supply.
* The poly model has spurious solutions far from 0 V. Without vref, s and o among the nodesets
* a pump deck at ss found vref near 83 V and s above the supply.
.nodeset v(vmid_a)=0.9 v(vmid_b)=0.9 v(vmid_c)=0.9 v(vmid_d)=0.9 v(vmid_h0)=0.9 v(vmid_h3)=0.9 v(vmid_h7)=0.9
.nodeset v(xa.vref)=0.9 v(xb.vref)=0.9 v(xd.vref)=0.9 v(xh0.vref)=0.9 v(xh3.vref)=0.9 v(xh7.vref)=0.9
.nodeset v(xa.s)=0.9 v(xb.s)=0.9 v(xd.s)=0.9 v(xh0.s)=0.9 v(xh3.s)=0.9 v(xh7.s)=0.9
.nodeset v(xa.o)=0.9 v(xb.o)=0.9 v(xd.o)=0.9 v(xh0.o)=0.9 v(xh3.o)=0.9 v(xh7.o)=0.9
.nodeset v(xd.p)=1.8 v(xd.vbp)=1.8

* Pumps A, B and H are enabled from the operating point with their integrators started at 0.9 V,
* so their output sources start near the reference, which at ss otherwise takes about 1 us after
* cp_en. The integrator has no DC path, so its nodes need the initial condition.
.ic v(xa.o)=0.9 v(xa.s)=0.9 v(xb.o)=0.9 v(xb.s)=0.9 v(xh0.o)=0.9 v(xh0.s)=0.9
.ic v(xh3.o)=0.9 v(xh3.s)=0.9 v(xh7.o)=0.9 v(xh7.s)=0.9

* enable master, set low in the control block to park the enabled pumps for the ac analysis
vwarm warm 0 {vdd}

* clk80, rising at 5 ns + k 12.5 ns, through kit inverters
vclock clock_src 0 pulse({vdd} 0 5n 100p 100p 6.15n 12.5n)
xclk_a1 clock_src 0 0 vdrv vdrv clock_a sky130_fd_sc_hd__inv_2
xclk_a2 clock_a 0 0 vdrv vdrv clock_ab sky130_fd_sc_hd__inv_2
xclk_a3 clock_ab 0 0 vdrv vdrv clock_drv sky130_fd_sc_hd__inv_2
vclk_probe clock_drv clk80_a 0
xclk_b1 clock_src 0 0 vdrv vdrv clock_b sky130_fd_sc_hd__inv_2
xclk_b2 clock_b 0 0 vdrv vdrv clock_bb sky130_fd_sc_hd__inv_2
xclk_b3 clock_bb 0 0 vdrv vdrv clk80_b sky130_fd_sc_hd__inv_2
xclk_d1 clock_src 0 0 vdrv vdrv clock_d sky130_fd_sc_hd__inv_2
xclk_d2 clock_d 0 0 vdrv vdrv clock_db sky130_fd_sc_hd__inv_2
xclk_d3 clock_db 0 0 vdrv vdrv clk80_d sky130_fd_sc_hd__inv_2
xclk_h1 clock_src 0 0 vdrv vdrv clock_h sky130_fd_sc_hd__inv_2
xclk_h2 clock_h 0 0 vdrv vdrv clock_hb sky130_fd_sc_hd__inv_2
xclk_h3 clock_hb 0 0 vdrv vdrv clk80_h sky130_fd_sc_hd__inv_2

* No pump has dn on alone. With up off, up's current flows into the dummy, which sinks only
* 30 uA, and a long dn alone disturbs the reference for 100 to 300 ns. dn is read as up less
* the current of up and dn together.

* pump A, code 4: up alone at vc 0.9 V to 312.5 ns, then 100 ns each: up and dn at 0.9 V, up at
* 0.5 V, both at 0.5 V, both at 1.3 V, up at 1.3 V, and up at 0.9 V with trim -16, -1, 0, 1, 15
ven_a en_a_src 0 {vdd}
xen_a1 en_a_src warm 0 0 vdrv vdrv en_a_b sky130_fd_sc_hd__nand2_1
xen_a2 en_a_b 0 0 vdrv vdrv cp_en_a sky130_fd_sc_hd__inv_1
vdn_a dn_a_src 0 pwl(0 {vdd} 312.5n {vdd} 312.6n 0 412.5n 0 412.6n {vdd} 512.5n {vdd} 512.6n 0
+ 712.5n 0 712.6n {vdd})
xup_a 0 0 0 vdrv vdrv up_a sky130_fd_sc_hd__inv_2
xupb_a up_a 0 0 vdrv vdrv upb_a sky130_fd_sc_hd__inv_2
xdn_a dn_a_src 0 0 vdrv vdrv dn_a sky130_fd_sc_hd__inv_2
xdnb_a dn_a 0 0 vdrv vdrv dnb_a sky130_fd_sc_hd__inv_2
vvc_a vc_a 0 pwl(0 0.9 412.5n 0.9 413n 0.5 612.5n 0.5 613n 1.3 812.5n 1.3 813n 0.9)
vt4 t4_src 0 pwl(0 {vdd} 812.5n {vdd} 812.6n 0 1012.5n 0 1012.6n {vdd})
vt3 t3_src 0 pwl(0 {vdd} 912.5n {vdd} 912.6n 0 1012.5n 0 1012.6n {vdd} 1212.5n {vdd} 1212.6n 0)
vt2 t2_src 0 pwl(0 {vdd} 912.5n {vdd} 912.6n 0 1012.5n 0 1012.6n {vdd} 1212.5n {vdd} 1212.6n 0)
vt1 t1_src 0 pwl(0 {vdd} 912.5n {vdd} 912.6n 0 1012.5n 0 1012.6n {vdd} 1212.5n {vdd} 1212.6n 0)
vt0 t0_src 0 pwl(0 {vdd} 912.5n {vdd} 912.6n 0 1012.5n 0 1012.6n {vdd} 1112.5n {vdd} 1112.6n 0)
xt4 t4_src 0 0 vdrv vdrv trim4 sky130_fd_sc_hd__inv_1
xt3 t3_src 0 0 vdrv vdrv trim3 sky130_fd_sc_hd__inv_1
xt2 t2_src 0 0 vdrv vdrv trim2 sky130_fd_sc_hd__inv_1
xt1 t1_src 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__inv_1
xt0 t0_src 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__inv_1
xa up_a upb_a dn_a dnb_a trim4 trim3 trim2 trim1 trim0 vdrv 0 0 cp_en_a clk80_a vmid_a vc_a vdd_a 0 chargepump

* pumps H0, H3 and H7 at codes 0, 3 and 7: up alone at vc 0.275 V to 375 ns, then over 27
* cycles up to 1.625 V, back to 0.275 V, both from 725 ns, and both over 27 cycles from 825 ns
* Each ramp cycle is centred on a multiple of 50 mV, so the cycle centred on 0.9 V is the reference.
ven_h en_h_src 0 {vdd}
xen_h1 en_h_src warm 0 0 vdrv vdrv en_h_b sky130_fd_sc_hd__nand2_1
xen_h2 en_h_b 0 0 vdrv vdrv cp_en_h sky130_fd_sc_hd__inv_1
vdn_h dn_h_src 0 pwl(0 {vdd} 725n {vdd} 725.1n 0)
xup_h 0 0 0 vdrv vdrv up_h sky130_fd_sc_hd__inv_2
xupb_h up_h 0 0 vdrv vdrv upb_h sky130_fd_sc_hd__inv_2
xdn_h dn_h_src 0 0 vdrv vdrv dn_h sky130_fd_sc_hd__inv_2
xdnb_h dn_h 0 0 vdrv vdrv dnb_h sky130_fd_sc_hd__inv_2
vvc_h0 vc_h0 0 pwl(0 0.275 375n 0.275 712.5n 1.625 725n 0.275 825n 0.275 1162.5n 1.625)
vvc_h3 vc_h3 0 pwl(0 0.275 375n 0.275 712.5n 1.625 725n 0.275 825n 0.275 1162.5n 1.625)
vvc_h7 vc_h7 0 pwl(0 0.275 375n 0.275 712.5n 1.625 725n 0.275 825n 0.275 1162.5n 1.625)
xh0 up_h upb_h dn_h dnb_h 0 0 0 0 0 0 0 0 cp_en_h clk80_h vmid_h0 vc_h0 vdd_h0 0 chargepump
xh3 up_h upb_h dn_h dnb_h 0 0 0 0 0 0 vdrv vdrv cp_en_h clk80_h vmid_h3 vc_h3 vdd_h3 0 chargepump
xh7 up_h upb_h dn_h dnb_h 0 0 0 0 0 vdrv vdrv vdrv cp_en_h clk80_h vmid_h7 vc_h7 vdd_h7 0 chargepump

* pump B at lock, code 4: up and dn together for 150 ps, half a cycle after clk80 rises
* Each pin comes from its own inverter so that up crosses upb, and dn crosses dnb, 150 ps apart.
* The pulses stop after the last vc sample at 823.5 ns.
vlock lock_src 0 pulse(0 {vdd} 11.25n 30p 30p 150p 12.5n 66)
vlockb lockb_src 0 pulse({vdd} 0 11.25n 30p 30p 150p 12.5n 66)
xup_b lockb_src 0 0 vdrv vdrv up_b sky130_fd_sc_hd__inv_2
xupb_b lock_src 0 0 vdrv vdrv upb_b sky130_fd_sc_hd__inv_2
xdn_b lockb_src 0 0 vdrv vdrv dn_b sky130_fd_sc_hd__inv_2
xdnb_b lock_src 0 0 vdrv vdrv dnb_b sky130_fd_sc_hd__inv_2
ven_b en_b_src 0 {vdd}
xen_b1 en_b_src warm 0 0 vdrv vdrv en_b_b sky130_fd_sc_hd__nand2_1
xen_b2 en_b_b 0 0 vdrv vdrv cp_en_b sky130_fd_sc_hd__inv_1
vpre_b pre_b_src 0 pwl(0 0 312.5n 0 312.6n {vdd})
xpre_b pre_b_src 0 0 vdrv vdrv preset_b sky130_fd_sc_hd__inv_1
xb up_b upb_b dn_b dnb_b 0 0 0 0 0 vdrv 0 0 cp_en_b clk80_b vmid_b vc_b vdd_b 0 chargepump
xlc_b vc_b vmid_b vmid_b vmid_b preset_b 0 0 vdrv 0 loopcap
* loads: v-to-i and comparator inputs and wire (estimate)
cvc_b vc_b 0 10f

* loop capacitor alone for its capacitance
vlc_c lc_c 0 dc 0.9 ac 1
xlc_c lc_c vmid_c vmid_c vmid_c 0 0 0 vdrv 0 loopcap

* pump D disabled with clk80 running and a 1.5 ns dn pulse every cycle, as without a reference
vlost lost_src 0 pulse({vdd} 0 11.25n 30p 30p 1.5n 12.5n 66)
vlostb lostb_src 0 pulse(0 {vdd} 11.25n 30p 30p 1.5n 12.5n 66)
xdn_d lost_src 0 0 vdrv vdrv dn_d sky130_fd_sc_hd__inv_2
xdnb_d lostb_src 0 0 vdrv vdrv dnb_d sky130_fd_sc_hd__inv_2
vpre_d pre_d_src 0 pwl(0 0 312.5n 0 312.6n {vdd})
xpre_d pre_d_src 0 0 vdrv vdrv preset_d sky130_fd_sc_hd__inv_1
xd 0 vdrv dn_d dnb_d 0 0 0 0 0 vdrv 0 0 0 clk80_d vmid_d vc_d vdd_d 0 chargepump
xlc_d vc_d vmid_d vmid_d vmid_d preset_d 0 0 vdrv 0 loopcap
* loads: v-to-i and comparator inputs and wire (estimate)
cvc_d vc_d 0 10f

.options method=trap
.control
let bad = 1e30
let failed = 0
* A read is settled when its last three cycles differ from the three before by under 0.2 % of
* the up current at vc 0.9 V.
let settle_tol = 0.002

* 125 ps steps read the pump currents within 0.06 % of 31 ps steps (two pumps at tt) in under
* half the time.
echo "chargepump: transient to 1313 ns"
tran 5p 1313n 0 125p
let vsup = v(level)[0]
let period = 12.5n

* up current at vc 0.9 V on pump A, the scale of its settling checks
let m.tmp = bad
meas tran m.tmp avg i(vvc_a) from=275n to=312.5n
if m.tmp = bad
  let failed = failed + 1
end
let scale_a = abs(m.tmp)

* pump A windows, each the last three cycles of its hold
echo "chargepump: pump A"
let iwin = vector(11)
let k = 0
while k < 11
  let t2 = 312.5n + k * 100n
  let t1 = t2 - 3 * period
  let t0 = t1 - 3 * period
  let m.tmp = bad
  meas tran m.tmp avg i(vvc_a) from=$&t1 to=$&t2
  if m.tmp = bad
    let failed = failed + 1
  end
  let iwin[k] = m.tmp
  let m.tmp = bad
  meas tran m.tmp avg i(vvc_a) from=$&t0 to=$&t1
  if m.tmp = bad
    let failed = failed + 1
  end
  if abs(m.tmp - iwin[k]) > settle_tol * scale_a
    let failed = failed + 1
    echo "chargepump: pump A window $&k not settled"
  end
  let k = k + 1
end
let iwin = iwin * 1e6

* currents into vc, up alone and up less dn
let iup_09_ua = iwin[0]
let idn_09_ua = iup_09_ua - iwin[1]
let iup_05_ua = iwin[2]
let idn_05_ua = iup_05_ua - iwin[3]
let iup_13_ua = iwin[5]
let idn_13_ua = iup_13_ua - iwin[4]
print iup_05_ua idn_05_ua iup_09_ua idn_09_ua iup_13_ua idn_13_ua
let match_05_pct = 200 * iwin[3] / (iup_05_ua + idn_05_ua)
let match_09_pct = 200 * iwin[1] / (iup_09_ua + idn_09_ua)
let match_13_pct = 200 * iwin[4] / (iup_13_ua + idn_13_ua)
print match_05_pct match_09_pct match_13_pct

* trim codes -16, -1, 0, 1, 15 at vc 0.9 V
let trim_m16_pct = 100 * (iwin[6] / idn_09_ua - 1)
let trim_m1_pct = 100 * (iwin[7] / idn_09_ua - 1)
let trim_0_pct = 100 * (iwin[8] / idn_09_ua - 1)
let trim_p1_pct = 100 * (iwin[9] / idn_09_ua - 1)
let trim_p15_pct = 100 * (iwin[10] / idn_09_ua - 1)
let trim_lsb_pct = (trim_p1_pct - trim_m1_pct) / 2
* offsets for the 150 ps reset overlap
let trim_lsb_ps = trim_lsb_pct * 1.5
let trim_min_ps = trim_m16_pct * 1.5
let trim_max_ps = trim_p15_pct * 1.5
let trim_monotonic = 0
if iwin[6] < iwin[7]
  if iwin[7] < iwin[8]
    if iwin[8] < iwin[9]
      if iwin[9] < iwin[10]
        let trim_monotonic = 1
      end
    end
  end
end
print trim_m16_pct trim_m1_pct trim_0_pct trim_p1_pct trim_p15_pct
print trim_lsb_pct trim_lsb_ps trim_min_ps trim_max_ps trim_monotonic

* pump current at vc 0.9 V
let icp_ua = (iup_09_ua + idn_09_ua) / 2
print icp_ua

* clk80 input charge over one rising edge
let m.tmp = bad
meas tran m.tmp integ i(vclk_probe) from=1254n to=1260n
if m.tmp = bad
  let failed = failed + 1
end
let clk_cin_ff = m.tmp / vsup * 1e15
print clk_cin_ff

* clocked kick on vmid, pump A over its last three cycles
let m.tmp = bad
meas tran m.tmp pp v(vmid_a) from=1275n to=1312.5n
if m.tmp = bad
  let failed = failed + 1
end
let vmid_kick_mv = m.tmp * 1e3
print vmid_kick_mv

* headroom at codes 0, 3 and 7: vc range with the current within 2 % of its value at 0.9 V
echo "chargepump: headroom"
let edges = vector(12)
let pump = 0
foreach sense vvc_h0 vvc_h3 vvc_h7
  let m.tmp = bad
  meas tran m.tmp avg i($sense) from=337.5n to=375n
  if m.tmp = bad
    let failed = failed + 1
  end
  let i_hold = m.tmp
  let m.tmp = bad
  meas tran m.tmp avg i($sense) from=300n to=337.5n
  if m.tmp = bad
    let failed = failed + 1
  end
  if abs(m.tmp / i_hold - 1) > settle_tol
    let failed = failed + 1
    echo "chargepump: pump H $&pump not settled"
  end
  let m.tmp = bad
  meas tran m.tmp avg i($sense) from=787.5n to=825n
  if m.tmp = bad
    let failed = failed + 1
  end
  let i_hold = m.tmp
  let m.tmp = bad
  meas tran m.tmp avg i($sense) from=750n to=787.5n
  if m.tmp = bad
    let failed = failed + 1
  end
  if abs(m.tmp - i_hold) > settle_tol * abs(i_hold) + settle_tol * scale_a
    let failed = failed + 1
    echo "chargepump: pump H $&pump with up and dn not settled"
  end
  * cycle k of each ramp centred on 0.3 + 0.05 k V, 0.9 V at k = 12
  let up_ramp = vector(27)
  let dn_ramp = vector(27)
  let k = 0
  while k < 27
    let t1 = 375n + k * period
    let t2 = t1 + period
    let m.tmp = bad
    meas tran m.tmp avg i($sense) from=$&t1 to=$&t2
    if m.tmp = bad
      let failed = failed + 1
    end
    let up_ramp[k] = m.tmp
    let t1 = 825n + k * period
    let t2 = t1 + period
    let m.tmp = bad
    meas tran m.tmp avg i($sense) from=$&t1 to=$&t2
    if m.tmp = bad
      let failed = failed + 1
    end
    let dn_ramp[k] = up_ramp[k] - m.tmp
    let k = k + 1
  end
  let up_ramp = up_ramp / up_ramp[12]
  let dn_ramp = dn_ramp / dn_ramp[12]
  let side = 0
  while side < 2
    if side = 0
      let ramp = up_ramp
    else
      let ramp = dn_ramp
    end
    let last = 12
    let k = 12
    let inside = 1
    while k >= 0
      if abs(ramp[k] - 1) > 0.02
        let inside = 0
      end
      if inside = 1
        let last = k
      end
      let k = k - 1
    end
    let j = 4 * pump + 2 * side
    let edges[j] = 0.3 + 0.05 * last
    let last = 12
    let k = 12
    let inside = 1
    while k < 27
      if abs(ramp[k] - 1) > 0.02
        let inside = 0
      end
      if inside = 1
        let last = k
      end
      let k = k + 1
    end
    let j = j + 1
    let edges[j] = 0.3 + 0.05 * last
    let side = side + 1
  end
  let pump = pump + 1
end
let up_low_c0_v = edges[0]
let up_high_c0_v = edges[1]
let dn_low_c0_v = edges[2]
let dn_high_c0_v = edges[3]
print up_low_c0_v up_high_c0_v dn_low_c0_v dn_high_c0_v
let up_low_c3_v = edges[4]
let up_high_c3_v = edges[5]
let dn_low_c3_v = edges[6]
let dn_high_c3_v = edges[7]
print up_low_c3_v up_high_c3_v dn_low_c3_v dn_high_c3_v
let up_low_c7_v = edges[8]
let up_high_c7_v = edges[9]
let dn_low_c7_v = edges[10]
let dn_high_c7_v = edges[11]
print up_low_c7_v up_high_c7_v dn_low_c7_v dn_high_c7_v

* vc step per cycle at lock, pump B sampled before each pulse
echo "chargepump: lock and disabled pump"
let m.tmp = bad
meas tran m.tmp find v(vc_b) at=323.5n
if m.tmp = bad
  let failed = failed + 1
end
let vc_start = m.tmp
let m.tmp = bad
meas tran m.tmp find v(vc_b) at=823.5n
if m.tmp = bad
  let failed = failed + 1
end
let vc_step_uv = (m.tmp - vc_start) / 40 * 1e6
let m.tmp = bad
meas tran m.tmp pp v(vc_b) from=811n to=823.5n
if m.tmp = bad
  let failed = failed + 1
end
let vc_ripple_mv = m.tmp * 1e3
print vc_step_uv vc_ripple_mv

* vc drift per cycle with cp_en low and dn pulsing, pump D
let m.tmp = bad
meas tran m.tmp find v(vc_d) at=323.5n
if m.tmp = bad
  let failed = failed + 1
end
let vc_start = m.tmp
let m.tmp = bad
meas tran m.tmp find v(vc_d) at=823.5n
if m.tmp = bad
  let failed = failed + 1
end
let off_drift_uv = (m.tmp - vc_start) / 40 * 1e6
print off_drift_uv

* power of pump B at lock
let m.tmp = bad
meas tran m.tmp avg i(vsupply_b) from=323.5n to=823.5n
if m.tmp = bad
  let failed = failed + 1
end
let power_mw = -m.tmp * vsup * 1e3
print power_mw

* settled nodes for an initial condition, pump B over its last cycle at lock
let ic_node = vector(7)
let k = 0
foreach node o s p vbn vbpc vbnc dmy
  let m.tmp = bad
  meas tran m.tmp avg v(xb.$node) from=811n to=823.5n
  if m.tmp = bad
    let failed = failed + 1
  end
  let ic_node[k] = m.tmp
  let k = k + 1
end
let ic_o = ic_node[0]
let ic_s = ic_node[1]
let ic_p = ic_node[2]
let ic_vbn = ic_node[3]
let ic_vbpc = ic_node[4]
let ic_vbnc = ic_node[5]
let ic_dmy = ic_node[6]
print ic_o ic_s ic_p ic_vbn ic_vbpc ic_vbnc ic_dmy

* park the enabled pumps, then keep the tran figures for the ac analysis
alter vwarm dc = 0
set icp_keep = "$&icp_ua"
set failed_keep = "$&failed"

* loop capacitance at 1 MHz and the pump gain over it, design 50.5 V/us at the unit current,
* so 56.0 V/us at code 4
echo "chargepump: loop capacitance"
ac lin 1 1meg 1meg
let c_loop_pf = abs(imag(i(vlc_c))) / (2 * pi * 1e6) * 1e12
print c_loop_pf

let icp_over_c_vus = $icp_keep / c_loop_pf
let icp_over_c_dev_pct = 100 * (icp_over_c_vus / (50.5 * 71 / 64) - 1)
print icp_over_c_vus icp_over_c_dev_pct
let failed = $failed_keep
print failed
if failed > 0
  echo "Error: chargepump bench failed $&failed checks"
end
.endc
.end
