* charge pump bench
.include $ROOT/analog/chargepump.sp
.include $ROOT/analog/loopcap.sp

* supplies
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdd_a 0.5
vsupply_b supply_b 0 {vdd}
rsupply_b supply_b vdd_b 0.5
vsupply_c supply_c 0 {vdd}
rsupply_c supply_c vdd_c 0.5
vsupply_d supply_d 0 {vdd}
rsupply_d supply_d vdd_d 0.5
vsupply_e supply_e 0 {vdd}
rsupply_e supply_e vdd_e 0.5
vsupply_g supply_g 0 {vdd}
rsupply_g supply_g vdd_g 0.5
vdrive vdrv 0 {vdd}
vlevel level 0 {vdd}

* vmid ladders, 10 kohm each
xlad_a1 vdrv vmid_a 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_a2 vmid_a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_b1 vdrv vmid_b 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_b2 vmid_b 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_c1 vdrv vmid_c 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_c2 vmid_c 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_d1 vdrv vmid_d 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_d2 vmid_d 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_e1 vdrv vmid_e 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_e2 vmid_e 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_g1 vdrv vmid_g 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_g2 vmid_g 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
* loads: vmid wire to the ladder, comparator and loop capacitor (estimate)
cvmid_a vmid_a 0 50f
cvmid_b vmid_b 0 50f
cvmid_c vmid_c 0 50f
cvmid_d vmid_d 0 50f
cvmid_e vmid_e 0 50f
cvmid_g vmid_g 0 50f
* Start the ladders, vref and the parked integrators at 0.9 V and the parked pump gates at the
* supply. The poly model has spurious solutions far from 0 V. Without vref, s and o among the
* nodesets a pump deck at ss found vref near 83 V and s above the supply.
.nodeset v(vmid_a)=0.9 v(vmid_b)=0.9 v(vmid_c)=0.9 v(vmid_d)=0.9 v(vmid_e)=0.9 v(vmid_g)=0.9
.nodeset v(xa.p)=1.8 v(xa.vbp)=1.8 v(xb.p)=1.8 v(xb.vbp)=1.8 v(xc.p)=1.8 v(xc.vbp)=1.8 v(xd.p)=1.8 v(xd.vbp)=1.8
.nodeset v(xe.p)=1.8 v(xe.vbp)=1.8 v(xg.p)=1.8 v(xg.vbp)=1.8
.nodeset v(xa.vref)=0.9 v(xb.vref)=0.9 v(xc.vref)=0.9 v(xd.vref)=0.9 v(xe.vref)=0.9 v(xg.vref)=0.9
.nodeset v(xa.s)=0.9 v(xb.s)=0.9 v(xc.s)=0.9 v(xd.s)=0.9 v(xe.s)=0.9 v(xg.s)=0.9
.nodeset v(xa.o)=0.9 v(xb.o)=0.9 v(xc.o)=0.9 v(xd.o)=0.9 v(xe.o)=0.9 v(xg.o)=0.9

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
xclk_e1 clock_src 0 0 vdrv vdrv clock_e sky130_fd_sc_hd__inv_2
xclk_e2 clock_e 0 0 vdrv vdrv clock_eb sky130_fd_sc_hd__inv_2
xclk_e3 clock_eb 0 0 vdrv vdrv clk80_e sky130_fd_sc_hd__inv_2

* Pumps A to D run at gain code 4 (71/64 of the unit current), the code nearest the pump
* before the gain code was added.

