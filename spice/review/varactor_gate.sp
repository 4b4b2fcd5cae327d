varactor tuning at both ends of vtune, tt, code 3
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../../spice/spiral.lib
.include tb.spice
.param vdd=1.2 b0=1.2 b1=1.2 b2=0 vtune=0 ikick=1m
.control
foreach end 0 1.2
  alterparam vtune = $end
  reset
  tran 5p 40n 0 5p
  meas tran t1 when v(out)=v(outb) rise=60
  meas tran t2 when v(out)=v(outb) rise=80
  let f_mhz = 20/(t2 - t1)/1e6
  echo tune_end $end
  print f_mhz
end
.endc
.end
