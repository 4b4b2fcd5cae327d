spiral of osc2g4 alone: series branch, one port, and across its two ends as the tank uses it
.include spiral.lib
.include spiral_instance.spice

* series branch, LB shorted to ground through a meter; the underpass capacitance is taken off
Vdrive series 0 dc 1 ac 1
Vmeter meter 0 dc 0

* one port with LA and the substrate grounded
Idrive 0 out dc 0 ac 1

* across both ends with the substrate grounded, as the floating spiral sits in the tank
Iacross across_b across_a dc 0 ac 1

* design review R1: 8 turns, w = 6 um, s = 2.1 um, d = 150 um
Vwide wide 0 dc 1 ac 1
XR wide wide_meter 0 inductor2 w=6u s=2.1u d=150u nr_r=8
Vwide_meter wide_meter 0 dc 0

.control
foreach temperature -20 27 85
  option temp = $temperature
  echo spiral_temp $temperature
  op
  let rdc_ohm = 1/i(vmeter)
  print rdc_ohm
  ac lin 1 2.44e9 2.44e9
  let y = i(vmeter) - j(2*pi*2.44e9)*@c.xs.cunderpass[capacitance]
  let z_series = 1/y
  let l_series_nh = imag(z_series)/(2*pi*2.44e9)*1e9
  let r_series_ohm = real(z_series)
  let z = v(out)
  let q = imag(z)/real(z)
  let l_nh = imag(z)/(2*pi*2.44e9)*1e9
  let rp_ohm = (real(z)^2 + imag(z)^2)/real(z)
  let z_across = v(across_a) - v(across_b)
  let q_across = imag(z_across)/real(z_across)
  let l_across_nh = imag(z_across)/(2*pi*2.44e9)*1e9
  let rp_across_ohm = (real(z_across)^2 + imag(z_across)^2)/real(z_across)
  print l_series_nh r_series_ohm q l_nh rp_ohm q_across l_across_nh rp_across_ohm
end

option temp = 27
foreach edge 2.28e9 2.62e9
  ac lin 1 $edge $edge
  let z_band = 1/(i(vmeter) - j(2*pi*$edge)*@c.xs.cunderpass[capacitance])
  let band_r_ohm = real(z_band)
  let band_l_nh = imag(z_band)/(2*pi*$edge)*1e9
  echo band_edge_hz $edge r_series_ohm $&band_r_ohm l_series_nh $&band_l_nh
end
ac lin 1 1e6 1e6
let low_l_nh = imag(1/(i(vmeter) - j(2*pi*1e6)*@c.xs.cunderpass[capacitance]))/(2*pi*1e6)*1e9
print low_l_nh

* TopMetal2 skin depth at 2.44 GHz from 0.011 Ohm per square over 3.0 um and 3800 ppm/K
foreach temperature -20 27 85
  let tm2_delta_um = sqrt(0.011*3e-6*(1 + 3.8e-3*($temperature - 27))/(pi*2.44e9*4e-7*pi))*1e6
  echo tm2_delta_um at $temperature C = $&tm2_delta_um
end

op
let r1_rdc_ohm = 1/i(vwide_meter)
print r1_rdc_ohm
ac lin 1 2.44e9 2.44e9
let r1_l_nh = imag(1/(i(vwide_meter) - j(2*pi*2.44e9)*@c.xr.cunderpass[capacitance]))/(2*pi*2.44e9)*1e9
print r1_l_nh
.endc
.end
