closed loop of osc2g4 at tt after a kick, code 3, vtune 0.6 V
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spiral.lib
.include metered_cell.spice
.include tb_osc2g4.spice
.param vdd=1.2 b0=1.2 b1=1.2 b2=0 vtune=0.6 ikick=0.1m
.control
tran 5p 80n 0 5p
meas tran early_pp pp v(out) from=2n to=4n
meas tran late_pp pp v(out) from=70n to=80n
meas tran late_outb_pp pp v(outb) from=70n to=80n
let early_peak_mv = early_pp/2*1e3
let late_peak_mv = late_pp/2*1e3
let late_outb_peak_mv = late_outb_pp/2*1e3
let growth_db = 20*log10(late_pp/early_pp)
print early_peak_mv late_peak_mv late_outb_peak_mv growth_db
let dc_idd_ua = -i(vdd)[0]*1e6
meas tran late_idd avg i(vdd) from=70n to=80n
let late_idd_ua = -late_idd*1e6
print dc_idd_ua late_idd_ua

* M1's drain current over 20 whole cycles, and its fundamental
meas tran t1 when v(out)=v(outb) rise=140
meas tran t2 when v(out)=v(outb) rise=160
let f_mhz = 20/(t2 - t1)/1e6
let w = 2*pi*20/(t2 - t1)
let drain_cos = v.x1.vmeter#branch*cos(w*time)
let drain_sin = v.x1.vmeter#branch*sin(w*time)
meas tran drain_a integ drain_cos from=t1 to=t2
meas tran drain_b integ drain_sin from=t1 to=t2
meas tran drain_mean avg v.x1.vmeter#branch from=t1 to=t2
let i1_ua = 2/(t2 - t1)*sqrt(drain_a^2 + drain_b^2)*1e6
let m1_mean_ua = drain_mean*1e6
print f_mhz i1_ua m1_mean_ua
let i1 = i1_ua*1e-6
echo .param i1=$&i1 swing_mv=$&late_peak_mv > fundamental.spice
.endc
.end