* pump A: currents into a held vc
* 20 to 395 ns up alone after cp_en, 420 to 795 ns dn alone after cp_en,
* then in windows: up and dn at 0.9 V, up at 0.5 V, both at 0.5 V, both at 1.3 V,
* up at 1.3 V, and trim codes -16, -1, 0, 1, 15 at 0.9 V from 1370 ns.
ven_a en_a_src 0 pwl(0 0 20n 0 20.1n {vdd} 395n {vdd} 395.1n 0 420n 0 420.1n {vdd})
xen_a1 en_a_src 0 0 vdrv vdrv en_a_b sky130_fd_sc_hd__inv_1
xen_a2 en_a_b 0 0 vdrv vdrv cp_en_a sky130_fd_sc_hd__inv_1
vup_a up_a_src 0 pwl(0 0 405n 0 405.1n {vdd} 795n {vdd} 795.1n 0)
vdn_a dn_a_src 0 pwl(0 {vdd} 405n {vdd} 405.1n 0 932.5n 0 932.6n {vdd} 1070n {vdd} 1070.1n 0 1270n 0 1270.1n {vdd})
xup_a up_a_src 0 0 vdrv vdrv up_a sky130_fd_sc_hd__inv_2
xupb_a up_a 0 0 vdrv vdrv upb_a sky130_fd_sc_hd__inv_2
xdn_a dn_a_src 0 0 vdrv vdrv dn_a sky130_fd_sc_hd__inv_2
xdnb_a dn_a 0 0 vdrv vdrv dnb_a sky130_fd_sc_hd__inv_2
vvc_a vc_a 0 pwl(0 0.9 932.5n 0.9 933n 0.5 1170n 0.5 1170.5n 1.3 1370n 1.3 1370.5n 0.9)
vt4 t4_src 0 pwl(0 {vdd} 1370n {vdd} 1370.1n 0 1495n 0 1495.1n {vdd})
vt3 t3_src 0 pwl(0 {vdd} 1432.5n {vdd} 1432.6n 0 1495n 0 1495.1n {vdd} 1620n {vdd} 1620.1n 0)
vt2 t2_src 0 pwl(0 {vdd} 1432.5n {vdd} 1432.6n 0 1495n 0 1495.1n {vdd} 1620n {vdd} 1620.1n 0)
vt1 t1_src 0 pwl(0 {vdd} 1432.5n {vdd} 1432.6n 0 1495n 0 1495.1n {vdd} 1620n {vdd} 1620.1n 0)
vt0 t0_src 0 pwl(0 {vdd} 1432.5n {vdd} 1432.6n 0 1495n 0 1495.1n {vdd} 1557.5n {vdd} 1557.6n 0)
xt4 t4_src 0 0 vdrv vdrv trim4 sky130_fd_sc_hd__inv_1
xt3 t3_src 0 0 vdrv vdrv trim3 sky130_fd_sc_hd__inv_1
xt2 t2_src 0 0 vdrv vdrv trim2 sky130_fd_sc_hd__inv_1
xt1 t1_src 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__inv_1
xt0 t0_src 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__inv_1
xa up_a upb_a dn_a dnb_a trim4 trim3 trim2 trim1 trim0 vdrv 0 0 cp_en_a clk80_a vmid_a vc_a vdd_a 0 chargepump

* pump B at lock: up and dn together for 150 ps, half a cycle after clk80 rises
* Each pin comes from its own inverter so that up crosses upb, and dn crosses dnb, 150 ps apart.
vlock lock_src 0 pulse(0 {vdd} 11.25n 30p 30p 150p 12.5n)
vlockb lockb_src 0 pulse({vdd} 0 11.25n 30p 30p 150p 12.5n)
xup_b lockb_src 0 0 vdrv vdrv up_b sky130_fd_sc_hd__inv_2
xupb_b lock_src 0 0 vdrv vdrv upb_b sky130_fd_sc_hd__inv_2
xdn_b lockb_src 0 0 vdrv vdrv dn_b sky130_fd_sc_hd__inv_2
xdnb_b lock_src 0 0 vdrv vdrv dnb_b sky130_fd_sc_hd__inv_2
ven_b en_b_src 0 pwl(0 0 20n 0 20.1n {vdd})
xen_b1 en_b_src 0 0 vdrv vdrv en_b_b sky130_fd_sc_hd__inv_1
xen_b2 en_b_b 0 0 vdrv vdrv cp_en_b sky130_fd_sc_hd__inv_1
vpre_b pre_b_src 0 pwl(0 0 400n 0 400.1n {vdd})
xpre_b pre_b_src 0 0 vdrv vdrv preset_b sky130_fd_sc_hd__inv_1
xb up_b upb_b dn_b dnb_b 0 0 0 0 0 vdrv 0 0 cp_en_b clk80_b vmid_b vc_b vdd_b 0 chargepump
xlc_b vc_b vmid_b preset_b vdrv 0 loopcap
* loads: v-to-i and comparator inputs and wire (estimate)
cvc_b vc_b 0 10f

* pump C disabled, vc held, for leakage; a loop capacitor beside it for capacitance
vvc_c vc_c 0 0.9
xc 0 vdrv 0 vdrv 0 0 0 0 0 vdrv 0 0 0 0 vmid_c vc_c vdd_c 0 chargepump
vlc_c lc_c 0 dc 0.9 ac 1
xlc_c lc_c vmid_c 0 vdrv 0 loopcap

