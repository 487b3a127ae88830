* charge pump stub with known currents
.subckt chargepump up upb dn dnb trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0 cp_en clk80 vmid vc vdd vss
.param settle=100n drift=0
bcode code vss v=(v(gain2,vss)>0.9 ? 4 : 0)+(v(gain1,vss)>0.9 ? 2 : 0)+(v(gain0,vss)>0.9 ? 1 : 0)
bmult mult vss v=v(code)<0.5 ? 35 : v(code)<1.5 ? 42 : v(code)<2.5 ? 50 : v(code)<3.5 ? 59 : v(code)<4.5 ? 71 : v(code)<5.5 ? 84 : v(code)<6.5 ? 100 : 119
btrim trim vss v=(v(trim4,vss)>0.9 ? -16 : 0)+(v(trim3,vss)>0.9 ? 8 : 0)+(v(trim2,vss)>0.9 ? 4 : 0)+(v(trim1,vss)>0.9 ? 2 : 0)+(v(trim0,vss)>0.9 ? 1 : 0)

* enable with a first-order lag of time constant settle
ren cp_en ready {settle/1p}
cen ready vss 1p

* up 2 % above dn and 1.5 % a trim step, each falling by 10 %/V past its knee
bup vss vc i=(v(up,vss)>0.9 ? 1 : 0)*v(ready,vss)/v(vdd,vss)*100u*v(mult)/64*1.02*(1+0.015*v(trim))*(1-0.1*max(v(vc,vss)-1.21,0))
bdn vc vss i=(v(dn,vss)>0.9 ? 1 : 0)*v(ready,vss)/v(vdd,vss)*100u*v(mult)/64*(1+drift*time/1u)*(1-0.1*max(0.59-v(vc,vss),0))

* loads: 1 Gohm on vc, 5 fF on clk80, 100 uA of bias
rleak vc vss 1g
cclk clk80 vss 5f
ibias vdd vss 100u

* internal nodes the bench reads or starts
ro o vss 1meg
rs s vss 1meg
rp p vss 1meg
rmn_s mn_s vss 1meg
rvref vref vss 1meg
rvbp vbp vss 1meg
rvbn vbn vss 1meg
rvbpc vbpc vss 1meg
rvbnc vbnc vss 1meg
rdmy dmy vss 1meg
.ends chargepump
