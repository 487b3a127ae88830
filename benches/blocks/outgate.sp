* outgate block testbench
* may_fail: t_up t_down t_cross
.include $ROOT/analog/outgate.sp

.param period=1.5625n

* supplies
vsupply supply 0 {vdd}
vsense supply sense 0
rsupply sense vdd_gate 0.5
vdrive drive 0 {vdd}

* ckp and ckn from kit inverters, pin currents sensed
vckp_source ckp_source 0 pulse({vdd} 0 {period/2} 20p 20p {period/2-20p} {period})
vckn_source ckn_source 0 pulse(0 {vdd} {period/2} 20p 20p {period/2-20p} {period})
xckp_driver ckp_source 0 0 drive drive ckp sky130_fd_sc_hd__clkinv_2
xckn_driver ckn_source 0 0 drive drive ckn sky130_fd_sc_hd__clkinv_2
* estimated wire load of each clock net
cckp_wire ckp 0 4f
cckn_wire ckn 0 4f
vckp_sense ckp ckp_pin 0
vckn_sense ckn ckn_pin 0

* out_en opens and closes at eight phases, then run falls and rises at eight phases
* The kit drivers invert, so each source is the complement of its pin.
vout_en out_en_source 0 pwl(0.0000n {vdd} 5.1562n {vdd} 5.1762n 0 47.3438n 0
+ 47.3638n {vdd} 50.7812n {vdd} 50.8013n 0 60.1562n 0
+ 60.1763n {vdd} 69.7266n {vdd} 69.7466n 0 79.1016n 0
+ 79.1216n {vdd} 88.6719n {vdd} 88.6919n 0 98.0469n 0
+ 98.0669n {vdd} 107.6172n {vdd} 107.6372n 0 116.9922n 0
+ 117.0122n {vdd} 126.5625n {vdd} 126.5825n 0 135.9375n 0
+ 135.9575n {vdd} 145.5078n {vdd} 145.5278n 0 154.8828n 0
+ 154.9028n {vdd} 164.4531n {vdd} 164.4731n 0 173.8281n 0
+ 173.8481n {vdd} 183.3984n {vdd} 183.4184n 0 192.7734n 0
+ 192.7934n {vdd} 200.4688n {vdd} 200.4888n 0 350.4688n 0
+ 350.4887n {vdd})
vrun run_source 0 pwl(0.0000n 0 203.9062n 0 203.9263n {vdd} 213.2812n {vdd}
+ 213.3013n 0 222.8516n 0 222.8716n {vdd} 232.2266n {vdd}
+ 232.2466n 0 241.7969n 0 241.8169n {vdd} 251.1719n {vdd}
+ 251.1919n 0 260.7422n 0 260.7622n {vdd} 270.1172n {vdd}
+ 270.1372n 0 279.6875n 0 279.7075n {vdd} 289.0625n {vdd}
+ 289.0825n 0 298.6328n 0 298.6528n {vdd} 308.0078n {vdd}
+ 308.0278n 0 317.5781n 0 317.5981n {vdd} 326.9531n {vdd}
+ 326.9731n 0 336.5234n 0 336.5434n {vdd} 345.8984n {vdd}
+ 345.9184n 0)
xout_en_driver out_en_source 0 0 drive drive out_en sky130_fd_sc_hd__inv_1
xrun_driver run_source 0 0 drive drive run sky130_fd_sc_hd__inv_1

* block with a 1 pF load
xblock ckp_pin ckn_pin out_en run clk_out vdd_gate 0 outgate
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.options method=trap
.tran 5p {228*period} 0 20p

.control
run
echo "outgate bench: transient done, measuring"

* set every result to a bad value first
let vdd_v = -1
meas tran vdd_v find v(supply) at=1n
let half = vdd_v/2
let low10 = 0.1*vdd_v
let high90 = 0.9*vdd_v
let period = 1.5625e-9

* input edges and duty of ckp
let ckp_rise_ps = -1
let ckp_fall_ps = -1
meas tran ckp_rise trig v(ckp) val=$&low10 rise=12 targ v(ckp) val=$&high90 rise=12
meas tran ckp_fall trig v(ckp) val=$&high90 fall=12 targ v(ckp) val=$&low10 fall=12
let ckp_rise_ps = ckp_rise*1e12
let ckp_fall_ps = ckp_fall*1e12
let ckp_up = 0
let ckp_down = 0
meas tran ckp_up when v(ckp)=$&half rise=12
meas tran ckp_down when v(ckp)=$&half fall=12
let ckp_duty_pct = (ckp_down-ckp_up)/period*100