* pump D disabled with clk80 running and a 1.5 ns dn pulse every cycle, as without a reference
vlost lost_src 0 pulse({vdd} 0 11.25n 30p 30p 1.5n 12.5n)
vlostb lostb_src 0 pulse(0 {vdd} 11.25n 30p 30p 1.5n 12.5n)
xdn_d lost_src 0 0 vdrv vdrv dn_d sky130_fd_sc_hd__inv_2
xdnb_d lostb_src 0 0 vdrv vdrv dnb_d sky130_fd_sc_hd__inv_2
vpre_d pre_d_src 0 pwl(0 0 300n 0 300.1n {vdd})
xpre_d pre_d_src 0 0 vdrv vdrv preset_d sky130_fd_sc_hd__inv_1
xd 0 vdrv dn_d dnb_d 0 0 0 0 0 vdrv 0 0 0 clk80_d vmid_d vc_d vdd_d 0 chargepump
xlc_d vc_d vmid_d preset_d vdrv 0 loopcap
* loads: v-to-i and comparator inputs and wire (estimate)
cvc_d vc_d 0 10f

* pump E: every gain code at vc 0.9 V, from 7 down to 0
* Code 7 runs from cp_en at 20 ns to 420 ns and each further code for 175 ns. Every slot ends
* with three cycles of up alone and four of dn alone.
ven_e en_e_src 0 pwl(0 0 20n 0 20.1n {vdd})
xen_e1 en_e_src 0 0 vdrv vdrv en_e_b sky130_fd_sc_hd__inv_1
xen_e2 en_e_b 0 0 vdrv vdrv cp_en_e sky130_fd_sc_hd__inv_1
vg2_e g2_e_src 0 pwl(0 0 945n 0 945.1n {vdd})
vg1_e g1_e_src 0 pwl(0 0 595n 0 595.1n {vdd} 945n {vdd} 945.1n 0 1295n 0 1295.1n {vdd})
vg0_e g0_e_src 0 pwl(0 0 420n 0 420.1n {vdd} 595n {vdd} 595.1n 0 770n 0 770.1n {vdd} 945n {vdd} 945.1n 0 1120n 0 1120.1n {vdd} 1295n {vdd} 1295.1n 0 1470n 0 1470.1n {vdd})
xg2_e g2_e_src 0 0 vdrv vdrv gain2_e sky130_fd_sc_hd__inv_1
xg1_e g1_e_src 0 0 vdrv vdrv gain1_e sky130_fd_sc_hd__inv_1
xg0_e g0_e_src 0 0 vdrv vdrv gain0_e sky130_fd_sc_hd__inv_1
vdn_e dn_e_src 0 pulse(0 {vdd} 370n 100p 100p 49.9n 175n)
xup_e dn_e_src 0 0 vdrv vdrv up_e sky130_fd_sc_hd__inv_2
xupb_e up_e 0 0 vdrv vdrv upb_e sky130_fd_sc_hd__inv_2
xdnb_e dn_e_src 0 0 vdrv vdrv dnb_e sky130_fd_sc_hd__inv_2
xdn_e dnb_e 0 0 vdrv vdrv dn_e sky130_fd_sc_hd__inv_2
vvc_e vc_e 0 0.9
xe up_e upb_e dn_e dnb_e 0 0 0 0 0 gain2_e gain1_e gain0_e cp_en_e clk80_e vmid_e vc_e vdd_e 0 chargepump

* pump G: code 0 from cp_en, then compliance at code 7
* 20 to 395 ns up alone after cp_en, 420 to 795 ns dn alone after cp_en, both at vc 0.9 V.
* Code 7 from 795 ns, up alone at vc 0.9 V to 1000 ns, then up alone while vc ramps from 0.3
* to 1.6 V by 1300 ns and dn alone while it ramps back to 0.3 V by 1675 ns.
ven_g en_g_src 0 pwl(0 0 20n 0 20.1n {vdd} 395n {vdd} 395.1n 0 420n 0 420.1n {vdd})
xen_g1 en_g_src 0 0 vdrv vdrv en_g_b sky130_fd_sc_hd__inv_1
xen_g2 en_g_b 0 0 vdrv vdrv cp_en_g sky130_fd_sc_hd__inv_1
vgain_g gain_g_src 0 pwl(0 {vdd} 795n {vdd} 795.1n 0)
xgain_g gain_g_src 0 0 vdrv vdrv gain_g sky130_fd_sc_hd__inv_1
vup_g up_g_src 0 pwl(0 0 405n 0 405.1n {vdd} 795n {vdd} 795.1n 0 1300n 0 1300.1n {vdd})
vdn_g dn_g_src 0 pwl(0 {vdd} 405n {vdd} 405.1n 0 795n 0 795.1n {vdd} 1300n {vdd} 1300.1n 0)
xup_g up_g_src 0 0 vdrv vdrv up_g sky130_fd_sc_hd__inv_2
xupb_g up_g 0 0 vdrv vdrv upb_g sky130_fd_sc_hd__inv_2
xdn_g dn_g_src 0 0 vdrv vdrv dn_g sky130_fd_sc_hd__inv_2
xdnb_g dn_g 0 0 vdrv vdrv dnb_g sky130_fd_sc_hd__inv_2
vvc_g vc_g 0 pwl(0 0.9 1000n 0.9 1000.1n 0.3 1300n 1.6 1675n 0.3)
xg up_g upb_g dn_g dnb_g 0 0 0 0 0 gain_g gain_g gain_g cp_en_g clk80_e vmid_g vc_g vdd_g 0 chargepump

