* voltage-to-current bias bench
.include $ROOT/analog/vtoi.sp

* feed the block, the logic drivers and the ring sources from separate supplies
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vlogic logic 0 {vdd}
vring ring_vdd 0 {vdd}
vdrain drain 0 0.9

* drive vc directly and vmid through the 10 kohm ladder impedance
vcontrol vc 0 dc 0.9 ac 1
vreference mid_source 0 0.9
rladder mid_source vmid 10k

* drive codes and enable through kit buffers
vband3 band3_in 0 0
vband2 band2_in 0 0
vband1 band1_in 0 0
vband0 band0_in 0 0
vfine9 fine9_in 0 0
vfine8 fine8_in 0 0
vfine7 fine7_in 0 0
vfine6 fine6_in 0 0
vfine5 fine5_in 0 0
vfine4 fine4_in 0 0
vfine3 fine3_in 0 0
vfine2 fine2_in 0 0
vfine1 fine1_in 0 0
vfine0 fine0_in 0 0
venable enable_in 0 dc {vdd} pulse(0 {vdd} 20n 100p 100p 1 2)
xband3 band3_in 0 0 logic logic band3 sky130_fd_sc_hd__buf_1
xband2 band2_in 0 0 logic logic band2 sky130_fd_sc_hd__buf_1
xband1 band1_in 0 0 logic logic band1 sky130_fd_sc_hd__buf_1
xband0 band0_in 0 0 logic logic band0 sky130_fd_sc_hd__buf_1
xfine9 fine9_in 0 0 logic logic fine9 sky130_fd_sc_hd__buf_1
xfine8 fine8_in 0 0 logic logic fine8 sky130_fd_sc_hd__buf_1
xfine7 fine7_in 0 0 logic logic fine7 sky130_fd_sc_hd__buf_1
xfine6 fine6_in 0 0 logic logic fine6 sky130_fd_sc_hd__buf_1
xfine5 fine5_in 0 0 logic logic fine5 sky130_fd_sc_hd__buf_1
xfine4 fine4_in 0 0 logic logic fine4 sky130_fd_sc_hd__buf_1
xfine3 fine3_in 0 0 logic logic fine3 sky130_fd_sc_hd__buf_1
xfine2 fine2_in 0 0 logic logic fine2 sky130_fd_sc_hd__buf_1
xfine1 fine1_in 0 0 logic logic fine1 sky130_fd_sc_hd__buf_1
xfine0 fine0_in 0 0 logic logic fine0 sky130_fd_sc_hd__buf_1
xenable enable_in 0 0 logic logic bias_en sky130_fd_sc_hd__buf_1

* place the block
xdut vc vmid band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 bias_en vbp vbn vdd 0 vtoi

* load vbn with the ring current sources
xload_n3 drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=6
xload_n1 drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6
* rest of the ring gate load and the bias wire, to 0.2 pF in all (estimate)
cwire_vbn vbn 0 130f

* load vbp with the ring current sources
xload_p6 drain vbp ring_vdd ring_vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=6
xload_p2 drain vbp ring_vdd ring_vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
* rest of the ring gate load and the bias wire, to 0.4 pF in all (estimate)
cwire_vbp vbp 0 270f

* sense the output current through copies of both diodes
vsense_n sense_n 0 0.9
xsense_n sense_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_p sense_p 0 0.9
xsense_p sense_p vbp ring_vdd ring_vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
hsense_n iout 0 vsense_n 1e6
hsense_p iout_p 0 vsense_p 1e6

* kick each bias node with 20 fC in 1 ns
ikick_n 0 vbn pwl(0 0 250n 0 250.05n 20u 251n 20u 251.05n 0)
ikick_p 0 vbp pwl(0 0 330n 0 330.05n 20u 331n 20u 331.05n 0)

.options method=trap
.control
* tighten the tolerances, because one LSB is 0.03 % of the output
option reltol=1e-7 abstol=1e-15 vntol=1e-9
op
let level = v(supply)
set vsup = "$&level"
set failed = 0
echo "vtoi: supply $vsup V"