* steady output pulse number 12 with the gate open
let out_up = 0
let out_down = 0
let out_next = 0
meas tran out_up when v(clk_out)=$&half rise=12
meas tran out_down when v(clk_out)=$&half fall=12
meas tran out_next when v(clk_out)=$&half rise=13
let duty_pct = (out_down-out_up)/(out_next-out_up)*100
let out_period_ns = (out_next-out_up)*1e9
let duty_shift_pct = duty_pct-ckp_duty_pct
let search_from = out_up-1.2n
let ckp_before = 0
meas tran ckp_before when v(ckp)=$&half rise=1 td=$&search_from
let delay_rise_ps = (out_up-ckp_before)*1e12
let search_from = out_down-1.2n
let ckp_before = 0
meas tran ckp_before when v(ckp)=$&half fall=1 td=$&search_from
let delay_fall_ps = (out_down-ckp_before)*1e12
let rise_ps = -1
let fall_ps = -1
meas tran out_rise trig v(clk_out) val=$&low10 rise=12 targ v(clk_out) val=$&high90 rise=12
meas tran out_fall trig v(clk_out) val=$&high90 fall=12 targ v(clk_out) val=$&low10 fall=12
let rise_ps = out_rise*1e12
let fall_ps = out_fall*1e12

* power over eight periods, buffer and load included
let i_block = -1
let power_to = out_up+8*period
meas tran i_block avg i(vsense) from=$&out_up to=$&power_to
let power_mw = i_block*vdd_v*1e3

* input load from the charge of one edge of each clock
let q_ckp = -1
let q_ckn = -1
let edge_from = ckp_up-0.3n
let edge_to = ckp_up+0.4n
meas tran q_ckp integ i(vckp_sense) from=$&edge_from to=$&edge_to
let edge_from = ckp_down-0.3n
let edge_to = ckp_down+0.4n
meas tran q_ckn integ i(vckn_sense) from=$&edge_from to=$&edge_to
let ckp_load_ff = q_ckp/vdd_v*1e15
let ckn_load_ff = q_ckn/vdd_v*1e15

* every output pulse gives its high and low time, at most 300 pulses
echo "outgate bench: scanning pulses"
let shortest_high = 1
let shortest_low = 1
let pulses = 0
let n = 1
let searching = 1
repeat 300
  if searching
    let t_up = -1
    let t_down = -1
    meas tran t_up when v(clk_out)=$&half rise=$&n
    meas tran t_down when v(clk_out)=$&half fall=$&n
    if t_down gt t_up
      let width = t_down-t_up
      if width lt shortest_high
        let shortest_high = width
      end
      if n gt 1
        let gap = t_up-t_down_last
        if gap lt shortest_low
          let shortest_low = gap
        end
      end
      let t_down_last = t_down
      let pulses = n
      let n = n+1
    else
      let searching = 0
    end
  end
end
let min_high_pct = shortest_high/period*100
let min_low_pct = shortest_low/period*100

* partial pulses would cross 10 % and 90 % a different number of times
let crossings_low = 0
let crossings_high = 0
let n = 1
let searching = 1
repeat 300
  if searching
    let t_cross = -1
    meas tran t_cross when v(clk_out)=$&low10 rise=$&n
    if t_cross gt 0
      let crossings_low = n
      let n = n+1
    else
      let searching = 0
    end
  end
end
let n = 1
let searching = 1
repeat 300
  if searching
    let t_cross = -1
    meas tran t_cross when v(clk_out)=$&high90 rise=$&n
    if t_cross gt 0
      let crossings_high = n
      let n = n+1
    else
      let searching = 0
    end
  end
end
let partial_pulses = abs(crossings_low-pulses)+abs(crossings_high-pulses)

echo "ckp_rise_ps = $&ckp_rise_ps"
echo "ckp_fall_ps = $&ckp_fall_ps"
echo "ckp_duty_pct = $&ckp_duty_pct"
echo "ckp_load_ff = $&ckp_load_ff"
echo "ckn_load_ff = $&ckn_load_ff"
echo "out_period_ns = $&out_period_ns"
echo "duty_pct = $&duty_pct"
echo "duty_shift_pct = $&duty_shift_pct"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "power_mw = $&power_mw"
echo "pulses = $&pulses"
echo "min_high_pct = $&min_high_pct"
echo "min_low_pct = $&min_low_pct"
echo "partial_pulses = $&partial_pulses"
.endc
.end
