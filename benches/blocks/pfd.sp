* phase-frequency detector bench
* may_fail: t_refd up_rise up_fall upb_fall upb_rise up_again dn_again
.include $ROOT/analog/pfd.sp
.include $ROOT/analog/sampler.sp

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vsampler_supply sampler_supply 0 {vdd}
rsampler_supply sampler_supply sampler_vdd 0.5
vdrive vdrv 0 {vdd}
vlevel level 0 {vdd}

* ring edge: 640 MHz, edges of interest at 5 ns and 17.5 ns
vfbp_src fbp_src 0 pulse(0 {vdd} 0.2625n 100p 100p 0.68125n 1.5625n)
xfbp_drv fbp_src 0 0 vdrv vdrv fbp_net sky130_fd_sc_hd__buf_8
* wire from the ring replica (estimate)
cfbp_wire fbp_net 0 15f

* reference restart edge: one edge per run, placed by the control loop below
vrefd_src refd_src 0 pwl(0 0 4.9n 0 5n {vdd})
xrefd_drv refd_src 0 0 vdrv vdrv refd_net sky130_fd_sc_hd__buf_8
* wire from the ring replica (estimate)
crefd_wire refd_net 0 15f

* select window: the first window clears the detector, the second is measured
vsel_src sel_src 0 pwl(0 0 1.395n 0 1.495n {vdd} 2.955n {vdd} 3.055n 0 4.47n 0 4.57n {vdd} 6.03n {vdd} 6.13n 0)
xsel_drv sel_src 0 0 vdrv vdrv sel sky130_fd_sc_hd__buf_2
* wire from the divider (estimate)
csel_wire sel 0 10f

* meters on every matched input
vmeter_pfd_refd refd_net refd_pfd 0
vmeter_pfd_fbp fbp_net fbp_pfd 0
vmeter_sampler_refd refd_net refd_sampler 0
vmeter_sampler_fbp fbp_net fbp_sampler 0

* detector under test, and the sampler that shares its inputs
xdut refd_pfd fbp_pfd sel vdd up upb dn dnb vdd 0 pfd
xsampler refd_sampler fbp_sampler early sampler_vdd 0 sampler
* synchroniser flop of the logic, and its wire (estimate)
xsync sync_clk early 0 0 vdrv vdrv early_sync sky130_fd_sc_hd__dfxtp_1
vsync_clk sync_clk 0 0
cearly_wire early 0 5f

* pump switch gates
cup up 0 8f
cupb upb 0 8f
cdn dn 0 8f
cdnb dnb 0 8f

.options method=trap
.control
let vsup = @vlevel[dc]
let vhalf = 0.5 * vsup
let vlow = 0.1 * vsup
let vhigh = 0.9 * vsup

* list the cases: e = t(fbp) - t(refd) in ps, reference present, window opening before and closing after the fbp edge in ps
compose shifts values (-600) (-400) (-200) (-100) (-50) (-20) (-10) (-5) 0 5 10 20 50 100 200 400 600 730 0 600 0
compose present values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 1
compose openings values 430 430 430 430 430 430 430 430 430 430 430 430 430 430 430 430 430 430 430 800 430
compose closings values 1130 1130 1130 1130 1130 1130 1130 1130 1130 1130 1130 1130 1130 1130 1130 1130 1130 1130 1130 1130 1900

