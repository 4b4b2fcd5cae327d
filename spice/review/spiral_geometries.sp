spiral geometries of 300 um outer diameter, one port at 2.44 GHz and 27 C
.include ../../../spice/spiral.lib
.param gw=8u gn=6 gs=2.1u gd={300u - 2*(gn - 1)*(gs + gw + 0.01u) - 2*gw}
XG 0 g 0 inductor2 w={gw} s={gs} d={gd} nr_r={gn}
Idrive 0 g dc 0 ac 1

* The PCell raises an inner diameter below its least one, which would make the coil larger
* than 300 um, so the deck prints the least one and the reading skips such geometries.
.param gcross={gw/sqrt(2) + gs/2 + 0.4143*gs}
Vinner inner 0 dc {gd*1e6}
Vleast least 0 dc {(2*gcross + 2*gs + 4*gw)*(1 + sqrt(2))*1e6}

.control
foreach turns 3 4 5 6 7 8
  foreach width 4 6 8 10 12 14 16
    alterparam gn = $turns
    alterparam gw = {$width}u
    reset
    ac lin 1 2.44e9 2.44e9
    let q = imag(v(g))/real(v(g))
    let l_nh = imag(v(g))/(2*pi*2.44e9)*1e9
    let inner_um = @vinner[dc]
    let least_um = @vleast[dc]
    echo geometry turns $turns width_um $width q $&q l_nh $&l_nh inner_um $&inner_um least_um $&least_um
    destroy all
  end
end
.endc
.end