.options method=trap
.control
let bad = 1e30
let failed = 0

tran 5p 1682.5n 0 31p
let vsup = v(level)[0]
let period = 12.5n

* up current per cycle after cp_en, vc 0.9 V
let iup_cycle = vector(30)
let k = 0
while k < 30
  let t1 = 20n + k * period
  let t2 = t1 + period
  let m.tmp = bad
  meas tran m.tmp avg i(vvc_a) from=$&t1 to=$&t2
  if m.tmp = bad
    let failed = failed + 1
  end
  let iup_cycle[k] = m.tmp
  let k = k + 1
end
let iup_final = (iup_cycle[27] + iup_cycle[28] + iup_cycle[29]) / 3
let last_out = 29
let k = 0
while k < 30
  if abs(iup_cycle[k] / iup_final - 1) > 0.02
    let last_out = k
  end
  let k = k + 1
end
let settle_up_ns = (last_out + 1) * 12.5

* dn current per cycle after cp_en, vc 0.9 V
let idn_cycle = vector(30)
let k = 0
while k < 30
  let t1 = 420n + k * period
  let t2 = t1 + period
  let m.tmp = bad
  meas tran m.tmp avg i(vvc_a) from=$&t1 to=$&t2
  if m.tmp = bad
    let failed = failed + 1
  end
  let idn_cycle[k] = -m.tmp
  let k = k + 1
end
let idn_final = (idn_cycle[27] + idn_cycle[28] + idn_cycle[29]) / 3
let last_out = 29
let k = 0
while k < 30
  if abs(idn_cycle[k] / idn_final - 1) > 0.02
    let last_out = k
  end
  let k = k + 1
end
let settle_dn_ns = (last_out + 1) * 12.5
print settle_up_ns settle_dn_ns

* currents into vc over three cycles: up alone, then up and dn together
let win_start = vector(5)
let win_start[0] = 895n
let win_start[1] = 1032.5n
let win_start[2] = 1132.5n
let win_start[3] = 1232.5n
let win_start[4] = 1332.5n
let iwin = vector(5)
let k = 0
while k < 5
  let t1 = win_start[k]
  let t2 = t1 + 3 * period
  let m.tmp = bad
  meas tran m.tmp avg i(vvc_a) from=$&t1 to=$&t2
  if m.tmp = bad
    let failed = failed + 1
  end
  let iwin[k] = m.tmp * 1e6
  let k = k + 1
end
let iup_09_ua = iup_final * 1e6
let idn_alone_09_ua = idn_final * 1e6
let idn_09_ua = iup_09_ua - iwin[0]
let iup_05_ua = iwin[1]
let idn_05_ua = iup_05_ua - iwin[2]
let iup_13_ua = iwin[4]
let idn_13_ua = iup_13_ua - iwin[3]
print iup_05_ua idn_05_ua iup_09_ua idn_09_ua idn_alone_09_ua iup_13_ua idn_13_ua
let match_05_pct = 200 * iwin[2] / (iup_05_ua + idn_05_ua)
let match_09_pct = 200 * iwin[0] / (iup_09_ua + idn_09_ua)
let match_13_pct = 200 * iwin[3] / (iup_13_ua + idn_13_ua)
print match_05_pct match_09_pct match_13_pct

* trim codes -16, -1, 0, 1, 15 at vc 0.9 V
let itrim = vector(5)
let k = 0
while k < 5
  let t1 = 1395n + k * 62.5n
  let t2 = t1 + 3 * period
  let m.tmp = bad
  meas tran m.tmp avg i(vvc_a) from=$&t1 to=$&t2
  if m.tmp = bad
    let failed = failed + 1
  end
  let itrim[k] = m.tmp * 1e6
  let k = k + 1
