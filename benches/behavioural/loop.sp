* closed loop around the core for the swap steps
.include $ROOT/analog/delaycell.sp
.include $ROOT/analog/ring.sp
.include $ROOT/analog/mocrel_core.sp
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
* reference: 50 ohm, 200 ps edges, 0.5 pF pad
vref rsrc 0 pulse(0 {vdd} 2n 200p 200p 6.05n 12.5n)
rref rsrc ref_in 50
cpad ref_in 0 0.5p
* static controls through kit buffers
.subckt ctl in out vdd
xb in 0 0 vdd vdd out sky130_fd_sc_hd__buf_1
.ends
vhi hi 0 {vdd}
vlo lo 0 0
varm arm_s 0 {vdd}
ven en_s 0 pwl(0 0 20n 0 20.05n {vdd})
xen en_s en vdd ctl
xst lo stby vdd ctl
xsa lo stby_ack vdd ctl
xar arm_s arm vdd ctl
vce ce_s 0 pwl(0 0 31n 0 31.05n {vdd})
xce ce_s cp_en vdd ctl
xpr lo preset vdd ctl
xco hi comp_en vdd ctl
xbe hi bias_en vdd ctl
xoe hi out_en vdd ctl
.param b3={floor(band/8)} b2={floor(band/4)-2*floor(band/8)} b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}
vb3 b3s 0 {b3*vdd}
vb2 b2s 0 {b2*vdd}
vb1 b1s 0 {b1*vdd}
vb0 b0s 0 {b0*vdd}
xb3 b3s band3 vdd ctl
xb2 b2s band2 vdd ctl
xb1 b1s band1 vdd ctl
xb0 b0s band0 vdd ctl
.param f9={floor(fine/512)} f8={floor(fine/256)-2*floor(fine/512)} f7={floor(fine/128)-2*floor(fine/256)} f6={floor(fine/64)-2*floor(fine/128)} f5={floor(fine/32)-2*floor(fine/64)}
.param f4={floor(fine/16)-2*floor(fine/32)} f3={floor(fine/8)-2*floor(fine/16)} f2={floor(fine/4)-2*floor(fine/8)} f1={floor(fine/2)-2*floor(fine/4)} f0={fine-2*floor(fine/2)}
vf9 f9s 0 {f9*vdd}
vf8 f8s 0 {f8*vdd}
vf7 f7s 0 {f7*vdd}
vf6 f6s 0 {f6*vdd}
vf5 f5s 0 {f5*vdd}
vf4 f4s 0 {f4*vdd}
vf3 f3s 0 {f3*vdd}
vf2 f2s 0 {f2*vdd}
vf1 f1s 0 {f1*vdd}
vf0 f0s 0 {f0*vdd}
xf9 f9s fine9 vdd ctl
xf8 f8s fine8 vdd ctl
xf7 f7s fine7 vdd ctl
xf6 f6s fine6 vdd ctl
xf5 f5s fine5 vdd ctl
xf4 f4s fine4 vdd ctl
xf3 f3s fine3 vdd ctl
xf2 f2s fine2 vdd ctl
xf1 f1s fine1 vdd ctl
xf0 f0s fine0 vdd ctl
xt4 lo trim4 vdd ctl
xt3 lo trim3 vdd ctl
xt2 lo trim2 vdd ctl
xt1 lo trim1 vdd ctl
xt0 lo trim0 vdd ctl
* pump at the logic's reset gain code 3, vc preset to vmid
xg2 lo gain2 vdd ctl
xg1 hi gain1 vdd ctl
xg0 hi gain0 vdd ctl
xl1 lo preset_level1 vdd ctl
xl0 lo preset_level0 vdd ctl
xcore ref_in en stby stby_ack arm cp_en preset comp_en bias_en out_en
+ band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0 preset_level1 preset_level0
+ clk_out clk80 ref early seen above below vdd 0 mocrel_core
cload clk_out 0 1p
.ic v(xcore.vc)={vc0} v(xcore.xring.ap)=1.8 v(xcore.xring.an)=0 v(xcore.xring.bp)=0 v(xcore.xring.bn)=1.8 v(xcore.xring.cp)=1.8 v(xcore.xring.cn)=0
.options method=trap klu
.tran 25p {tstop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata lock.txt v(xcore.sel_pfd) v(xcore.vbn) v(xcore.vmid) v(xcore.vc) v(clk_out) v(xcore.ckp) v(ref) v(xcore.refd) v(xcore.fbp) v(xcore.sel) v(xcore.up) v(xcore.dn) v(early) v(seen) i(vsup)
.endc
.end
