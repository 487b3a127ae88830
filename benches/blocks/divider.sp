* divider bench
.include $ROOT/analog/divider.sp

* stimulus plan, in ckp periods counted from the first edge
.param per=1.5625n edge=60p
.param bit_a=0 bit_b=0 bit_c=0 bit_d=0
.param run_rise=4 run_fall=50 run_again=62
.param hold_one=1e7 hold_two=1.1e7 stop_high=1.2e7 stop_low=1.3e7 stop_cycles=1280
.func tick(j) {per/2 + (j-1)*per}

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vdrive vdrv 0 {vdd}
vlevel level 0 {vdd}

* ring phase before the holds
vphase phase 0 pulse(0 {vdd} {per/2-edge/2} {edge} {edge} {per/2-edge} {per})

* window holds of one period, as the ring held for the reference
vhold hold 0 pwl(0 0 {tick(hold_one)+per/4} 0 {tick(hold_one)+per/4+edge} {vdd}
+ {tick(hold_one+1)+per/4} {vdd} {tick(hold_one+1)+per/4+edge} 0
+ {tick(hold_two)+per/4} 0 {tick(hold_two)+per/4+edge} {vdd}
+ {tick(hold_two+1)+per/4} {vdd} {tick(hold_two+1)+per/4+edge} 0)

* long stops, ckp high inside a window, then ckp low while clk80 is high
vstophigh stophigh 0 pwl(0 0 {tick(stop_high)+per/4} 0 {tick(stop_high)+per/4+edge} {vdd}
+ {tick(stop_high+stop_cycles)+per/4} {vdd} {tick(stop_high+stop_cycles)+per/4+edge} 0)
vstoplowb stoplowb 0 pwl(0 {vdd} {tick(stop_low)+3*per/4} {vdd} {tick(stop_low)+3*per/4+edge} 0
+ {tick(stop_low+stop_cycles)+3*per/4} 0 {tick(stop_low+stop_cycles)+3*per/4+edge} {vdd})

* combine the stimulus into two complementary sources
* The max and min of the ramps keep the sources continuous, and both phases then
* pass identical kit inverter chains, so ckp and ckn switch together.
bphasep ckp_in 0 v = {vdd} - min(max(max(v(phase), v(hold)), v(stophigh)), v(stoplowb))
bphasen ckn_in 0 v = min(max(max(v(phase), v(hold)), v(stophigh)), v(stoplowb))

* drive ckp and ckn through kit inverters
xbufferp ckp_in 0 0 vdrv vdrv ckp_one sky130_fd_sc_hd__inv_2
xbuffern ckn_in 0 0 vdrv vdrv ckn_one sky130_fd_sc_hd__inv_2
xbufferp2 ckp_one 0 0 vdrv vdrv ckp_two sky130_fd_sc_hd__inv_2
xbuffern2 ckn_one 0 0 vdrv vdrv ckn_two sky130_fd_sc_hd__inv_2
xdrivep ckp_two 0 0 vdrv vdrv ckp_wire sky130_fd_sc_hd__inv_4
xdriven ckn_two 0 0 vdrv vdrv ckn_wire sky130_fd_sc_hd__inv_4
* wire from the ring buffers (estimate)
cwirep ckp_wire 0 5f
cwiren ckn_wire 0 5f
vckp ckp_wire ckp 0
vckn ckn_wire ckn 0

* run: up before edge 4, down after edge 50, up again before edge 62
vrunb runb 0 pwl(0 {vdd} {tick(run_rise)-per/4} {vdd} {tick(run_rise)-per/4+edge} 0
+ {tick(run_fall)+per/4} 0 {tick(run_fall)+per/4+edge} {vdd}
+ {tick(run_again)-per/4} {vdd} {tick(run_again)-per/4+edge} 0)
xrun runb 0 0 vdrv vdrv run sky130_fd_sc_hd__inv_1

* device under test
xdut ckp ckn run sel clk80 vdd 0 divider

* loads: one select input and the rest of the window nets as wire (estimate)
xselload sel 0 0 vdrv vdrv sel_out sky130_fd_sc_hd__inv_2
cselwire sel 0 20f
* loads: clock tree input of the logic and the clk80 nets as wire (estimate)
xclkload clk80 0 0 vdrv vdrv clk80_out sky130_fd_sc_hd__inv_2
cclkwire clk80 0 55f

