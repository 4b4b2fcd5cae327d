v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=b0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=b1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=b2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vtune dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 97.5 37.5 102.5 42.5 {name=outb dir=out}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 40 -100 0 0 0.2 0.2 {}
T {vdd} 5 -78 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {b0} -75 -67 0 0 0.15 0.15 {}
T {b1} -75 -27 0 0 0.15 0.15 {}
T {b2} -75 -7 0 0 0.15 0.15 {}
T {vtune} -75 13 0 0 0.15 0.15 {}
T {out} 50 -7 0 0 0.15 0.15 {}
T {outb} 45 33 0 0 0.15 0.15 {}