end
let trim_m16_pct = 100 * (itrim[0] / idn_09_ua - 1)
let trim_m1_pct = 100 * (itrim[1] / idn_09_ua - 1)
let trim_0_pct = 100 * (itrim[2] / idn_09_ua - 1)
let trim_p1_pct = 100 * (itrim[3] / idn_09_ua - 1)
let trim_p15_pct = 100 * (itrim[4] / idn_09_ua - 1)
let trim_lsb_pct = (trim_p1_pct - trim_m1_pct) / 2
* offsets for the 150 ps reset overlap
let trim_lsb_ps = trim_lsb_pct * 1.5
let trim_min_ps = trim_m16_pct * 1.5
let trim_max_ps = trim_p15_pct * 1.5
let trim_monotonic = 0
if itrim[0] < itrim[1]
  if itrim[1] < itrim[2]
    if itrim[2] < itrim[3]
      if itrim[3] < itrim[4]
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
meas tran m.tmp integ i(vclk_probe) from=1504n to=1506n
if m.tmp = bad
  let failed = failed + 1
end
let clk_cin_ff = m.tmp / vsup * 1e15
print clk_cin_ff

* clocked kick on vmid, pump A over the last three cycles
let m.tmp = bad
meas tran m.tmp pp v(vmid_a) from=1645n to=1682.5n
if m.tmp = bad
  let failed = failed + 1
end
let vmid_kick_mv = m.tmp * 1e3
print vmid_kick_mv

* vc step per cycle at lock, pump B sampled before each pulse
let m.tmp = bad
meas tran m.tmp find v(vc_b) at=636n
if m.tmp = bad
  let failed = failed + 1
end
let vc_start = m.tmp
let m.tmp = bad
meas tran m.tmp find v(vc_b) at=1673.5n
if m.tmp = bad
  let failed = failed + 1
end
let vc_step_uv = (m.tmp - vc_start) / 83 * 1e6
let m.tmp = bad
meas tran m.tmp pp v(vc_b) from=1661n to=1673.5n
if m.tmp = bad
  let failed = failed + 1
end
let vc_ripple_mv = m.tmp * 1e3
print vc_step_uv vc_ripple_mv

* vc drift per cycle with cp_en low and dn pulsing, pump D
let m.tmp = bad
meas tran m.tmp find v(vc_d) at=411n
if m.tmp = bad
  let failed = failed + 1
end
let vc_start = m.tmp
let m.tmp = bad
meas tran m.tmp find v(vc_d) at=1673.5n
if m.tmp = bad
  let failed = failed + 1
end
let off_drift_uv = (m.tmp - vc_start) / 101 * 1e6
print off_drift_uv

* power of pump B at lock
let m.tmp = bad
meas tran m.tmp avg i(vsupply_b) from=636n to=1673.5n
if m.tmp = bad
  let failed = failed + 1
end
let power_mw = -m.tmp * vsup * 1e3
print power_mw

* settled nodes for an initial condition, pump B over its last cycle
let nodes_ic = vector(7)
let m.tmp = bad
meas tran m.tmp avg v(xb.o) from=1661n to=1673.5n
let ic_o = m.tmp
let m.tmp = bad
meas tran m.tmp avg v(xb.s) from=1661n to=1673.5n
let ic_s = m.tmp
let m.tmp = bad
meas tran m.tmp avg v(xb.p) from=1661n to=1673.5n
let ic_p = m.tmp
let m.tmp = bad
meas tran m.tmp avg v(xb.vbn) from=1661n to=1673.5n
let ic_vbn = m.tmp
let m.tmp = bad
meas tran m.tmp avg v(xb.vbpc) from=1661n to=1673.5n
let ic_vbpc = m.tmp
let m.tmp = bad
meas tran m.tmp avg v(xb.vbnc) from=1661n to=1673.5n
let ic_vbnc = m.tmp
let m.tmp = bad
meas tran m.tmp avg v(xb.dmy) from=1661n to=1673.5n
let ic_dmy = m.tmp
if ic_dmy = bad
  let failed = failed + 1
end
print ic_o ic_s ic_p ic_vbn ic_vbpc ic_vbnc ic_dmy

