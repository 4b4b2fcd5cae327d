tuning curves at tt, codes 0, 3 and 7, vtune from 0 to 1.2 V in 0.2 V steps
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../../spice/spiral.lib
.include tb.spice
.param vdd=1.2 b0=0 b1=0 b2=0 vtune=0 ikick=1m
.control
foreach code 0 3 7
  if $code = 0
    alterparam b0 = 0
    alterparam b1 = 0
    alterparam b2 = 0
  end
  if $code = 3
    alterparam b0 = 1.2
    alterparam b1 = 1.2
    alterparam b2 = 0
  end
  if $code = 7
    alterparam b0 = 1.2
    alterparam b1 = 1.2
    alterparam b2 = 1.2
  end
  foreach level 0 0.2 0.4 0.6 0.8 1.0 1.2
    alterparam vtune = $level
    reset
    tran 5p 40n 0 5p
    meas tran t1 when v(out)=v(outb) rise=60
    meas tran t2 when v(out)=v(outb) rise=80
    let f_mhz = 20/(t2 - t1)/1e6
    echo tuning code $code vtune $level f_mhz $&f_mhz
    destroy all
  end
end
.endc
.end