* initial counter state, stage 3 and its output per flop
.ic v(xdut.qa)={bit_a*vdd} v(xdut.na)={(1-bit_a)*vdd}
.ic v(xdut.qb)={bit_b*vdd} v(xdut.nb)={(1-bit_b)*vdd}
.ic v(xdut.qc)={bit_c*vdd} v(xdut.nc)={(1-bit_c)*vdd}
.ic v(xdut.qd)={bit_d*vdd} v(xdut.nd)={(1-bit_d)*vdd}

.options method=trap
.control
let failed = 0

* three bands from state 0000
foreach mhz 640 400 1400
  let period = 1e-6 / $mhz
  alterparam per = $&period
  reset
  save v(ckp) v(ckn) v(sel) v(clk80) v(run) v(level) i(vsupply) i(vckp) i(vckn)
  save v(xdut.qa) v(xdut.qb) v(xdut.qc) v(xdut.qd)
  let tstop = 86 * period
  echo "divider: running $mhz MHz"
  tran 5p $&tstop 0 10p

  let vsup = v(level)[0]
  let vhalf = 0.5 * vsup
  let vlow = 0.1 * vsup
  let vhigh = 0.9 * vsup

  * ckp edges in order
  let edges = 84
  let ckr = vector(edges)
  let ckf = vector(edges)
  let k = 0
  while k < edges
    let n = k + 1
    let m.t = -1
    meas tran m.t when v(ckp)=$&vhalf rise=$&n
    let ckr[k] = m.t
    let m.t = -1
    meas tran m.t when v(ckp)=$&vhalf fall=$&n
    let ckf[k] = m.t
    let k = k + 1
  end
  if ckr[edges-1] < 0 | ckf[edges-1] < 0
    let failed = failed + 1
  end
  let tper = (ckr[76] - ckr[12]) / 64
  let ckf16 = ckf[16]
  let ckr12 = ckr[12]
  let ckr15 = ckr[15]
  let ckr18 = ckr[18]
  let ckr19 = ckr[19]
  let ckr21 = ckr[21]
  let ckr22 = ckr[22]
  let ckr25 = ckr[25]
  let ckr16 = ckr[16]
  let ckr20 = ckr[20]
  let ckr24 = ckr[24]
  let ckr44 = ckr[44]
  let ckr50 = ckr[50]

  * select launched by edges 17, 25, 33 and 57 (the last with run low)
  let sel_delay_max = -1
  let sel_delay_min = 1
  let sel_fall_max = -1
  let sel_width_min = 1e3
  let sel_width_max = -1
  foreach launch 17 25 33 57
    let t0 = ckr[$launch - 1]
    let m.r = -1
    meas tran m.r when v(sel)=$&vhalf rise=1 td=$&t0
    let m.f = -1
    meas tran m.f when v(sel)=$&vhalf fall=1 td=$&t0
    if m.r < 0 | m.f < 0
      let failed = failed + 1
    end
    let delay = m.r - t0
    let fall_delay = m.f - ckr[$launch]
    let width = (m.f - m.r) / tper
    if delay > sel_delay_max
      let sel_delay_max = delay
    end
    if delay < sel_delay_min
      let sel_delay_min = delay
    end
    if fall_delay > sel_fall_max
      let sel_fall_max = fall_delay
    end
    if width < sel_width_min
      let sel_width_min = width
    end
    if width > sel_width_max
      let sel_width_max = width
    end
  end

  * clk80 launched by edges 13 to 45, the select of edge 17 and the realignment after it
  let m.r1 = -1
  meas tran m.r1 when v(clk80)=$&vhalf rise=1 td=$&ckr12
  let m.f1 = -1
  meas tran m.f1 when v(clk80)=$&vhalf fall=1 td=$&ckr12
  let m.r2 = -1
  meas tran m.r2 when v(clk80)=$&vhalf rise=1 td=$&ckr20
  let m.r5 = -1
  meas tran m.r5 when v(clk80)=$&vhalf rise=1 td=$&ckr44
  let m.s = -1
  meas tran m.s when v(sel)=$&vhalf rise=1 td=$&ckr16
  if m.r1 < 0 | m.f1 < 0 | m.r2 < 0 | m.r5 < 0 | m.s < 0
    let failed = failed + 1
  end
  let ratio = (m.r5 - m.r1) / 4 / tper
  let duty_pct = 100 * (m.f1 - m.r1) / (m.r2 - m.r1)
  let after_sel = (m.r2 - m.s) / tper
  let after_realign = (m.r2 - ckf[16]) / tper

  * edges of sel and clk80 over four frames (no extra crossing allowed)
  let samples = length(time)
  let inside = (time gt ckr[12]) * (time lt ckr[44])
  let high = v(sel) gt vhalf
  let steps = high[1,samples-1] - high[0,samples-2]
  let sel_rises = mean((steps gt 0.5) * inside[1,samples-1]) * (samples - 1)
  let sel_falls = mean((steps lt -0.5) * inside[1,samples-1]) * (samples - 1)
  let high = v(clk80) gt vhalf
  let steps = high[1,samples-1] - high[0,samples-2]
  let clk_rises = mean((steps gt 0.5) * inside[1,samples-1]) * (samples - 1)
  let clk_falls = mean((steps lt -0.5) * inside[1,samples-1]) * (samples - 1)

  * glitches inside settled phases, away from the edges of sel and clk80
  let m.sf = -1
  meas tran m.sf when v(sel)=$&vhalf fall=1 td=$&m.s
  let m.s2 = -1
  meas tran m.s2 when v(sel)=$&vhalf rise=1 td=$&m.sf
  let m.f2 = -1
  meas tran m.f2 when v(clk80)=$&vhalf fall=1 td=$&m.r2
  let m.r3 = -1
  meas tran m.r3 when v(clk80)=$&vhalf rise=1 td=$&m.f2
  if m.sf < 0 | m.s2 < 0 | m.f2 < 0 | m.r3 < 0
    let failed = failed + 1
  end
  let t0 = m.s + tper / 3
  let t1 = m.sf - tper / 6
  let m.a = -100
  meas tran m.a min v(sel) from=$&t0 to=$&t1
  let t0 = m.sf + tper / 3
  let t1 = m.s2 - tper / 6
  let m.b = -100
  meas tran m.b max v(sel) from=$&t0 to=$&t1
  let t0 = m.r2 + tper
  let t1 = m.f2 - tper / 2
  let m.c = -100
  meas tran m.c min v(clk80) from=$&t0 to=$&t1
  let t0 = m.f2 + tper
  let t1 = m.r3 - tper / 2
  let m.d = -100
  meas tran m.d max v(clk80) from=$&t0 to=$&t1
  let m.e = -100
  meas tran m.e min v(xdut.qd) from=$&ckr12 to=$&ckr15
  let m.f = -100
  meas tran m.f max v(xdut.qd) from=$&ckr16 to=$&ckr19
  let m.g = -100
  meas tran m.g min v(xdut.qb) from=$&ckr18 to=$&ckr21
  let m.h = -100
  meas tran m.h max v(xdut.qb) from=$&ckr22 to=$&ckr25
  if m.a < -50 | m.b < -50 | m.c < -50 | m.d < -50 | m.e < -50 | m.f < -50 | m.g < -50 | m.h < -50
    let failed = failed + 1
  end
  let counter_glitch_mv = 1e3 * (vsup - m.e)
  if m.f > vsup - m.e
    let counter_glitch_mv = 1e3 * m.f
  end
  if vsup - m.g > counter_glitch_mv / 1e3
    let counter_glitch_mv = 1e3 * (vsup - m.g)
  end
  if m.h > counter_glitch_mv / 1e3
    let counter_glitch_mv = 1e3 * m.h
  end
  let sel_glitch_mv = 1e3 * (vsup - m.a)
  if m.b > vsup - m.a
    let sel_glitch_mv = 1e3 * m.b
  end
  let clk_glitch_mv = 1e3 * (vsup - m.c)
  if m.d > vsup - m.c
    let clk_glitch_mv = 1e3 * m.d
  end

  * run gating: up before edge 4 (sampled on d rising at edge 4), down after edge 50,
  * up again before edge 62 (sampled at edge 68)
  let m.u1 = -1
  meas tran m.u1 when v(run)=$&vhalf rise=1
  let m.d1 = -1
  meas tran m.d1 when v(run)=$&vhalf fall=1
  let m.u2 = -1
  meas tran m.u2 when v(run)=$&vhalf rise=2
  let m.c1 = -1
  meas tran m.c1 when v(clk80)=$&vhalf rise=1 td=$&m.u1
  let m.e1 = -1
  meas tran m.e1 when v(clk80)=$&vhalf fall=1 td=$&m.c1
  let m.c2 = -1
  meas tran m.c2 when v(clk80)=$&vhalf rise=1 td=$&m.u2
  let m.e2 = -1
  meas tran m.e2 when v(clk80)=$&vhalf fall=1 td=$&m.c2
  let m.k = -100
  meas tran m.k max v(clk80) from=$&ckr50 to=$&m.u2
  if m.u1 < 0 | m.d1 < 0 | m.u2 < 0 | m.c1 < 0 | m.e1 < 0 | m.c2 < 0 | m.e2 < 0 | m.k < -50
    let failed = failed + 1
  end
  let run_early = (m.c1 - m.u1) / tper
  let run_late = (m.c2 - m.u2) / tper
  let first_high = (m.e1 - m.c1) / tper
  if m.e2 - m.c2 < m.e1 - m.c1
    let first_high = (m.e2 - m.c2) / tper
  end
  let clk_run_low_mv = 1e3 * m.k

  * supply current over four frames with clk80 running
  let m.i = 1
  meas tran m.i avg i(vsupply) from=$&ckr12 to=$&ckr44
  let power_mw = -1e3 * m.i * vsup

  * pin loads from the charge of one edge, and the driven ckp edge
  let t0 = ckr[19] - tper / 4
  let t1 = ckr[19] + tper / 4
  let m.q = 1
  meas tran m.q integ i(vckp) from=$&t0 to=$&t1
  let ckp_load_ff = 1e15 * m.q / vsup
  let t0 = ckf[19] - tper / 4
  let t1 = ckf[19] + tper / 4
  let m.q = 1
  meas tran m.q integ i(vckn) from=$&t0 to=$&t1
  let ckn_load_ff = 1e15 * m.q / vsup
  let m.w = -1
  meas tran m.w trig v(ckp) val=$&vlow rise=20 targ v(ckp) val=$&vhigh rise=20
  let ckp_rise_ps = 1e12 * m.w
  let m.w = -1
  meas tran m.w trig v(ckp) val=$&vhigh fall=20 targ v(ckp) val=$&vlow fall=20
  let ckp_fall_ps = 1e12 * m.w
  let m.w = -1
  meas tran m.w trig v(ckp) val=$&vhalf rise=20 targ v(ckn) val=$&vhalf fall=20
  let skew_ps = 1e12 * m.w

  let sel_delay_max_ps = 1e12 * sel_delay_max
  let sel_delay_min_ps = 1e12 * sel_delay_min
  let sel_fall_ps = 1e12 * sel_fall_max
  echo "divider_ratio_$mhz = $&ratio"
  echo "divider_sel_delay_max_ps_$mhz = $&sel_delay_max_ps"
  echo "divider_sel_delay_min_ps_$mhz = $&sel_delay_min_ps"
  echo "divider_sel_fall_delay_ps_$mhz = $&sel_fall_ps"
  echo "divider_sel_width_min_cycles_$mhz = $&sel_width_min"
  echo "divider_sel_width_max_cycles_$mhz = $&sel_width_max"
  echo "divider_clk80_after_sel_cycles_$mhz = $&after_sel"
  echo "divider_clk80_after_realign_cycles_$mhz = $&after_realign"
  echo "divider_clk80_duty_pct_$mhz = $&duty_pct"
  echo "divider_sel_rises_4frames_$mhz = $&sel_rises"
  echo "divider_sel_falls_4frames_$mhz = $&sel_falls"
  echo "divider_clk80_rises_4frames_$mhz = $&clk_rises"
  echo "divider_clk80_falls_4frames_$mhz = $&clk_falls"
  echo "divider_sel_glitch_mv_$mhz = $&sel_glitch_mv"
  echo "divider_counter_glitch_mv_$mhz = $&counter_glitch_mv"
  echo "divider_clk80_glitch_mv_$mhz = $&clk_glitch_mv"
  echo "divider_run_to_clk80_early_cycles_$mhz = $&run_early"
  echo "divider_run_to_clk80_late_cycles_$mhz = $&run_late"
  echo "divider_clk80_first_high_cycles_$mhz = $&first_high"
  echo "divider_clk80_run_low_peak_mv_$mhz = $&clk_run_low_mv"
  echo "divider_power_mw_$mhz = $&power_mw"
  echo "divider_ckp_load_ff_$mhz = $&ckp_load_ff"
  echo "divider_ckn_load_ff_$mhz = $&ckn_load_ff"
  echo "divider_ckp_rise_ps_$mhz = $&ckp_rise_ps"
  echo "divider_ckp_fall_ps_$mhz = $&ckp_fall_ps"
  echo "divider_ckn_skew_ps_$mhz = $&skew_ps"
  destroy all