* measure the output current at the corners of the code range
echo "vtoi: output current table"
foreach band 0 7 15
  foreach fine 0 1023
    foreach control 0.86 0.94
      foreach n 0 1 2 3
        let level = $vsup * (floor($band / 2^$n) - 2 * floor($band / 2^($n + 1)))
        alter vband$n dc = $&level
      end
      foreach n 0 1 2 3 4 5 6 7 8 9
        let level = $vsup * (floor($fine / 2^$n) - 2 * floor($fine / 2^($n + 1)))
        alter vfine$n dc = $&level
      end
      alter vcontrol dc = $control
      op
      let current = -1e6 * i(vsense_n)
      echo "vtoi_iout_b{$band}_f{$fine}_vc{$control}_ua = $&current"
    end
  end
end
alter vcontrol dc = 0.9

* measure k in the integral window and over the usable range, fine code 512
echo "vtoi: gain k"
set fine = 512
foreach n 0 1 2 3 4 5 6 7 8 9
  let level = $vsup * (floor($fine / 2^$n) - 2 * floor($fine / 2^($n + 1)))
  alter vfine$n dc = $&level
end
foreach band 0 7 15
  foreach n 0 1 2 3
    let level = $vsup * (floor($band / 2^$n) - 2 * floor($band / 2^($n + 1)))
    alter vband$n dc = $&level
  end
  dc vcontrol 0.5 1.3 0.01
  let current = -i(vsense_n)
  let centre = current[40]
  let k_window = (current[44] - current[36]) / (0.08 * centre)
  let k_wide = (current[80] - current[0]) / (0.8 * centre)
  let slope = deriv(current) / centre
  let k_min = vecmin(slope)
  let k_max = vecmax(slope)
  let k_low = (current[40] - current[0]) / (0.4 * centre)
  let k_high = (current[80] - current[40]) / (0.4 * centre)
  echo "vtoi_k_b{$band}_window_per_v = $&k_window"
  echo "vtoi_k_b{$band}_wide_per_v = $&k_wide"
  echo "vtoi_k_b{$band}_low_half_per_v = $&k_low"
  echo "vtoi_k_b{$band}_high_half_per_v = $&k_high"
  echo "vtoi_k_b{$band}_local_min_per_v = $&k_min"
  echo "vtoi_k_b{$band}_local_max_per_v = $&k_max"
  if k_min le 0
    set failed = 1
  end
end

* step the fine code at band 7
echo "vtoi: fine code at band 7"
set band = 7
foreach n 0 1 2 3
  let level = $vsup * (floor($band / 2^$n) - 2 * floor($band / 2^($n + 1)))
  alter vband$n dc = $&level
end
set codes = ( 0 1 2 4 8 15 16 31 32 63 64 127 128 255 256 511 512 1023 )
set currents = ( )
foreach fine $codes
  foreach n 0 1 2 3 4 5 6 7 8 9
    let level = $vsup * (floor($fine / 2^$n) - 2 * floor($fine / 2^($n + 1)))
    alter vfine$n dc = $&level
  end
  op
  let current = -1e9 * i(vsense_n)
  set currents = ( $currents "$&current" )
end
let lsb = ($currents[18] - $currents[1]) / 1023
set lsb_na = "$&lsb"
echo "vtoi_fine_lsb_na = $lsb_na"
let lsb_pct_45 = lsb / 450
echo "vtoi_fine_lsb_pct_of_45ua = $&lsb_pct_45"

* take the DNL at the carries 0-1, 15-16, 31-32, 63-64, 127-128, 255-256 and 511-512
let dnl_max = 0
foreach low 1 6 8 10 12 14 16
  let next = $low + 1
  set high = "$&next"
  let dnl = ($currents[$high] - $currents[$low]) / $lsb_na - 1
  echo "vtoi_fine_dnl_{$codes[$low]}_to_{$codes[$high]}_lsb = $&dnl"
  if abs(dnl) gt dnl_max
    let dnl_max = abs(dnl)
  end
end
echo "vtoi_fine_dnl_max_lsb = $&dnl_max"

* compare single bits with their ideal weight
let bit_max = 0
foreach index 2 3 4 5 7 9 11 13 15 17
  let error = ($currents[$index] - $currents[1]) / $lsb_na - $codes[$index]
  echo "vtoi_fine_bit_{$codes[$index]}_error_lsb = $&error"
  if abs(error) gt bit_max
    let bit_max = abs(error)
  end
end
echo "vtoi_fine_bit_error_max_lsb = $&bit_max"
if dnl_max ge 1
  set failed = 1
