* wincomp block testbench
.include $ROOT/analog/wincomp.sp

.param period=12.5n scale={vdd/1.8}
.param high_tap={0.94*scale} low_tap={0.86*scale} inside={0.9*scale}
.param sweep1=661.25n sweep2={sweep1+28*period} sweep3={sweep2+28*period} sweep4={sweep3+28*period}
.param stop_time={sweep4+28*period}

* supplies
vsupply supply 0 {vdd}
vsense supply sense 0
rsupply sense vdd_block 0.5
vdrive drive 0 {vdd}

* clk80 from a kit inverter, pin current sensed
vclock clock_source 0 pulse(0 {vdd} 11.25n 100p 100p 6.15n {period})
xclock_driver clock_source 0 0 drive drive clk80 sky130_fd_sc_hd__inv_2
vclock_sense clk80 clk80_pin 0

* enables from kit inverters
vladder ladder_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xladder_driver ladder_source 0 0 drive drive ladder_en sky130_fd_sc_hd__inv_1
vcomp comp_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
xcomp_driver comp_source 0 0 drive drive comp_en sky130_fd_sc_hd__inv_1

* step vc through the off checks, a dwell inside the window, a dwell at the upper tap
* and four sweeps of 1 mV a clk80 cycle, changed on falling edges
bstair stair 0 v = time < 60n ? high_tap+0.06 : time < 100n ? low_tap-0.06 :
+ time < 411.25n ? inside : time < sweep1 ? high_tap :
+ time < sweep1+3*period ? high_tap-0.03 : time < sweep2 ? high_tap-0.012+1m*floor((time-sweep1-3*period)/period) :
+ time < sweep2+3*period ? high_tap+0.03 : time < sweep3 ? high_tap+0.012-1m*floor((time-sweep2-3*period)/period) :
+ time < sweep3+3*period ? low_tap+0.03 : time < sweep4 ? low_tap+0.012-1m*floor((time-sweep3-3*period)/period) :
+ time < sweep4+3*period ? low_tap-0.03 : low_tap-0.012+1m*floor(min(time-sweep4-3*period, 24.5*period)/period)

* loop capacitor node behind 10 kohm, so a kick stays on 2 pF for 20 ns
rstair stair vc 10k
xloop_cap vc 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* block with its loads
* The 1 pF on vmid stands for the preset switch, the pump reference and the bias input.
* The 15 fF on each tap stands for the loop capacitor's idle level mux and the wire to it.
xblock vc clk80_pin comp_en ladder_en vmid vlow vhigh above below vdd_block 0 wincomp
xvmid_load vmid 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cvlow_load vlow 0 15f
cvhigh_load vhigh 0 15f
xabove_flop clk80 above 0 0 drive drive above_q sky130_fd_sc_hd__dfxtp_1
xbelow_flop clk80 below 0 0 drive drive below_q sky130_fd_sc_hd__dfxtp_1

.save all @m.xblock.xtop_switch.msky130_fd_pr__pfet_01v8[id]
.options method=trap
.tran 10p {stop_time} 0 31p

.control
run
echo "wincomp bench: transient done, measuring"

* set every result to a bad value first
let vdd_v = -1
meas tran vdd_v find v(supply) at=1n
let half = vdd_v/2
let period = 12.5e-9
let sweep1 = 661.25e-9
let sweep2 = sweep1+28*period
let sweep3 = sweep2+28*period
let sweep4 = sweep3+28*period

* ladder and vmid settling into 1 pF
let t_ladder = -1
let vmid_final = -1
let settle_t = 1
meas tran t_ladder when v(ladder_en)=$&half rise=1
meas tran vmid_final find v(vmid) at=95n
let settle_err = abs(v(vmid)-vmid_final)*(time lt 95n)*(time gt t_ladder)
meas tran settle_t when settle_err=0.002 cross=last
let vmid_settle_ns = (settle_t-t_ladder)*1e9
let mid_v = -1
let taph_v = -1
let tapl_v = -1
meas tran mid_v find v(xblock.mid) at=95n
meas tran taph_v find v(vhigh) at=95n
meas tran tapl_v find v(vlow) at=95n
let vmid_offset_mv = (vmid_final-mid_v)*1e3
let tap_high_error_mv = (taph_v-0.94*vdd_v/1.8)*1e3
let tap_low_error_mv = (tapl_v-0.86*vdd_v/1.8)*1e3
let vmid_error_mv = (vmid_final-0.9*vdd_v/1.8)*1e3

* supply current in standby, with the comparators off, and running
let i_standby = -1
let i_comps_off = -1
let i_active = -1
let i_ladder = 1
meas tran i_standby avg i(vsense) from=5n to=18n
meas tran i_comps_off avg i(vsense) from=60n to=95n
meas tran i_active avg i(vsense) from=311.25n to=411.25n
meas tran i_ladder avg @m.xblock.xtop_switch.msky130_fd_pr__pfet_01v8[id] from=60n to=95n
let standby_na = i_standby*1e9
let power_comps_off_uw = i_comps_off*vdd_v*1e6
let power_uw = i_active*vdd_v*1e6
let ladder_ua = abs(i_ladder)*1e6

* clk80 pin load from the charge of one rising edge
let q_clock = -1
let t_clock = 1
meas tran t_clock when v(clk80)=$&half rise=20
let clock_from = t_clock-1n
let clock_to = t_clock+2n
meas tran q_clock integ i(vclock_sense) from=$&clock_from to=$&clock_to
let clk80_load_ff = q_clock/vdd_v*1e15

