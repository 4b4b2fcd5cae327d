drain capacitance of M1 at its tt operating point, fingers apart and merged
.lib cornerMOSlv.lib mos_tt
.include fingers.spice
* the tt operating point at code 2, vtune 0.6 V, as make handcheck prints it
.param vd=1.198 vg=0.832 vs=0.439

* each drain gets its own AC drive; gate and source are AC grounds
Vapart apart 0 dc {vd} ac 1
Vmerged merged 0 dc {vd} ac 1
Vgate bias 0 {vg}
Vsource source 0 {vs}

.control
ac lin 1 2.44e9 2.44e9
let apart_ff = -imag(i(vapart))/(2*pi*2.44e9)*1e15
let merged_ff = -imag(i(vmerged))/(2*pi*2.44e9)*1e15
let difference_ff = apart_ff - merged_ff
print apart_ff merged_ff difference_ff
.endc
.end
