* charge pump bench, gain codes
.include $ROOT/analog/chargepump.sp

* supplies, one a pump
vsupply_0 supply_0 0 {vdd}
rsupply_0 supply_0 vdd_0 0.5
vsupply_1 supply_1 0 {vdd}
rsupply_1 supply_1 vdd_1 0.5
vsupply_2 supply_2 0 {vdd}
rsupply_2 supply_2 vdd_2 0.5
vsupply_3 supply_3 0 {vdd}
rsupply_3 supply_3 vdd_3 0.5
vsupply_4 supply_4 0 {vdd}
rsupply_4 supply_4 vdd_4 0.5
vsupply_5 supply_5 0 {vdd}
rsupply_5 supply_5 vdd_5 0.5
vsupply_6 supply_6 0 {vdd}
rsupply_6 supply_6 vdd_6 0.5
vsupply_7 supply_7 0 {vdd}
rsupply_7 supply_7 vdd_7 0.5
vdrive vdrv 0 {vdd}

* vmid ladders, 10 kohm each, with the wire, comparator and loop capacitor load (estimate)
xlad_01 vdrv vmid_0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_02 vmid_0 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_0 vmid_0 0 50f
xlad_11 vdrv vmid_1 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_12 vmid_1 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_1 vmid_1 0 50f
xlad_21 vdrv vmid_2 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_22 vmid_2 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_2 vmid_2 0 50f
xlad_31 vdrv vmid_3 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_32 vmid_3 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_3 vmid_3 0 50f
xlad_41 vdrv vmid_4 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_42 vmid_4 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_4 vmid_4 0 50f
xlad_51 vdrv vmid_5 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_52 vmid_5 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_5 vmid_5 0 50f
xlad_61 vdrv vmid_6 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_62 vmid_6 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_6 vmid_6 0 50f
xlad_71 vdrv vmid_7 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_72 vmid_7 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_7 vmid_7 0 50f
.nodeset v(vmid_0)=0.9 v(vmid_1)=0.9 v(vmid_2)=0.9 v(vmid_3)=0.9 v(vmid_4)=0.9 v(vmid_5)=0.9 v(vmid_6)=0.9 v(vmid_7)=0.9
.nodeset v(x0.vref)=0.9 v(x1.vref)=0.9 v(x2.vref)=0.9 v(x3.vref)=0.9 v(x4.vref)=0.9 v(x5.vref)=0.9 v(x6.vref)=0.9 v(x7.vref)=0.9

* Every pump is enabled from the operating point with its integrator started at 0.9 V, so its
* output sources start near the reference, which at ss otherwise takes about 1 us after cp_en.
* The integrator has no DC path, so its nodes need the initial condition. At ss the integrator
* still moves for 400 to 700 ns from there, so up is read at 750 ns.
.ic v(x0.o)=0.9 v(x0.s)=0.9 v(x1.o)=0.9 v(x1.s)=0.9 v(x2.o)=0.9 v(x2.s)=0.9 v(x3.o)=0.9 v(x3.s)=0.9
.ic v(x4.o)=0.9 v(x4.s)=0.9 v(x5.o)=0.9 v(x5.s)=0.9 v(x6.o)=0.9 v(x6.s)=0.9 v(x7.o)=0.9 v(x7.s)=0.9

* clk80, rising at 5 ns + k 12.5 ns, through kit inverters
vclock clock_src 0 pulse({vdd} 0 5n 100p 100p 6.15n 12.5n)
xclk_l1 clock_src 0 0 vdrv vdrv clock_l sky130_fd_sc_hd__inv_2
xclk_l2 clock_l 0 0 vdrv vdrv clock_lb sky130_fd_sc_hd__inv_2
xclk_l3 clock_lb 0 0 vdrv vdrv clk80_l sky130_fd_sc_hd__inv_2
xclk_h1 clock_src 0 0 vdrv vdrv clock_h sky130_fd_sc_hd__inv_2
xclk_h2 clock_h 0 0 vdrv vdrv clock_hb sky130_fd_sc_hd__inv_2
xclk_h3 clock_hb 0 0 vdrv vdrv clk80_h sky130_fd_sc_hd__inv_2