* outputs with comp_en low
let above_off_max = 9
let below_off_max = 9
meas tran above_off_max max v(above) from=30n to=60n
meas tran below_off_max max v(below) from=85n to=99n

* kickback over four decisions, inside the window and at the upper tap
let vc_in_max = 9
let vc_in_min = -9
let vc_th_max = 9
let vc_th_min = -9
meas tran vc_in_max max v(vc) from=361.25n to=411.25n
meas tran vc_in_min min v(vc) from=361.25n to=411.25n
meas tran vc_th_max max v(vc) from=611.25n to=661.25n
meas tran vc_th_min min v(vc) from=611.25n to=661.25n
let kick_vc_inside_mv = (vc_in_max-vc_in_min)*1e3
let kick_vc_threshold_mv = (vc_th_max-vc_th_min)*1e3
let taph_max = 9
let taph_min = -9
let tapl_max = 9
let tapl_min = -9
let vmid_max = 9
let vmid_min = -9
meas tran taph_max max v(vhigh) from=611.25n to=661.25n
meas tran taph_min min v(vhigh) from=611.25n to=661.25n
meas tran tapl_max max v(vlow) from=361.25n to=411.25n
meas tran tapl_min min v(vlow) from=361.25n to=411.25n
meas tran vmid_max max v(vmid) from=361.25n to=411.25n
meas tran vmid_min min v(vmid) from=361.25n to=411.25n
let kick_taph_mv = (taph_max-taph_min)*1e3
let kick_tapl_mv = (tapl_max-tapl_min)*1e3
let vmid_ripple_mv = (vmid_max-vmid_min)*1e3

* thresholds from the first flip of each sweep
let vc_up_high = 9
let vc_down_high = -9
let vc_down_low = -9
let vc_up_low = 9
let start1 = sweep1+3*period
let start2 = sweep2+3*period
let start3 = sweep3+3*period
let start4 = sweep4+3*period
meas tran vc_up_high find v(vc) when v(above)=$&half rise=1 td=$&start1
meas tran vc_down_high find v(vc) when v(above)=$&half fall=1 td=$&start2
meas tran vc_down_low find v(vc) when v(below)=$&half rise=1 td=$&start3
meas tran vc_up_low find v(vc) when v(below)=$&half fall=1 td=$&start4
let taph_sweep = 9
let tapl_sweep = 9
meas tran taph_sweep find v(vhigh) at=$&sweep2
meas tran tapl_sweep find v(vlow) at=$&sweep4
let threshold_high_v = (vc_up_high+vc_down_high)/2
let threshold_low_v = (vc_down_low+vc_up_low)/2
let offset_high_mv = (threshold_high_v-taph_sweep)*1e3
let offset_low_mv = (threshold_low_v-tapl_sweep)*1e3
let hysteresis_high_mv = (vc_up_high-vc_down_high-0.001)*1e3
let hysteresis_low_mv = (vc_up_low-vc_down_low-0.001)*1e3

* count flips after the first one in each sweep, which must be none
let t_flip1 = 1
let t_flip2 = 1
let t_flip3 = 1
let t_flip4 = 1
meas tran t_flip1 when v(above)=$&half rise=1 td=$&start1
meas tran t_flip2 when v(above)=$&half fall=1 td=$&start2
meas tran t_flip3 when v(below)=$&half rise=1 td=$&start3
meas tran t_flip4 when v(below)=$&half fall=1 td=$&start4
let from1 = t_flip1+1n
let from2 = t_flip2+1n
let from3 = t_flip3+1n
let from4 = t_flip4+1n
let to1 = sweep2-1n
let to2 = sweep3-1n
let to3 = sweep4-1n
let to4 = sweep4+28*period-1n
let after1 = 0
let after2 = 9
let after3 = 0
let after4 = 9
meas tran after1 min v(above) from=$&from1 to=$&to1
meas tran after2 max v(above) from=$&from2 to=$&to2
meas tran after3 min v(below) from=$&from3 to=$&to3
meas tran after4 max v(below) from=$&from4 to=$&to4
let chatter = (after1 lt half)+(after2 gt half)+(after3 lt half)+(after4 gt half)

echo "vmid_v = $&vmid_final"
echo "vmid_settle_ns = $&vmid_settle_ns"
echo "vmid_offset_mv = $&vmid_offset_mv"
echo "vmid_error_mv = $&vmid_error_mv"
echo "tap_high_error_mv = $&tap_high_error_mv"
echo "tap_low_error_mv = $&tap_low_error_mv"
echo "ladder_ua = $&ladder_ua"
echo "standby_na = $&standby_na"
echo "power_comps_off_uw = $&power_comps_off_uw"
echo "power_uw = $&power_uw"
echo "clk80_load_ff = $&clk80_load_ff"
echo "above_off_max_v = $&above_off_max"
echo "below_off_max_v = $&below_off_max"
echo "kick_vc_inside_mv = $&kick_vc_inside_mv"
echo "kick_vc_threshold_mv = $&kick_vc_threshold_mv"
echo "kick_taph_mv = $&kick_taph_mv"
echo "kick_tapl_mv = $&kick_tapl_mv"
echo "vmid_ripple_mv = $&vmid_ripple_mv"
echo "threshold_high_v = $&threshold_high_v"
echo "threshold_low_v = $&threshold_low_v"
echo "offset_high_mv = $&offset_high_mv"
echo "offset_low_mv = $&offset_low_mv"
echo "hysteresis_high_mv = $&hysteresis_high_mv"
echo "hysteresis_low_mv = $&hysteresis_low_mv"
echo "chatter = $&chatter"
.endc
.end