* every code on pump E: up and dn at vc 0.9 V
* A code whose up current still moves by 1 % in the cycle before its window has not settled.
let t1 = 320n
let t2 = 332.5n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let i_pre = m.tmp
let t1 = 332.5n
let t2 = 370n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let iup_c7_ua = m.tmp
let t1 = 382.5n
let t2 = 420n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let idn_c7_ua = -m.tmp
if abs(i_pre / iup_c7_ua - 1) > 0.01
  let failed = failed + 1
end
let iup_c7_ua = iup_c7_ua * 1e6
let idn_c7_ua = idn_c7_ua * 1e6
let mismatch_c7_pct = 200 * (iup_c7_ua - idn_c7_ua) / (iup_c7_ua + idn_c7_ua)
print iup_c7_ua idn_c7_ua mismatch_c7_pct
let t1 = 495n
let t2 = 507.5n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let i_pre = m.tmp
let t1 = 507.5n
let t2 = 545n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let iup_c6_ua = m.tmp
let t1 = 557.5n
let t2 = 595n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let idn_c6_ua = -m.tmp
if abs(i_pre / iup_c6_ua - 1) > 0.01
  let failed = failed + 1
end
let iup_c6_ua = iup_c6_ua * 1e6
let idn_c6_ua = idn_c6_ua * 1e6
let mismatch_c6_pct = 200 * (iup_c6_ua - idn_c6_ua) / (iup_c6_ua + idn_c6_ua)
print iup_c6_ua idn_c6_ua mismatch_c6_pct
let t1 = 670n
let t2 = 682.5n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let i_pre = m.tmp
let t1 = 682.5n
let t2 = 720n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let iup_c5_ua = m.tmp
let t1 = 732.5n
let t2 = 770n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let idn_c5_ua = -m.tmp
if abs(i_pre / iup_c5_ua - 1) > 0.01
  let failed = failed + 1
end
let iup_c5_ua = iup_c5_ua * 1e6
let idn_c5_ua = idn_c5_ua * 1e6
let mismatch_c5_pct = 200 * (iup_c5_ua - idn_c5_ua) / (iup_c5_ua + idn_c5_ua)
print iup_c5_ua idn_c5_ua mismatch_c5_pct
let t1 = 845n
let t2 = 857.5n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let i_pre = m.tmp
let t1 = 857.5n
let t2 = 895n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let iup_c4_ua = m.tmp
let t1 = 907.5n
let t2 = 945n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let idn_c4_ua = -m.tmp
if abs(i_pre / iup_c4_ua - 1) > 0.01
  let failed = failed + 1
end
let iup_c4_ua = iup_c4_ua * 1e6
let idn_c4_ua = idn_c4_ua * 1e6
let mismatch_c4_pct = 200 * (iup_c4_ua - idn_c4_ua) / (iup_c4_ua + idn_c4_ua)
print iup_c4_ua idn_c4_ua mismatch_c4_pct
let t1 = 1020n
let t2 = 1032.5n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let i_pre = m.tmp
let t1 = 1032.5n
let t2 = 1070n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let iup_c3_ua = m.tmp
let t1 = 1082.5n
let t2 = 1120n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let idn_c3_ua = -m.tmp
if abs(i_pre / iup_c3_ua - 1) > 0.01
  let failed = failed + 1
end
let iup_c3_ua = iup_c3_ua * 1e6
let idn_c3_ua = idn_c3_ua * 1e6
let mismatch_c3_pct = 200 * (iup_c3_ua - idn_c3_ua) / (iup_c3_ua + idn_c3_ua)
print iup_c3_ua idn_c3_ua mismatch_c3_pct
let t1 = 1195n
let t2 = 1207.5n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let i_pre = m.tmp
let t1 = 1207.5n
let t2 = 1245n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let iup_c2_ua = m.tmp
let t1 = 1257.5n
let t2 = 1295n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let idn_c2_ua = -m.tmp
if abs(i_pre / iup_c2_ua - 1) > 0.01
  let failed = failed + 1
end
let iup_c2_ua = iup_c2_ua * 1e6
let idn_c2_ua = idn_c2_ua * 1e6
let mismatch_c2_pct = 200 * (iup_c2_ua - idn_c2_ua) / (iup_c2_ua + idn_c2_ua)
print iup_c2_ua idn_c2_ua mismatch_c2_pct
let t1 = 1370n
let t2 = 1382.5n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let i_pre = m.tmp
let t1 = 1382.5n
let t2 = 1420n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let iup_c1_ua = m.tmp
let t1 = 1432.5n
let t2 = 1470n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let idn_c1_ua = -m.tmp
if abs(i_pre / iup_c1_ua - 1) > 0.01
  let failed = failed + 1