end

* forced states off the Johnson sequence, run rising just after the first edge
let period = 1.5625n
alterparam per = 1.5625n
alterparam run_rise = 1
alterparam run_fall = 1e7
alterparam run_again = 1.1e7
foreach state 1010 1101 0010 1001
  let code = $state
  let ba = floor(code / 1000)
  let bb = floor(code / 100) - 10 * floor(code / 1000)
  let bc = floor(code / 10) - 10 * floor(code / 100)
  let bd = code - 10 * floor(code / 10)
  alterparam bit_a = $&ba
  alterparam bit_b = $&bb
  alterparam bit_c = $&bc
  alterparam bit_d = $&bd
  reset
  save v(ckp) v(ckn) v(sel) v(clk80) v(run) v(level) i(vsupply) i(vckp) i(vckn)
  save v(xdut.qa) v(xdut.qb) v(xdut.qc) v(xdut.qd)
  let tstop = 44 * period
  echo "divider: forced state $state"
  tran 5p $&tstop 0 31p
  let vsup = v(level)[0]
  let vhalf = 0.5 * vsup

  * sample the counter late in each cycle, the last state off the sequence sets the count
  let corrected = 0
  let k = 0
  while k < 21
    let t0 = period / 2 + (k - 1) * period + 0.85 * period
    let m.a = -100
    meas tran m.a find v(xdut.qa) at=$&t0
    let m.b = -100
    meas tran m.b find v(xdut.qb) at=$&t0
    let m.c = -100
    meas tran m.c find v(xdut.qc) at=$&t0
    let m.d = -100
    meas tran m.d find v(xdut.qd) at=$&t0
    if m.a < -50 | m.b < -50 | m.c < -50 | m.d < -50
      let failed = failed + 1
    end
    let a = m.a gt vhalf
    let b = m.b gt vhalf
    let c = m.c gt vhalf
    let d = m.d gt vhalf
    let turns = abs(a - b) + abs(b - c) + abs(c - d)
    if turns > 1
      let corrected = k + 1
    end
    let k = k + 1
  end

  * clk80 start after run and its first pulses
  let m.u = -1
  meas tran m.u when v(run)=$&vhalf rise=1
  let m.r = -1
  meas tran m.r when v(clk80)=$&vhalf rise=1 td=$&m.u
  if m.u < 0 | m.r < 0
    let failed = failed + 1
  end
  let start = (m.r - m.u) / period
  let high_min = 1e3
  let low_min = 1e3
  let k = 0
  while k < 3
    let m.f = -1
    meas tran m.f when v(clk80)=$&vhalf fall=1 td=$&m.r
    let m.n = -1
    meas tran m.n when v(clk80)=$&vhalf rise=1 td=$&m.f
    if m.f < 0 | m.n < 0
      let failed = failed + 1
    end
    if (m.f - m.r) / period < high_min
      let high_min = (m.f - m.r) / period
    end
    if (m.n - m.f) / period < low_min
      let low_min = (m.n - m.f) / period
    end
    let m.r = m.n
    let k = k + 1
  end
  echo "divider_correct_cycles_$state = $&corrected"
  echo "divider_start_cycles_$state = $&start"
  echo "divider_start_high_min_cycles_$state = $&high_min"
  echo "divider_start_low_min_cycles_$state = $&low_min"
  destroy all