let failed = 0
let overlap_min = 1
let overlap_max = -1
let skew_max = 0
let offset_max = 0
let k = 0
foreach tag m600 m400 m200 m100 m50 m20 m10 m5 0 p5 p10 p20 p50 p100 p200 p400 p600 early missing wide600 long
  * place the reference edge and the window
  let shift = 1e-12 * shifts[k]
  let refd_on = 5n - shift - 50p
  let refd_high = refd_on + 100p
  alter @vrefd_src[pwl] = [ 0 0 $&refd_on 0 $&refd_high $&vsup ]
  if present[k] < 0.5
    * move the only reference edge into the first window, which must leave no memory
    alter @vrefd_src[pwl] = [ 0 0 1.8n 0 1.9n $&vsup 3.6n $&vsup 3.7n 0 ]
  end
  let sel_on = 5n - 1e-12 * openings[k] - 50p
  let sel_high = sel_on + 100p
  let sel_off = 5n + 1e-12 * closings[k] - 50p
  let sel_low = sel_off + 100p
  alter @vsel_src[pwl] = [ 0 0 1.395n 0 1.495n $&vsup 2.955n $&vsup 3.055n 0 $&sel_on 0 $&sel_high $&vsup $&sel_off $&vsup $&sel_low 0 ]
  tran 1p 7.5n 0 5p

  * read edges of the second window
  let t_fbp = -1
  meas tran t_fbp when v(fbp_pfd)=$&vhalf rise=1 from=4.8n
  let t_sel_rise = -1
  meas tran t_sel_rise when v(sel)=$&vhalf rise=1 from=3.9n
  let t_sel_fall = -1
  meas tran t_sel_fall when v(sel)=$&vhalf fall=1 from=3.9n
  let t_refd = -1
  meas tran t_refd when v(refd_pfd)=$&vhalf rise=1 from=3.9n
  let up_rise = -1
  meas tran up_rise when v(up)=$&vhalf rise=1 from=3.9n
  let up_fall = -1
  meas tran up_fall when v(up)=$&vhalf fall=1 from=3.9n
  let upb_fall = -1
  meas tran upb_fall when v(upb)=$&vhalf fall=1 from=3.9n
  let upb_rise = -1
  meas tran upb_rise when v(upb)=$&vhalf rise=1 from=3.9n
  let dn_rise = -1
  meas tran dn_rise when v(dn)=$&vhalf rise=1 from=3.9n
  let dn_fall = -1
  meas tran dn_fall when v(dn)=$&vhalf fall=1 from=3.9n
  let dnb_fall = -1
  meas tran dnb_fall when v(dnb)=$&vhalf fall=1 from=3.9n
  let dnb_rise = -1
  meas tran dnb_rise when v(dnb)=$&vhalf rise=1 from=3.9n
  let up_peak = -1
  meas tran up_peak max v(up) from=3.9n to=7.5n
  let up_again = -1
  meas tran up_again when v(up)=$&vhalf rise=2 from=3.9n
  let dn_again = -1
  meas tran dn_again when v(dn)=$&vhalf rise=2 from=3.9n

  * check that the measures this case needs have run
  if t_fbp < 0 | t_sel_rise < 0 | t_sel_fall < 0 | dn_rise < 0 | dn_fall < dn_rise | dnb_fall < 0 | dnb_rise < dnb_fall
    let failed = failed + 1
  end
  if present[k] > 0.5
    if t_refd < 0 | up_rise < 0 | up_fall < up_rise | upb_fall < 0 | upb_rise < upb_fall
      let failed = failed + 1
    end
  end

  * widths and complement skew
  let dn_width = dn_fall - dn_rise
  let up_width = 0
  let e_pins = 0
  let skew = max(abs(dnb_fall - dn_rise), abs(dnb_rise - dn_fall))
  if present[k] > 0.5
    let up_width = up_fall - up_rise
    let skew = max(skew, max(abs(upb_fall - up_rise), abs(upb_rise - up_fall)))
    let e_pins = t_fbp - t_refd
  else
    if up_peak > 0.1 * vsup
      let failed = failed + 1
    end
  end
  let skew_max = max(skew_max, skew)
  let e_ps = 1e12 * e_pins
  let up_ps = 1e12 * up_width
  let dn_ps = 1e12 * dn_width
  let net_ps = up_ps - dn_ps
  echo "pfd_e_ps_$tag = $&e_ps"
  echo "pfd_up_ps_$tag = $&up_ps"
  echo "pfd_dn_ps_$tag = $&dn_ps"
  echo "pfd_net_ps_$tag = $&net_ps"

  * overlap and static offset while both edges fall inside the window
  if present[k] > 0.5 & t_refd > t_sel_rise
    let overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    let overlap_min = min(overlap_min, overlap)
    let overlap_max = max(overlap_max, overlap)
    let offset = (up_rise - t_refd) - (dn_rise - t_fbp)
    let offset_max = max(offset_max, abs(offset))
    if shifts[k] = 0 & closings[k] < 1500
      let offset_ps = 1e12 * offset
      let delay_ps = 1e12 * (up_rise - t_refd)
      let overlap_ps = 1e12 * overlap
      echo "pfd_offset_ps = $&offset_ps"
      echo "pfd_delay_ps = $&delay_ps"
      echo "pfd_overlap_ps = $&overlap_ps"
    end
  end

  * early reference: up from the window opening to the ring edge
  if shifts[k] = 730
    let start_ps = 1e12 * (up_rise - t_sel_rise)
    let end_ps = 1e12 * (up_fall - t_fbp)
    echo "pfd_early_up_after_sel_ps = $&start_ps"
    echo "pfd_early_up_end_after_fbp_ps = $&end_ps"
  end

  * long window over two ring edges: each output set once
  if closings[k] > 1500
    let second_pulses = 0
    if up_again > 0 | dn_again > 0
      let second_pulses = 1
    end
    echo "pfd_long_window_second_pulses = $&second_pulses"
  end

  * missing reference: dn from the ring edge to the window closing
  if present[k] < 0.5
    let start_ps = 1e12 * (dn_rise - t_fbp)
    let end_ps = 1e12 * (dn_fall - t_sel_fall)
    let peak = up_peak / vsup
    echo "pfd_missing_dn_after_fbp_ps = $&start_ps"
    echo "pfd_missing_dn_end_after_sel_ps = $&end_ps"
    echo "pfd_missing_up_peak_rel = $&peak"
  end

  destroy all
  let k = k + 1