end
let iup_c1_ua = iup_c1_ua * 1e6
let idn_c1_ua = idn_c1_ua * 1e6
let mismatch_c1_pct = 200 * (iup_c1_ua - idn_c1_ua) / (iup_c1_ua + idn_c1_ua)
print iup_c1_ua idn_c1_ua mismatch_c1_pct
let t1 = 1545n
let t2 = 1557.5n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let i_pre = m.tmp
let t1 = 1557.5n
let t2 = 1595n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let iup_c0_ua = m.tmp
let t1 = 1607.5n
let t2 = 1645n
let m.tmp = bad
meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let idn_c0_ua = -m.tmp
if abs(i_pre / iup_c0_ua - 1) > 0.01
  let failed = failed + 1
end
let iup_c0_ua = iup_c0_ua * 1e6
let idn_c0_ua = idn_c0_ua * 1e6
let mismatch_c0_pct = 200 * (iup_c0_ua - idn_c0_ua) / (iup_c0_ua + idn_c0_ua)
print iup_c0_ua idn_c0_ua mismatch_c0_pct

* currents over their multipliers, each an estimate of the unit current
let unit = vector(16)
let unit[0] = iup_c0_ua * 64 / 35
let unit[1] = idn_c0_ua * 64 / 35
let unit[2] = iup_c1_ua * 64 / 42
let unit[3] = idn_c1_ua * 64 / 42
let unit[4] = iup_c2_ua * 64 / 50
let unit[5] = idn_c2_ua * 64 / 50
let unit[6] = iup_c3_ua * 64 / 59
let unit[7] = idn_c3_ua * 64 / 59
let unit[8] = iup_c4_ua * 64 / 71
let unit[9] = idn_c4_ua * 64 / 71
let unit[10] = iup_c5_ua * 64 / 84
let unit[11] = idn_c5_ua * 64 / 84
let unit[12] = iup_c6_ua * 64 / 100
let unit[13] = idn_c6_ua * 64 / 100
let unit[14] = iup_c7_ua * 64 / 119
let unit[15] = idn_c7_ua * 64 / 119
let unit_ua = mean(unit)
let unit_spread_pct = 100 * (vecmax(unit) - vecmin(unit)) / unit_ua
print unit_ua unit_spread_pct

* code 7 settling after cp_en, up on pump E
let iup_cycle = vector(28)
let k = 0
while k < 28
  let t1 = 20n + k * period
  let t2 = t1 + period
  let m.tmp = bad
  meas tran m.tmp avg i(vvc_e) from=$&t1 to=$&t2
  if m.tmp = bad
    let failed = failed + 1
  end
  let iup_cycle[k] = m.tmp
  let k = k + 1
end
let iup_final = iup_c7_ua * 1e-6
let last_out = -1
let k = 0
while k < 28
  if abs(iup_cycle[k] / iup_final - 1) > 0.05
    let last_out = k
  end
  let k = k + 1
end
if last_out > 24
  let failed = failed + 1
end
let settle_up_c7_ns = (last_out + 1) * 12.5
print settle_up_c7_ns

* code 0 settling after cp_en, up and dn on pump G
let iup_cycle = vector(30)
let k = 0
while k < 30
  let t1 = 20n + k * period
  let t2 = t1 + period
  let m.tmp = bad
  meas tran m.tmp avg i(vvc_g) from=$&t1 to=$&t2
  if m.tmp = bad
    let failed = failed + 1
  end
  let iup_cycle[k] = m.tmp
  let k = k + 1
end
let iup_final = (iup_cycle[27] + iup_cycle[28] + iup_cycle[29]) / 3
let last_out = -1
let k = 0
while k < 30
  if abs(iup_cycle[k] / iup_final - 1) > 0.05
    let last_out = k
  end
  let k = k + 1
end
if last_out > 26
  let failed = failed + 1
end
let settle_up_c0_ns = (last_out + 1) * 12.5
let idn_cycle = vector(30)
let k = 0
while k < 30
  let t1 = 420n + k * period
  let t2 = t1 + period
  let m.tmp = bad
  meas tran m.tmp avg i(vvc_g) from=$&t1 to=$&t2
  if m.tmp = bad
    let failed = failed + 1
  end
  let idn_cycle[k] = -m.tmp
  let k = k + 1
