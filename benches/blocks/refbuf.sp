* reference buffer bench
.include $ROOT/analog/refbuf.sp

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vdrive vdrv 0 {vdd}
vlevel level 0 {vdd}

* reference pin: 50 ohm source, 200 ps edges (10-90), 0.5 pF pad
vreference source 0 pulse(0 {vdd} 2n 250p 250p 6n 12.5n)
rsource source ref_in 50
cpad ref_in 0 0.5p

* stop: low for eight cycles, then high
vstop stop_src 0 pwl(0 0 100n 0 100.2n {vdd})
xstop stop_src 0 0 vdrv vdrv stop sky130_fd_sc_hd__buf_2

* device under test
xdut ref_in stop ref refb vdd 0 refbuf

* loads: latch, replicas, Gray counter clock and wire (estimate)
cref ref 0 40f
* loads: latch complement and wire (estimate)
crefb refb 0 20f

* threshold probe: a second buffer on a slow triangle
vprobe probe_in 0 pwl(0 0 150n 0 175n {vdd} 200n 0)
vprobe_supply probe_vdd 0 {vdd}
xprobe probe_in 0 probe_ref probe_refb probe_vdd 0 refbuf
* probe load (estimate)
cprobe probe_ref 0 40f

.options method=trap
.control
tran 2p 200n 0 5p

* set the measure levels
let vsup = v(level)[0]
let vhalf = 0.5 * vsup
let vlow = 0.1 * vsup
let vhigh = 0.9 * vsup

* check that every delay and edge measure ran
let failed = 0

* measure delay and edges in the fifth cycle
let window = 50n
let delay_rise = -1
meas tran delay_rise trig v(ref_in) val=$&vhalf rise=1 from=$&window targ v(ref) val=$&vhalf rise=1 from=$&window
let delay_fall = -1
meas tran delay_fall trig v(ref_in) val=$&vhalf fall=1 from=$&window targ v(ref) val=$&vhalf fall=1 from=$&window
let ref_rise = -1
meas tran ref_rise trig v(ref) val=$&vlow rise=1 from=$&window targ v(ref) val=$&vhigh rise=1 from=$&window
let ref_fall = -1
meas tran ref_fall trig v(ref) val=$&vhigh fall=1 from=$&window targ v(ref) val=$&vlow fall=1 from=$&window
let refb_rise = -1
meas tran refb_rise trig v(refb) val=$&vlow rise=1 from=$&window targ v(refb) val=$&vhigh rise=1 from=$&window
let refb_fall = -1
meas tran refb_fall trig v(refb) val=$&vhigh fall=1 from=$&window targ v(refb) val=$&vlow fall=1 from=$&window
let skew_rise = -1
meas tran skew_rise trig v(ref) val=$&vhalf rise=1 from=$&window targ v(refb) val=$&vhalf fall=1 from=$&window
let skew_fall = -1
meas tran skew_fall trig v(ref) val=$&vhalf fall=1 from=$&window targ v(refb) val=$&vhalf rise=1 from=$&window
if delay_rise < 0 | delay_fall < 0 | ref_rise < 0 | ref_fall < 0 | refb_rise < 0 | refb_fall < 0
  let failed = 1
end

* read the probe thresholds
let threshold_rise = -1
meas tran threshold_rise find v(probe_in) when v(probe_ref)=$&vhalf rise=1
let threshold_fall = -1
meas tran threshold_fall find v(probe_in) when v(probe_ref)=$&vhalf fall=1
if threshold_rise < 0 | threshold_fall < 0
  let failed = 1
end

* count ref and refb edges while running (eight reference edges from 0 to 100 ns)
let samples = length(time)
let high = (v(ref) gt vhalf) * (time le 100n)
let steps = high[1,samples-1] - high[0,samples-2]
let ref_edges = mean(steps gt 0.5) * (samples - 1)
let highb = (v(refb) lt vhalf) * (time le 100n)
let stepsb = highb[1,samples-1] - highb[0,samples-2]
let refb_edges = mean(stepsb gt 0.5) * (samples - 1)

* check that nothing toggles while stopped
let stopped_ref_max = -1
meas tran stopped_ref_max max v(ref) from=110n to=150n
let stopped_refb_min = -1
meas tran stopped_refb_min min v(refb) from=110n to=150n

* average the power over four cycles running and four stopped
let running_current = 0
meas tran running_current avg i(vsupply) from=40n to=90n
let stopped_current = 0
meas tran stopped_current avg i(vsupply) from=110n to=160n
if stopped_ref_max < 0 | stopped_refb_min < 0 | running_current = 0 | stopped_current = 0
  let failed = 1
end
let power_running_uw = -1e6 * running_current * vsup
let power_stopped_uw = -1e6 * stopped_current * vsup

* print the figures
echo "refbuf_threshold_rise_v = $&threshold_rise"
echo "refbuf_threshold_fall_v = $&threshold_fall"
let delay_rise_ps = 1e12 * delay_rise
let delay_fall_ps = 1e12 * delay_fall
let ref_rise_ps = 1e12 * ref_rise
let ref_fall_ps = 1e12 * ref_fall
let refb_rise_ps = 1e12 * refb_rise
let refb_fall_ps = 1e12 * refb_fall
let skew_rise_ps = 1e12 * skew_rise
let skew_fall_ps = 1e12 * skew_fall
echo "refbuf_delay_rise_ps = $&delay_rise_ps"
echo "refbuf_delay_fall_ps = $&delay_fall_ps"
echo "refbuf_ref_rise_ps = $&ref_rise_ps"
echo "refbuf_ref_fall_ps = $&ref_fall_ps"
echo "refbuf_refb_rise_ps = $&refb_rise_ps"
echo "refbuf_refb_fall_ps = $&refb_fall_ps"
echo "refbuf_skew_rise_ps = $&skew_rise_ps"
echo "refbuf_skew_fall_ps = $&skew_fall_ps"
echo "refbuf_ref_edges = $&ref_edges"
echo "refbuf_refb_edges = $&refb_edges"
echo "refbuf_stopped_ref_max_v = $&stopped_ref_max"
echo "refbuf_stopped_refb_min_v = $&stopped_refb_min"
echo "refbuf_power_running_uw = $&power_running_uw"
echo "refbuf_power_stopped_uw = $&power_stopped_uw"
echo "refbuf_measure_failed = $&failed"
.endc
.end
