v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} 100 0 0 0 {name=Vss value="0" savecurrent=false}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} 200 0 0 0 {name=Vb0 value="\{b0\}" savecurrent=false}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 0 0 0 {name=Vb1 value="\{b1\}" savecurrent=false}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l7 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/vsource.sym} 400 0 0 0 {name=Vb2 value="\{b2\}" savecurrent=false}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/vsource.sym} 500 0 0 0 {name=Vtune value="\{vtune\}" savecurrent=false}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 500 30 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/capa.sym} 600 0 0 0 {name=Cload value=50f m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/capa.sym} 800 0 0 0 {name=Cloadb value=50f m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l25 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 800 30 0 0 {name=l26 sig_type=std_logic lab=0}
C {devices/isource.sym} 700 0 0 0 {name=Ikick value="pulse(0 \{ikick\} 0.2n 20p 20p 0.2n)"}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l15 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 700 30 0 0 {name=l16 sig_type=std_logic lab=out}
C {osc2g4.sym} 300 -250 0 0 {name=x1}
C {devices/lab_pin.sym} 300 -350 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -310 0 1 {name=l19 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l20 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 200 -250 0 1 {name=l21 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l22 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 400 -250 0 0 {name=l23 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 400 -210 0 0 {name=l24 sig_type=std_logic lab=outb}