end

* pick the code nearest 45 uA at vc = 0.9 V, the 640 MHz point
echo "vtoi: code for 45 uA"
set fine = 0
foreach n 0 1 2 3 4 5 6 7 8 9
  alter vfine$n dc = 0
end
set point_band = 0
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach n 0 1 2 3
    let level = $vsup * (floor($band / 2^$n) - 2 * floor($band / 2^($n + 1)))
    alter vband$n dc = $&level
  end
  op
  let current = -1e9 * i(vsense_n)
  if current le 45000
    set point_band = $band
    set point_base = "$&current"
  end
end
set band = $point_band
foreach n 0 1 2 3
  let level = $vsup * (floor($band / 2^$n) - 2 * floor($band / 2^($n + 1)))
  alter vband$n dc = $&level
end
let code = floor((45000 - $point_base) / $lsb_na + 0.5)
if code gt 1023
  let code = 1023
  set failed = 1
end
set point_fine = "$&code"
set fine = $point_fine
foreach n 0 1 2 3 4 5 6 7 8 9
  let level = $vsup * (floor($fine / 2^$n) - 2 * floor($fine / 2^($n + 1)))
  alter vfine$n dc = $&level
end
op
let current = -1e6 * i(vsense_n)
let current_p = 1e6 * i(vsense_p)
let power = -1e3 * i(vsupply) * $vsup
let vc_current = 1e12 * i(vcontrol)
let vmid_current = 1e12 * (v(mid_source) - v(vmid)) / 10e3
set point_ua = "$&current"
echo "vtoi_point_band = $point_band"
echo "vtoi_point_fine = $point_fine"
echo "vtoi_point_iout_ua = $&current"
echo "vtoi_point_pmos_copy_ua = $&current_p"
echo "vtoi_point_vbn_v = $&v(vbn)"
echo "vtoi_point_vbp_v = $&v(vbp)"
echo "vtoi_power_mw = $&power"
echo "vtoi_vc_dc_current_pa = $&vc_current"
echo "vtoi_vmid_dc_current_pa = $&vmid_current"

* move the supply at the 640 MHz point
alter vsupply dc = 1.71
alter vlogic dc = 1.71
op
let low = -1e6 * i(vsense_n)
set low_ua = "$&low"
alter vsupply dc = 1.89
alter vlogic dc = 1.89
op
let high = -1e6 * i(vsense_n)
alter vsupply dc = $vsup
alter vlogic dc = $vsup
let supply_pct = 100 * (high - $low_ua) / $point_ua
echo "vtoi_iout_vdd171_ua = $low_ua"
echo "vtoi_iout_vdd189_ua = $&high"
echo "vtoi_supply_change_pct = $&supply_pct"

* measure the bandwidth from vc to both sensed currents and the input capacitances at 10 MHz
echo "vtoi: bandwidth"
ac dec 20 1e5 3e9
let gain = mag(v(iout))
let gain_low = gain[0]
let peak_db = db(vecmax(gain) / gain_low)
let target = db(gain_low) - 3
let f3db = -1e6
meas ac f3db when vdb(iout)=$&target fall=1
let gain_p = mag(v(iout_p))
let target_p = db(gain_p[0]) - 3
let f3db_p = -1e6
meas ac f3db_p when vdb(iout_p)=$&target_p fall=1
let c_vc = mag(imag(i(vcontrol)[40])) / (2 * pi * frequency[40])
let f3db_mhz = f3db / 1e6
let f3db_p_mhz = f3db_p / 1e6
let c_vc_ff = 1e15 * c_vc
let gain_ua = gain_low
echo "vtoi_bandwidth_mhz = $&f3db_mhz"
echo "vtoi_bandwidth_pmos_copy_mhz = $&f3db_p_mhz"
echo "vtoi_bandwidth_peaking_db = $&peak_db"
echo "vtoi_gain_ua_per_v = $&gain_ua"
echo "vtoi_vc_capacitance_ff = $&c_vc_ff"
if f3db le 0 | f3db_p le 0
  set failed = 1
end
alter vcontrol acmag = 0
alter vreference acmag = 1
ac dec 20 1e5 3e9
let c_vmid = mag(imag((v(mid_source)[40] - v(vmid)[40]) / 10e3)) / (2 * pi * frequency[40])
let c_vmid_ff = 1e15 * c_vmid
echo "vtoi_vmid_capacitance_ff = $&c_vmid_ff"
alter vreference acmag = 0
alter vcontrol acmag = 1