end

* stops from state 0000: one-period holds in the windows of edges 25 and 34 (grid),
* ckp high for 2 us from the window of edge 51, ckp low for 2 us after edge 1336
alterparam bit_a = 0
alterparam bit_b = 0
alterparam bit_c = 0
alterparam bit_d = 0
alterparam hold_one = 25
alterparam hold_two = 34
alterparam stop_high = 51
alterparam stop_low = 1336
reset
save v(ckp) v(ckn) v(sel) v(clk80) v(run) v(level) i(vsupply) i(vckp) i(vckn)
save v(xdut.qa) v(xdut.qb) v(xdut.qc) v(xdut.qd)
let stop_cycles = 1280
let tstop = (2645 + 0.5) * period
echo "divider: stops of 2 us in each phase"
tran 5p $&tstop 0 31p
let vsup = v(level)[0]
let vhalf = 0.5 * vsup

* levels held through each stop
let t0 = period / 2 + 51 * period
let t1 = period / 2 + 1330 * period
let m.a = -100
meas tran m.a min v(sel) from=$&t0 to=$&t1
let m.b = -100
meas tran m.b max v(clk80) from=$&t0 to=$&t1
let t0 = period / 2 + 1336 * period
let t1 = period / 2 + 2615.5 * period
let m.c = -100
meas tran m.c min v(clk80) from=$&t0 to=$&t1
let m.d = -100
meas tran m.d max v(sel) from=$&t0 to=$&t1
if m.a < -50 | m.b < -50 | m.c < -50 | m.d < -50
  let failed = failed + 1
