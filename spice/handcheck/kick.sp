closed loop of osc2g4 at tt after a small kick, code 2, vtune 0.6 V
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/spiral.lib
.include ../netlist/tb_osc2g4.spice
.param vdd=1.2 b0=0 b1=1.2 b2=0 vtune=0.6 ikick=0.1m
.control
tran 5p 60n 0 5p
meas tran early_pp pp v(out) from=2n to=4n
meas tran late_pp pp v(out) from=55n to=60n
let early_peak_mv = early_pp/2*1e3
let late_peak_mv = late_pp/2*1e3
let growth_db = 20*log10(late_pp/early_pp)
print early_peak_mv late_peak_mv growth_db
meas tran late_idd avg i(vdd) from=55n to=60n
let dc_idd_ua = -i(vdd)[0]*1e6
let late_idd_ua = -late_idd*1e6
print dc_idd_ua late_idd_ua
meas tran t1 when v(out)=1.2 rise=101
meas tran t2 when v(out)=1.2 rise=121
let f_mhz = 20/(t2 - t1)/1e6
print f_mhz
.endc
.end
