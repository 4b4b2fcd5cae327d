drain capacitance of M1 at its tt operating point, fingers apart and merged
.lib cornerMOSlv.lib mos_tt
.include fingers.spice
* the tt operating point at code 3, vtune 0.6 V, as make handcheck prints it
.param vd=0.429

* each drain gets its own AC drive; the gate sits on the drain's DC level at AC ground
Vapart apart 0 dc {vd} ac 1
Vmerged merged 0 dc {vd} ac 1
Vgate gate 0 {vd}

.control
ac lin 1 2.44e9 2.44e9
let apart_ff = -imag(i(vapart))/(2*pi*2.44e9)*1e15
let merged_ff = -imag(i(vmerged))/(2*pi*2.44e9)*1e15
let difference_ff = apart_ff - merged_ff
print apart_ff merged_ff difference_ff
.endc
.end
