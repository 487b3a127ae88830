* sampling flop bench
* may_fail: t_ring_grant t_ref_grant
.include $ROOT/analog/pfd.sp
.include $ROOT/analog/sampler.sp

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vpfd_supply pfd_supply 0 {vdd}
rpfd_supply pfd_supply pfd_vdd 0.5
vdrive vdrv 0 {vdd}
vlevel level 0 {vdd}

* ring edge: 640 MHz, edges at 1.875 ns (preset) and 5 ns (decision)
vfbp_src fbp_src 0 pulse(0 {vdd} 0.2625n 100p 100p 0.68125n 1.5625n)
xfbp_drv fbp_src 0 0 vdrv vdrv fbp sky130_fd_sc_hd__buf_8
* wire from the ring replica (estimate)
cfbp_wire fbp 0 15f

* reference restart edges, placed by the control loop below
vrefd_src refd_src 0 pwl(0 0 4.95n 0 5.05n {vdd})
xrefd_drv refd_src 0 0 vdrv vdrv refd sky130_fd_sc_hd__buf_8
* wire from the ring replica (estimate)
crefd_wire refd 0 15f

* select window around the decision edge
vsel_src sel_src 0 pwl(0 0 1.395n 0 1.495n {vdd} 2.955n {vdd} 3.055n 0 4.52n 0 4.62n {vdd} 6.08n {vdd} 6.18n 0)
xsel_drv sel_src 0 0 vdrv vdrv sel sky130_fd_sc_hd__buf_2
* wire from the divider (estimate)
csel_wire sel 0 10f

* sampler under test, and the detector that shares its inputs
xdut refd fbp early vdd 0 sampler
xpfd refd fbp sel pfd_vdd up upb dn dnb pfd_vdd 0 pfd
cup up 0 8f
cupb upb 0 8f
cdn dn 0 8f
cdnb dnb 0 8f

* synchroniser flop of the logic, and its wire (estimate)
xsync sync_clk early 0 0 vdrv vdrv early_sync sky130_fd_sc_hd__dfxtp_1
vsync_clk sync_clk 0 0
cearly_wire early 0 5f

.options method=trap
.control
let vsup = @vlevel[dc]
let vhalf = 0.5 * vsup

* list the cases: e = t(fbp) - t(refd) in ps, ascending
compose shifts values (-700) (-400) (-100) (-30) (-20) (-10) (-8) (-6) (-5) (-4) (-3) (-2) (-1) (-0.2) 0.2 1 2 3 4 5 6 8 10 20 30 100 400 600
let cases = length(shifts)

let failed = 0
let invalid = 0
let flips = 0
let wrong_far = 0
let last_early = 1
let last_e = -1
let crossing = 1
let resolve_1ps = -1
let settle_1ps = -1
let k = 0
foreach tag m700 m400 m100 m30 m20 m10 m8 m6 m5 m4 m3 m2 m1 m02 p02 p1 p2 p3 p4 p5 p6 p8 p10 p20 p30 p100 p400 p600
  * preset early to the opposite answer with an edge 400 ps away from the 1.875 ns ring edge
  let shift = 1e-12 * shifts[k]
  let preset = 1.875n - 400p
  if shifts[k] > 0
    let preset = 1.875n + 400p
  end
  let preset_on = preset - 50p
  let preset_high = preset + 50p
  let preset_off = preset + 1.2n
  let preset_low = preset_off + 100p
  let refd_on = 5n - shift - 50p
  let refd_high = refd_on + 100p
  alter @vrefd_src[pwl] = [ 0 0 $&preset_on 0 $&preset_high $&vsup $&preset_off $&vsup $&preset_low 0 $&refd_on 0 $&refd_high $&vsup ]
  tran 1p 8n 0 5p

  * read the decision and how it settled
  let t_refd = -1
  meas tran t_refd when v(refd)=$&vhalf rise=2
  let t_fbp = -1
  meas tran t_fbp when v(fbp)=$&vhalf rise=1 from=4.8n
  let early_before = -1
  meas tran early_before find v(early) at=4.6n
  let early_after = -1
  meas tran early_after find v(early) at=7.9n
  let t_early = 1
  meas tran t_early when v(early)=$&vhalf cross=1 from=4.6n
  let t_ring_grant = 1
  meas tran t_ring_grant when v(xdut.ring_grant)=$&vhalf rise=1 from=4.8n
  let t_ref_grant = 1
  meas tran t_ref_grant when v(xdut.ref_grant)=$&vhalf rise=1 from=4.8n
  if t_refd < 0 | t_fbp < 0 | early_before < -0.5 | early_after < -0.5
    let failed = failed + 1
  end

  * count a level that is not a clean logic level, a missed flip, or a wrong far answer
  let decision = 0
  if early_after > vhalf
    let decision = 1
  end
  if abs(early_after - decision * vsup) > 0.1 * vsup | abs(early_before - (1 - decision) * vsup) > 0.1 * vsup
    let invalid = invalid + 1
  end
  let e_pins = t_fbp - t_refd
  if abs(shifts[k]) > 50 & decision = 1 & shifts[k] > 0
    let wrong_far = wrong_far + 1
  end
  if abs(shifts[k]) > 50 & decision = 0 & shifts[k] < 0
    let wrong_far = wrong_far + 1
  end
  if decision <> last_early
    let flips = flips + 1
    let crossing = 0.5 * (e_pins + last_e)
  end
  let last_early = decision
  let last_e = e_pins
  let e_ps = 1e12 * e_pins
  let grant_ps = 1e12 * (min(t_ring_grant, t_ref_grant) - t_refd)
  let settle_ps = 1e12 * (t_early - t_refd)
  echo "sampler_e_ps_$tag = $&e_ps"
  echo "sampler_early_$tag = $&decision"
  echo "sampler_grant_ps_$tag = $&grant_ps"
  echo "sampler_settle_ps_$tag = $&settle_ps"

  destroy all
  let k = k + 1
end

* summary
let crossing_ps = 1e12 * crossing
echo "sampler_crossing_ps = $&crossing_ps"
echo "sampler_flips = $&flips"
echo "sampler_wrong_far = $&wrong_far"
echo "sampler_invalid_levels = $&invalid"
echo "sampler_measure_failed = $&failed"
.endc
.end