end

* select launched by the grid edges that follow the holds and both stops
let delay_max = -1
let delay_min = 1
foreach launch 34 43 51 2619 2627 2635
  let t0 = period / 2 + ($launch - 1.25) * period
  let m.k = -1
  meas tran m.k when v(ckp)=$&vhalf rise=1 td=$&t0
  let m.s = -1
  meas tran m.s when v(sel)=$&vhalf rise=1 td=$&t0
  if m.k < 0 | m.s < 0
    let failed = failed + 1
  end
  if m.s - m.k > delay_max
    let delay_max = m.s - m.k
  end
  if m.s - m.k < delay_min
    let delay_min = m.s - m.k
  end
end

* clk80 pulses from the end of the first stop, none shorter than four periods
let m.r = -1
let t0 = period / 2 + 1331 * period
meas tran m.r when v(clk80)=$&vhalf rise=1 td=$&t0
if m.r < 0
  let failed = failed + 1
end
let high_min = 1e3
let low_min = 1e3
let k = 0
while k < 3
  let m.f = -1
  meas tran m.f when v(clk80)=$&vhalf fall=1 td=$&m.r
  let m.n = -1
  meas tran m.n when v(clk80)=$&vhalf rise=1 td=$&m.f
  if m.f < 0 | m.n < 0
    let failed = failed + 1
  end
  if (m.f - m.r) / period < high_min
    let high_min = (m.f - m.r) / period
  end
  if (m.n - m.f) / period < low_min
    let low_min = (m.n - m.f) / period
  end
  let m.r = m.n
  let k = k + 1
end
let samples = length(time)
let inside = time gt t0
let high = v(clk80) gt vhalf
let steps = high[1,samples-1] - high[0,samples-2]
let clk_rises = mean((steps gt 0.5) * inside[1,samples-1]) * (samples - 1)

let delay_max_ps = 1e12 * delay_max
let delay_min_ps = 1e12 * delay_min
echo "divider_stop_high_sel_min_v = $&m.a"
echo "divider_stop_high_clk80_max_v = $&m.b"
echo "divider_stop_low_clk80_min_v = $&m.c"
echo "divider_stop_low_sel_max_v = $&m.d"
echo "divider_stop_sel_delay_max_ps = $&delay_max_ps"
echo "divider_stop_sel_delay_min_ps = $&delay_min_ps"
echo "divider_stop_clk80_high_min_cycles = $&high_min"
echo "divider_stop_clk80_low_min_cycles = $&low_min"
echo "divider_stop_clk80_rises = $&clk_rises"
echo "divider_measure_failed = $&failed"
.endc
.end