* up alone to 750 ns, then up and dn together to 875 ns, vc held at 0.9 V
* dn is never on alone. With up off, up's current flows into the dummy, which sinks only 30 uA,
* and a long dn alone disturbs the reference for 100 to 300 ns.
vdn dn_src 0 pwl(0 {vdd} 750n {vdd} 750.1n 0)
xup 0 0 0 vdrv vdrv up_n sky130_fd_sc_hd__inv_2
xupb up_n 0 0 vdrv vdrv upb_n sky130_fd_sc_hd__inv_2
xdn dn_src 0 0 vdrv vdrv dn_n sky130_fd_sc_hd__inv_2
xdnb dn_n 0 0 vdrv vdrv dnb_n sky130_fd_sc_hd__inv_2
vvc_0 vc_0 0 0.9
vvc_1 vc_1 0 0.9
vvc_2 vc_2 0 0.9
vvc_3 vc_3 0 0.9
vvc_4 vc_4 0 0.9
vvc_5 vc_5 0 0.9
vvc_6 vc_6 0 0.9
vvc_7 vc_7 0 0.9
x0 up_n upb_n dn_n dnb_n 0 0 0 0 0 0 0 0 vdrv clk80_l vmid_0 vc_0 vdd_0 0 chargepump
x1 up_n upb_n dn_n dnb_n 0 0 0 0 0 0 0 vdrv vdrv clk80_l vmid_1 vc_1 vdd_1 0 chargepump
x2 up_n upb_n dn_n dnb_n 0 0 0 0 0 0 vdrv 0 vdrv clk80_l vmid_2 vc_2 vdd_2 0 chargepump
x3 up_n upb_n dn_n dnb_n 0 0 0 0 0 0 vdrv vdrv vdrv clk80_l vmid_3 vc_3 vdd_3 0 chargepump
x4 up_n upb_n dn_n dnb_n 0 0 0 0 0 vdrv 0 0 vdrv clk80_h vmid_4 vc_4 vdd_4 0 chargepump
x5 up_n upb_n dn_n dnb_n 0 0 0 0 0 vdrv 0 vdrv vdrv clk80_h vmid_5 vc_5 vdd_5 0 chargepump
x6 up_n upb_n dn_n dnb_n 0 0 0 0 0 vdrv vdrv 0 vdrv clk80_h vmid_6 vc_6 vdd_6 0 chargepump
x7 up_n upb_n dn_n dnb_n 0 0 0 0 0 vdrv vdrv vdrv vdrv clk80_h vmid_7 vc_7 vdd_7 0 chargepump

.options method=trap
.control
let bad = 1e30
let failed = 0
* A read is settled when its last three cycles differ from the three before by under 0.2 % of
* the up current.
let settle_tol = 0.002

* 125 ps steps read these currents within 0.06 % of 31 ps steps (two pumps at tt) in under half
* the time.
echo "chargepump_codes: transient to 875 ns"
tran 5p 876n 0 125p
let period = 12.5n

* up alone, then up less dn, at every code
echo "chargepump_codes: reads"
let iup = vector(8)
let inet = vector(8)
let code = 0
foreach sense vvc_0 vvc_1 vvc_2 vvc_3 vvc_4 vvc_5 vvc_6 vvc_7
  let m.tmp = bad
  meas tran m.tmp avg i($sense) from=712.5n to=750n
  if m.tmp = bad
    let failed = failed + 1
  end
  let iup[code] = m.tmp
  let m.tmp = bad
  meas tran m.tmp avg i($sense) from=675n to=712.5n
  if m.tmp = bad
    let failed = failed + 1
  end
  if abs(m.tmp - iup[code]) > settle_tol * abs(iup[code])
    let failed = failed + 1
    echo "chargepump_codes: up at code $&code not settled"
  end
  let m.tmp = bad
  meas tran m.tmp avg i($sense) from=837.5n to=875n
  if m.tmp = bad
    let failed = failed + 1
  end
  let inet[code] = m.tmp
  let m.tmp = bad
  meas tran m.tmp avg i($sense) from=800n to=837.5n
  if m.tmp = bad
    let failed = failed + 1
  end
  if abs(m.tmp - inet[code]) > settle_tol * abs(iup[code])
    let failed = failed + 1
    echo "chargepump_codes: up and dn at code $&code not settled"
  end
  let code = code + 1
