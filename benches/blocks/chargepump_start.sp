* charge pump bench, start from cp_en
.include $ROOT/analog/chargepump.sp

* supplies, one a pump
vsupply_0u supply_0u 0 {vdd}
rsupply_0u supply_0u vdd_0u 0.5
vsupply_0d supply_0d 0 {vdd}
rsupply_0d supply_0d vdd_0d 0.5
vsupply_7u supply_7u 0 {vdd}
rsupply_7u supply_7u vdd_7u 0.5
vsupply_7d supply_7d 0 {vdd}
rsupply_7d supply_7d vdd_7d 0.5
vdrive vdrv 0 {vdd}

* vmid ladders, 10 kohm each, with the wire, comparator and loop capacitor load (estimate)
xlad_0u1 vdrv vmid_0u 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_0u2 vmid_0u 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_0u vmid_0u 0 50f
xlad_0d1 vdrv vmid_0d 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_0d2 vmid_0d 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_0d vmid_0d 0 50f
xlad_7u1 vdrv vmid_7u 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_7u2 vmid_7u 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_7u vmid_7u 0 50f
xlad_7d1 vdrv vmid_7d 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
xlad_7d2 vmid_7d 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.7
cvmid_7d vmid_7d 0 50f

* Start the ladders, vref and the parked integrators at 0.9 V and the parked pump gates at the
* supply. The poly model has spurious solutions far from 0 V. Without vref, s and o among the
* nodesets a pump deck at ss found vref near 83 V and s above the supply.
.nodeset v(vmid_0u)=0.9 v(vmid_0d)=0.9 v(vmid_7u)=0.9 v(vmid_7d)=0.9
.nodeset v(x0u.vref)=0.9 v(x0d.vref)=0.9 v(x7u.vref)=0.9 v(x7d.vref)=0.9
.nodeset v(x0u.s)=0.9 v(x0d.s)=0.9 v(x7u.s)=0.9 v(x7d.s)=0.9
.nodeset v(x0u.o)=0.9 v(x0d.o)=0.9 v(x7u.o)=0.9 v(x7d.o)=0.9
.nodeset v(x0u.p)=1.8 v(x0u.vbp)=1.8 v(x0d.p)=1.8 v(x0d.vbp)=1.8
.nodeset v(x7u.p)=1.8 v(x7u.vbp)=1.8 v(x7d.p)=1.8 v(x7d.vbp)=1.8

* clk80, rising at 5 ns + k 12.5 ns, through kit inverters
vclock clock_src 0 pulse({vdd} 0 5n 100p 100p 6.15n 12.5n)
xclk_1 clock_src 0 0 vdrv vdrv clock_n sky130_fd_sc_hd__inv_2
xclk_2 clock_n 0 0 vdrv vdrv clock_nb sky130_fd_sc_hd__inv_2
xclk_3 clock_nb 0 0 vdrv vdrv clk80_n sky130_fd_sc_hd__inv_2

* cp_en and either up or dn from 20 ns, vc held at 0.9 V
* Before 20 ns every pump is disabled with both switches off, the state of the leakage reads.
ven en_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xen en_src 0 0 vdrv vdrv cp_en_n sky130_fd_sc_hd__inv_1
xon en_src 0 0 vdrv vdrv on sky130_fd_sc_hd__inv_2
xonb on 0 0 vdrv vdrv onb sky130_fd_sc_hd__inv_2
xoff 0 0 0 vdrv vdrv off_b sky130_fd_sc_hd__inv_2
vvc_0u vc_0u 0 0.9
vvc_0d vc_0d 0 0.9
vvc_7u vc_7u 0 0.9
vvc_7d vc_7d 0 0.9
x0u on onb 0 off_b 0 0 0 0 0 0 0 0 cp_en_n clk80_n vmid_0u vc_0u vdd_0u 0 chargepump
x0d 0 off_b on onb 0 0 0 0 0 0 0 0 cp_en_n clk80_n vmid_0d vc_0d vdd_0d 0 chargepump
x7u on onb 0 off_b 0 0 0 0 0 vdrv vdrv vdrv cp_en_n clk80_n vmid_7u vc_7u vdd_7u 0 chargepump
x7d 0 off_b on onb 0 0 0 0 0 vdrv vdrv vdrv cp_en_n clk80_n vmid_7d vc_7d vdd_7d 0 chargepump

.options method=trap
.control
let bad = 1e30
let failed = 0

* leakage onto vc with cp_en low, pump 7u
echo "chargepump_start: leakage"
alter vvc_7u dc = 0.5
op
let leak_vc05_pa = i(vvc_7u) * 1e12
print leak_vc05_pa
alter vvc_7u dc = 0.9
op
let leak_vc09_pa = i(vvc_7u) * 1e12
print leak_vc09_pa
alter vvc_7u dc = 1.3
op
let leak_vc13_pa = i(vvc_7u) * 1e12
print leak_vc13_pa
alter vvc_7u dc = 0.9

* 125 ps steps read the pump currents within 0.06 % of 31 ps steps (two pumps at tt) in under
* half the time.
echo "chargepump_start: transient to 1520 ns"
tran 5p 1520n 0 125p
let period = 12.5n

* Each pump's settled current is the mean of its last three cycles, which must differ from the
* three before by under 0.2 %. It settles when every later cycle is within 2 % of that.
echo "chargepump_start: settling after cp_en"
let settle = vector(4)
let pump = 0
foreach sense vvc_0u vvc_0d vvc_7u vvc_7d
  let cycle = vector(120)
  let k = 0
  while k < 120
    let t1 = 20n + k * period
    let t2 = t1 + period
    let m.tmp = bad
    meas tran m.tmp avg i($sense) from=$&t1 to=$&t2
    if m.tmp = bad
      let failed = failed + 1
    end
    let cycle[k] = m.tmp
    let k = k + 1
  end
  let final = (cycle[117] + cycle[118] + cycle[119]) / 3
  let before = (cycle[114] + cycle[115] + cycle[116]) / 3
  if abs(before / final - 1) > 0.002
    let failed = failed + 1
    echo "chargepump_start: pump $&pump not settled by 1520 ns"
  end
  let last_out = -1
  let k = 0
  while k < 120
    if abs(cycle[k] / final - 1) > 0.02
      let last_out = k
    end
    let k = k + 1
  end
  let settle[pump] = (last_out + 1) * 12.5
  let pump = pump + 1
end
let settle_up_c0_ns = settle[0]
let settle_dn_c0_ns = settle[1]
let settle_up_c7_ns = settle[2]
let settle_dn_c7_ns = settle[3]
print settle_up_c0_ns settle_dn_c0_ns settle_up_c7_ns settle_dn_c7_ns

print failed
if failed > 0
  echo "Error: chargepump_start failed $&failed checks"
end
.endc
.end