end
let idn_final = (idn_cycle[27] + idn_cycle[28] + idn_cycle[29]) / 3
let last_out = -1
let k = 0
while k < 30
  if abs(idn_cycle[k] / idn_final - 1) > 0.05
    let last_out = k
  end
  let k = k + 1
end
if last_out > 26
  let failed = failed + 1
end
let settle_dn_c0_ns = (last_out + 1) * 12.5
print settle_up_c0_ns settle_dn_c0_ns

* code 7 compliance on pump G: vc range with the current within 2 % of its value near 0.9 V
let t1 = 975n
let t2 = 987.5n
let m.tmp = bad
meas tran m.tmp avg i(vvc_g) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let i_pre = m.tmp
let t1 = 987.5n
let t2 = 1000n
let m.tmp = bad
meas tran m.tmp avg i(vvc_g) from=$&t1 to=$&t2
if m.tmp = bad
  let failed = failed + 1
end
let i_hold = m.tmp
if abs(i_pre / i_hold - 1) > 0.01
  let failed = failed + 1
end
let ramp = vector(24)
let k = 0
while k < 24
  let t1 = 1000n + k * period
  let t2 = t1 + period
  let m.tmp = bad
  meas tran m.tmp avg i(vvc_g) from=$&t1 to=$&t2
  if m.tmp = bad
    let failed = failed + 1
  end
  let ramp[k] = m.tmp
  let k = k + 1
end
let vramp = vector(24)
let k = 0
while k < 24
  let vramp[k] = 0.3 + (k + 0.5) * period * 1.3 / 300n
  let k = k + 1
end
let ramp = ramp / ramp[11]
let edge_a = 11
let k = 11
let inside = 1
while k >= 0
  if abs(ramp[k] - 1) > 0.02
    let inside = 0
  end
  if inside = 1
    let edge_a = k
  end
  let k = k - 1
end
let edge_b = 11
let k = 11
let inside = 1
while k < 24
  if abs(ramp[k] - 1) > 0.02
    let inside = 0
  end
  if inside = 1
    let edge_b = k
  end
  let k = k + 1
end
let up_low_c7_v = vramp[edge_a]
let up_high_c7_v = vramp[edge_b]
let ramp = vector(30)
let k = 0
while k < 30
  let t1 = 1300n + k * period
  let t2 = t1 + period
  let m.tmp = bad
  meas tran m.tmp avg i(vvc_g) from=$&t1 to=$&t2
  if m.tmp = bad
    let failed = failed + 1
  end
  let ramp[k] = -m.tmp
  let k = k + 1
end
let vramp = vector(30)
let k = 0
while k < 30
  let vramp[k] = 1.6 + (k + 0.5) * period * -1.3 / 375n
  let k = k + 1
end
let ramp = ramp / ramp[16]
let edge_a = 16
let k = 16
let inside = 1
while k >= 0
  if abs(ramp[k] - 1) > 0.02
    let inside = 0
  end
  if inside = 1
    let edge_a = k
  end
  let k = k - 1
end
let edge_b = 16
let k = 16
let inside = 1
while k < 30
  if abs(ramp[k] - 1) > 0.02
    let inside = 0
  end
  if inside = 1
    let edge_b = k
  end
  let k = k + 1
end
let dn_low_c7_v = vramp[edge_b]
let dn_high_c7_v = vramp[edge_a]
print up_low_c7_v up_high_c7_v dn_low_c7_v dn_high_c7_v

* keep the tran figures for the dc analyses
set icp_keep = "$&icp_ua"
set failed_keep = "$&failed"

* leakage onto vc with cp_en low
alter vvc_c dc = 0.5
op
let leak_vc05_pa = i(vvc_c) * 1e12
print leak_vc05_pa
alter vvc_c dc = 0.9
op
let leak_vc09_pa = i(vvc_c) * 1e12
print leak_vc09_pa
alter vvc_c dc = 1.3
op
let leak_vc13_pa = i(vvc_c) * 1e12
print leak_vc13_pa
alter vvc_c dc = 0.9

* loop capacitance at 1 MHz and the pump gain over it, design 50.5 V/us at the unit current,
* so 56.0 V/us at code 4
ac lin 1 1meg 1meg
let c_loop_pf = abs(imag(i(vlc_c))) / (2 * pi * 1e6) * 1e12
print c_loop_pf

let icp_over_c_vus = $icp_keep / c_loop_pf
let icp_over_c_dev_pct = 100 * (icp_over_c_vus / (50.5 * 71 / 64) - 1)
print icp_over_c_vus icp_over_c_dev_pct
let failed = $failed_keep
print failed
.endc
.end