end
let iup = iup * 1e6
let idn = iup - inet * 1e6
let multiplier = vector(8)
let multiplier[0] = 35
let multiplier[1] = 42
let multiplier[2] = 50
let multiplier[3] = 59
let multiplier[4] = 71
let multiplier[5] = 84
let multiplier[6] = 100
let multiplier[7] = 119
* each code's current over code 4's, divided by M_k/71, so 1 where the code is exact
let up_scaled = iup / iup[4] * 71 / multiplier
let dn_scaled = idn / idn[4] * 71 / multiplier
let mismatch_pct = 200 * (iup - idn) / (iup + idn)
let iup_c0_ua = iup[0]
let idn_c0_ua = idn[0]
let up_scaled_c0 = up_scaled[0]
let dn_scaled_c0 = dn_scaled[0]
let mismatch_c0_pct = mismatch_pct[0]
print iup_c0_ua idn_c0_ua up_scaled_c0 dn_scaled_c0 mismatch_c0_pct
let iup_c1_ua = iup[1]
let idn_c1_ua = idn[1]
let up_scaled_c1 = up_scaled[1]
let dn_scaled_c1 = dn_scaled[1]
let mismatch_c1_pct = mismatch_pct[1]
print iup_c1_ua idn_c1_ua up_scaled_c1 dn_scaled_c1 mismatch_c1_pct
let iup_c2_ua = iup[2]
let idn_c2_ua = idn[2]
let up_scaled_c2 = up_scaled[2]
let dn_scaled_c2 = dn_scaled[2]
let mismatch_c2_pct = mismatch_pct[2]
print iup_c2_ua idn_c2_ua up_scaled_c2 dn_scaled_c2 mismatch_c2_pct
let iup_c3_ua = iup[3]
let idn_c3_ua = idn[3]
let up_scaled_c3 = up_scaled[3]
let dn_scaled_c3 = dn_scaled[3]
let mismatch_c3_pct = mismatch_pct[3]
print iup_c3_ua idn_c3_ua up_scaled_c3 dn_scaled_c3 mismatch_c3_pct
let iup_c4_ua = iup[4]
let idn_c4_ua = idn[4]
let up_scaled_c4 = up_scaled[4]
let dn_scaled_c4 = dn_scaled[4]
let mismatch_c4_pct = mismatch_pct[4]
print iup_c4_ua idn_c4_ua up_scaled_c4 dn_scaled_c4 mismatch_c4_pct
let iup_c5_ua = iup[5]
let idn_c5_ua = idn[5]
let up_scaled_c5 = up_scaled[5]
let dn_scaled_c5 = dn_scaled[5]
let mismatch_c5_pct = mismatch_pct[5]
print iup_c5_ua idn_c5_ua up_scaled_c5 dn_scaled_c5 mismatch_c5_pct
let iup_c6_ua = iup[6]
let idn_c6_ua = idn[6]
let up_scaled_c6 = up_scaled[6]
let dn_scaled_c6 = dn_scaled[6]
let mismatch_c6_pct = mismatch_pct[6]
print iup_c6_ua idn_c6_ua up_scaled_c6 dn_scaled_c6 mismatch_c6_pct
let iup_c7_ua = iup[7]
let idn_c7_ua = idn[7]
let up_scaled_c7 = up_scaled[7]
let dn_scaled_c7 = dn_scaled[7]
let mismatch_c7_pct = mismatch_pct[7]
print iup_c7_ua idn_c7_ua up_scaled_c7 dn_scaled_c7 mismatch_c7_pct
let up_c7_over_c6 = iup[7] / iup[6]
let dn_c7_over_c6 = idn[7] / idn[6]
print up_c7_over_c6 dn_c7_over_c6

* currents over their multipliers, each an estimate of the unit current
let unit = vector(16)
let k = 0
while k < 8
  let j = 2 * k
  let unit[j] = iup[k] * 64 / multiplier[k]
  let j = j + 1
  let unit[j] = idn[k] * 64 / multiplier[k]
  let k = k + 1
end
let unit_ua = mean(unit)
let unit_spread_pct = 100 * (vecmax(unit) - vecmin(unit)) / unit_ua
print unit_ua unit_spread_pct

* integrator output, degeneration node and reference gate of codes 6 and 7
let node_v = vector(6)
let k = 0
foreach probe x6.o x7.o x6.mn_s x7.mn_s x6.p x7.p
  let m.tmp = bad
  meas tran m.tmp avg v($probe) from=712.5n to=750n
  if m.tmp = bad
    let failed = failed + 1
  end
  let node_v[k] = m.tmp
  let k = k + 1
end
let o_c6_v = node_v[0]
let o_c7_v = node_v[1]
let mn_s_c6_v = node_v[2]
let mn_s_c7_v = node_v[3]
let p_c6_v = node_v[4]
let p_c7_v = node_v[5]
print o_c6_v o_c7_v mn_s_c6_v mn_s_c7_v p_c6_v p_c7_v

print failed
if failed > 0
  echo "Error: chargepump_codes failed $&failed checks"
end
.endc
.end