* repeat the bandwidth at band 0, fine 0, the lowest current
foreach n 0 1 2 3 4 5 6 7 8 9
  alter vfine$n dc = 0
end
foreach n 0 1 2 3
  alter vband$n dc = 0
end
ac dec 20 1e5 3e9
let target = db(mag(v(iout))[0]) - 3
let f3db = -1e6
meas ac f3db when vdb(iout)=$&target fall=1
let f3db_mhz = f3db / 1e6
echo "vtoi_bandwidth_b0_f0_mhz = $&f3db_mhz"
if f3db le 0
  set failed = 1
end
set band = $point_band
foreach n 0 1 2 3
  let level = $vsup * (floor($band / 2^$n) - 2 * floor($band / 2^($n + 1)))
  alter vband$n dc = $&level
end
set fine = $point_fine
foreach n 0 1 2 3 4 5 6 7 8 9
  let level = $vsup * (floor($fine / 2^$n) - 2 * floor($fine / 2^($n + 1)))
  alter vfine$n dc = $&level
end

* start from bias_en, then kick vbn and vbp
echo "vtoi: start-up and kicks"
tran 10p 410n 0 31p
meas tran final_iout avg v(iout) from=230n to=249n
let outside = (abs(v(iout) - final_iout) gt 0.01 * abs(final_iout)) * (time lt 249n) * time
let startup_ns = (vecmax(outside) - 20n) * 1e9
echo "vtoi_startup_ns = $&startup_ns"
if startup_ns ge 200
  set failed = 1
end
meas tran base_vbn avg v(vbn) from=230n to=249n
meas tran base_vbp avg v(vbp) from=310n to=329n
meas tran peak_vbn max v(vbn) from=250n to=330n
meas tran peak_vbp max v(vbp) from=330n to=410n
let off_vbn = (abs(v(vbn) - base_vbn) gt 1m) * (time gt 250n) * (time lt 330n) * time
let off_vbp = (abs(v(vbp) - base_vbp) gt 1m) * (time gt 330n) * (time lt 410n) * time
let kick_vbn_ns = (vecmax(off_vbn) - 250n) * 1e9
let kick_vbp_ns = (vecmax(off_vbp) - 330n) * 1e9
let kick_vbn_mv = (peak_vbn - base_vbn) * 1e3
let kick_vbp_mv = (peak_vbp - base_vbp) * 1e3
echo "vtoi_kick_vbn_peak_mv = $&kick_vbn_mv"
echo "vtoi_kick_vbn_recovery_ns = $&kick_vbn_ns"
echo "vtoi_kick_vbp_peak_mv = $&kick_vbp_mv"
echo "vtoi_kick_vbp_recovery_ns = $&kick_vbp_ns"
if kick_vbn_ns ge 70
  set failed = 1
end
if kick_vbp_ns ge 70
  set failed = 1
end

* switch to standby
echo "vtoi: standby"
alter venable dc = 0
op
let standby_ua = -1e6 * i(vsupply)
let standby_iout = -1e9 * i(vsense_n)
echo "vtoi_standby_supply_ua = $&standby_ua"
echo "vtoi_standby_iout_na = $&standby_iout"
echo "vtoi_standby_vbn_v = $&v(vbn)"
echo "vtoi_standby_vbp_v = $&v(vbp)"
alter venable dc = $vsup

* move the temperature at the 640 MHz point
* This runs last because it leaves the circuit at 125 C.
echo "vtoi: temperature"
option temp = -40
op
let cold = -1e6 * i(vsense_n)
set cold_ua = "$&cold"
option temp = 125
op
let hot = -1e6 * i(vsense_n)
let cold_pct = 100 * ($cold_ua - $point_ua) / $point_ua
let hot_pct = 100 * (hot - $point_ua) / $point_ua
echo "vtoi_iout_m40c_ua = $cold_ua"
echo "vtoi_iout_125c_ua = $&hot"
echo "vtoi_temp_m40c_change_pct = $&cold_pct"
echo "vtoi_temp_125c_change_pct = $&hot_pct"

echo "vtoi_measure_failed = $failed"
.endc
.end