end

* run two reference cycles aligned, for power, input charge and input edges
alter @vrefd_src[pwl] = [ 0 0 4.95n 0 5.05n $&vsup 11.2n $&vsup 11.3n 0 17.45n 0 17.55n $&vsup ]
alter @vsel_src[pwl] = [ 0 0 1.395n 0 1.495n $&vsup 2.955n $&vsup 3.055n 0 4.52n 0 4.62n $&vsup 6.08n $&vsup 6.18n 0 17.02n 0 17.12n $&vsup 18.58n $&vsup 18.68n 0 ]
tran 1p 20n 0 5p
let pfd_current = 0
meas tran pfd_current avg i(vsupply) from=7.5n to=20n
let sampler_current = 0
meas tran sampler_current avg i(vsampler_supply) from=7.5n to=20n
let pfd_uw = -1e6 * pfd_current * vsup
let sampler_uw = -1e6 * sampler_current * vsup
echo "pfd_power_uw = $&pfd_uw"
echo "sampler_power_uw = $&sampler_uw"
let q_pfd_refd = 0
meas tran q_pfd_refd integ i(vmeter_pfd_refd) from=17.3n to=17.8n
let q_sampler_refd = 0
meas tran q_sampler_refd integ i(vmeter_sampler_refd) from=17.3n to=17.8n
let q_pfd_fbp = 0
meas tran q_pfd_fbp integ i(vmeter_pfd_fbp) from=17.3n to=17.8n
let q_sampler_fbp = 0
meas tran q_sampler_fbp integ i(vmeter_sampler_fbp) from=17.3n to=17.8n
let c_pfd_refd = 1e15 * q_pfd_refd / vsup
let c_sampler_refd = 1e15 * q_sampler_refd / vsup
let c_pfd_fbp = 1e15 * q_pfd_fbp / vsup
let c_sampler_fbp = 1e15 * q_sampler_fbp / vsup
let c_refd = c_pfd_refd + c_sampler_refd
let c_fbp = c_pfd_fbp + c_sampler_fbp
let c_difference = c_refd - c_fbp
echo "pfd_cin_refd_ff = $&c_pfd_refd"
echo "pfd_cin_fbp_ff = $&c_pfd_fbp"
echo "sampler_cin_refd_ff = $&c_sampler_refd"
echo "sampler_cin_fbp_ff = $&c_sampler_fbp"
echo "cin_refd_total_ff = $&c_refd"
echo "cin_fbp_total_ff = $&c_fbp"
echo "cin_difference_ff = $&c_difference"
let edge_refd = -1
meas tran edge_refd trig v(refd_pfd) val=$&vlow rise=1 from=17n targ v(refd_pfd) val=$&vhigh rise=1 from=17n
let edge_fbp = -1
meas tran edge_fbp trig v(fbp_pfd) val=$&vlow rise=1 from=17n targ v(fbp_pfd) val=$&vhigh rise=1 from=17n
if edge_refd < 0 | edge_fbp < 0 | pfd_current = 0 | q_pfd_refd = 0 | q_pfd_fbp = 0
  let failed = failed + 1
end
let edge_refd_ps = 1e12 * edge_refd
let edge_fbp_ps = 1e12 * edge_fbp
echo "edge_refd_ps = $&edge_refd_ps"
echo "edge_fbp_ps = $&edge_fbp_ps"

* summary
let overlap_min_ps = 1e12 * overlap_min
let overlap_max_ps = 1e12 * overlap_max
let skew_max_ps = 1e12 * skew_max
let offset_max_ps = 1e12 * offset_max
echo "pfd_overlap_min_ps = $&overlap_min_ps"
echo "pfd_overlap_max_ps = $&overlap_max_ps"
echo "pfd_offset_max_ps = $&offset_max_ps"
echo "pfd_skew_max_ps = $&skew_max_ps"
echo "pfd_measure_failed = $&failed"
.endc
.end
