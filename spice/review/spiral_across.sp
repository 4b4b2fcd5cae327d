spirals across both ends at 2.44 GHz and 85 C, as the floating spiral sits in the tank
.temp 85
.include ../../../spice/spiral.lib
.param gw=8u gn=6 gd=200u gs=2.1u
XG a b 0 inductor2 w={gw} s={gs} d={gd} nr_r={gn}
Iacross b a dc 0 ac 1

* The PCell raises an inner diameter below its least one, and its fill marker may be at most
* 400 um across, so the deck prints the least and the outer diameters for the reading to judge.
.param gcross={gw/sqrt(2) + gs/2 + 0.4143*gs}
Vinner inner 0 dc {gd*1e6}
Vleast least 0 dc {(2*gcross + 2*gs + 4*gw)*(1 + sqrt(2))*1e6}
Vouter outer 0 dc {(gd + 2*(gn - 1)*(gs + gw + 0.01u) + 2*gw)*1e6}

.control
foreach turns 5 6 7
  foreach width 6 8 10 12
    foreach diameter 120 140 160 180 200 210 220 240
      alterparam gn = $turns
      alterparam gw = {$width}u
      alterparam gd = {$diameter}u
      reset
      ac lin 1 2.44e9 2.44e9
      let z = v(a) - v(b)
      let q = imag(z)/real(z)
      let l_nh = imag(z)/(2*pi*2.44e9)*1e9
      let rp_ohm = (real(z)^2 + imag(z)^2)/real(z)
      let least_um = @vleast[dc]
      let outer_um = @vouter[dc]
      echo across turns $turns width_um $width d_um $diameter q $&q l_nh $&l_nh rp_ohm $&rp_ohm least_um $&least_um outer_um $&outer_um
      destroy all
    end
  end
end
.endc
.end
