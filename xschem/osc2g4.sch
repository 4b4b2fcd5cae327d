v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=pvdd lab=vdd}
C {devices/iopin.sym} -200 -260 0 0 {name=pvss lab=vss}
C {devices/ipin.sym} -200 -220 0 0 {name=pb0 lab=b0}
C {devices/ipin.sym} -200 -180 0 0 {name=pb1 lab=b1}
C {devices/ipin.sym} -200 -140 0 0 {name=pb2 lab=b2}
C {devices/ipin.sym} -200 -100 0 0 {name=pvtune lab=vtune}
C {devices/opin.sym} -200 -60 0 0 {name=pout lab=out}
C {devices/opin.sym} -200 -20 0 0 {name=poutb lab=outb}
C {inductor2.sym} 0 -300 0 0 {name=L1
w="tcleval([size spiral_w]u)"
s="tcleval([size spiral_s]u)"
d="tcleval([size spiral_d]u)"
nr_r="tcleval([size spiral_turns])"
spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 1 {name=p1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 -270 0 1 {name=p2 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 30 -270 0 1 {name=p3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M1
l="tcleval([size m1_l]u)"
w="tcleval([size m1_w]u)"
ng="tcleval([size m1_ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 1 {name=p4 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 -270 0 1 {name=p5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -300 0 0 {name=p6 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 220 -300 0 1 {name=p7 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 350 -300 0 0 {name=C1
model=cap_cmim
w="tcleval([size c1_w]u)"
l="tcleval([size c1_l]u)"
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 350 -330 0 1 {name=p8 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 350 -270 0 1 {name=p9 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 -300 0 0 {name=C2
model=cap_cmim
w="tcleval([size c2_w]u)"
l="tcleval([size c2_l]u)"
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 450 -330 0 1 {name=p10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 450 -270 0 1 {name=p11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP
l="tcleval([size mp_l]u)"
w="tcleval([size mp_w]u)"
ng="tcleval([size mp_ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -70 0 1 {name=p12 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 -130 0 1 {name=p13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=p14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 -100 0 1 {name=p15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MR
l="tcleval([size mr_l]u)"
w="tcleval([size mr_w]u)"
ng="tcleval([size mr_ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -70 0 1 {name=p16 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 -130 0 1 {name=p17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=p18 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 -100 0 1 {name=p19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 550 -100 0 0 {name=RR
w="tcleval([size rr_w]u)"
l="tcleval([size rr_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 550 -130 0 1 {name=p20 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 550 -70 0 1 {name=p21 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 650 -100 0 0 {name=CB
model=cap_cmim
w="tcleval([size cb_w]u)"
l="tcleval([size cb_l]u)"
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 650 -130 0 1 {name=p22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 650 -70 0 1 {name=p23 sig_type=std_logic lab=pbias}
C {sg13g2_pr/cap_cmim.sym} 850 -300 0 0 {name=CK0D
model=cap_cmim
w="tcleval([size cbank0_w]u)"
l="tcleval([size cbank0_l]u)"
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 850 -330 0 1 {name=p24 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 850 -270 0 1 {name=p25 sig_type=std_logic lab=bank0_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -300 0 0 {name=MK0
l="tcleval([size mbank0_l]u)"
w="tcleval([size mbank0_w]u)"
ng="tcleval([size mbank0_ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -330 0 1 {name=p26 sig_type=std_logic lab=bank0_d}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=p27 sig_type=std_logic lab=bank0_g}
C {devices/lab_pin.sym} 960 -300 0 0 {name=p28 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1000 -300 0 1 {name=p29 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1150 -300 0 0 {name=CK0G
model=cap_cmim
w="tcleval([size cbank0_w]u)"
l="tcleval([size cbank0_l]u)"
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1150 -330 0 1 {name=p30 sig_type=std_logic lab=bank0_g}
C {devices/lab_pin.sym} 1150 -270 0 1 {name=p31 sig_type=std_logic lab=outb}
C {sg13g2_pr/rppd.sym} 850 -120 0 0 {name=RK0D
w="tcleval([size rbank_w]u)"
l="tcleval([size rbank_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 850 -150 0 1 {name=p32 sig_type=std_logic lab=bank0_d}
C {devices/lab_pin.sym} 850 -90 0 1 {name=p33 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1150 -120 0 0 {name=RK0G
w="tcleval([size rbank_w]u)"
l="tcleval([size rbank_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1150 -150 0 1 {name=p34 sig_type=std_logic lab=bank0_g}
C {devices/lab_pin.sym} 1150 -90 0 1 {name=p35 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=CK1D
model=cap_cmim
w="tcleval([size cbank1_w]u)"
l="tcleval([size cbank1_l]u)"
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=p36 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=p37 sig_type=std_logic lab=bank1_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 -300 0 0 {name=MK1
l="tcleval([size mbank1_l]u)"
w="tcleval([size mbank1_w]u)"
ng="tcleval([size mbank1_ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1450 -330 0 1 {name=p38 sig_type=std_logic lab=bank1_d}
C {devices/lab_pin.sym} 1450 -270 0 1 {name=p39 sig_type=std_logic lab=bank1_g}
C {devices/lab_pin.sym} 1410 -300 0 0 {name=p40 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1450 -300 0 1 {name=p41 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 -300 0 0 {name=CK1G
model=cap_cmim
w="tcleval([size cbank1_w]u)"
l="tcleval([size cbank1_l]u)"
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600 -330 0 1 {name=p42 sig_type=std_logic lab=bank1_g}
C {devices/lab_pin.sym} 1600 -270 0 1 {name=p43 sig_type=std_logic lab=outb}
C {sg13g2_pr/rppd.sym} 1300 -120 0 0 {name=RK1D
w="tcleval([size rbank_w]u)"
l="tcleval([size rbank_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1300 -150 0 1 {name=p44 sig_type=std_logic lab=bank1_d}
C {devices/lab_pin.sym} 1300 -90 0 1 {name=p45 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1600 -120 0 0 {name=RK1G
w="tcleval([size rbank_w]u)"
l="tcleval([size rbank_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1600 -150 0 1 {name=p46 sig_type=std_logic lab=bank1_g}
C {devices/lab_pin.sym} 1600 -90 0 1 {name=p47 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1750 -300 0 0 {name=CK2D
model=cap_cmim
w="tcleval([size cbank2_w]u)"
l="tcleval([size cbank2_l]u)"
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1750 -330 0 1 {name=p48 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1750 -270 0 1 {name=p49 sig_type=std_logic lab=bank2_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -300 0 0 {name=MK2
l="tcleval([size mbank2_l]u)"
w="tcleval([size mbank2_w]u)"
ng="tcleval([size mbank2_ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=p50 sig_type=std_logic lab=bank2_d}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=p51 sig_type=std_logic lab=bank2_g}
C {devices/lab_pin.sym} 1860 -300 0 0 {name=p52 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1900 -300 0 1 {name=p53 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2050 -300 0 0 {name=CK2G
model=cap_cmim
w="tcleval([size cbank2_w]u)"
l="tcleval([size cbank2_l]u)"
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2050 -330 0 1 {name=p54 sig_type=std_logic lab=bank2_g}
C {devices/lab_pin.sym} 2050 -270 0 1 {name=p55 sig_type=std_logic lab=outb}
C {sg13g2_pr/rppd.sym} 1750 -120 0 0 {name=RK2D
w="tcleval([size rbank_w]u)"
l="tcleval([size rbank_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1750 -150 0 1 {name=p56 sig_type=std_logic lab=bank2_d}
C {devices/lab_pin.sym} 1750 -90 0 1 {name=p57 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2050 -120 0 0 {name=RK2G
w="tcleval([size rbank_w]u)"
l="tcleval([size rbank_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2050 -150 0 1 {name=p58 sig_type=std_logic lab=bank2_g}
C {devices/lab_pin.sym} 2050 -90 0 1 {name=p59 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2300 -300 0 0 {name=CVD
model=cap_cmim
w="tcleval([size cvar_w]u)"
l="tcleval([size cvar_l]u)"
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2300 -330 0 1 {name=p60 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=p61 sig_type=std_logic lab=varactor_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -300 0 0 {name=MVD
l="tcleval([size mvar_l]u)"
w="tcleval([size mvar_w]u)"
ng="tcleval([size mvar_ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2470 -270 0 1 {name=p62 sig_type=std_logic lab=varactor_well}
C {devices/lab_pin.sym} 2470 -330 0 1 {name=p63 sig_type=std_logic lab=varactor_well}
C {devices/lab_pin.sym} 2430 -300 0 0 {name=p64 sig_type=std_logic lab=varactor_d}
C {devices/lab_pin.sym} 2470 -300 0 1 {name=p65 sig_type=std_logic lab=varactor_well}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 -300 0 0 {name=MVG
l="tcleval([size mvar_l]u)"
w="tcleval([size mvar_w]u)"
ng="tcleval([size mvar_ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2670 -270 0 1 {name=p66 sig_type=std_logic lab=varactor_well}
C {devices/lab_pin.sym} 2670 -330 0 1 {name=p67 sig_type=std_logic lab=varactor_well}
C {devices/lab_pin.sym} 2630 -300 0 0 {name=p68 sig_type=std_logic lab=varactor_g}
C {devices/lab_pin.sym} 2670 -300 0 1 {name=p69 sig_type=std_logic lab=varactor_well}
C {sg13g2_pr/cap_cmim.sym} 2800 -300 0 0 {name=CVG
model=cap_cmim
w="tcleval([size cvar_w]u)"
l="tcleval([size cvar_l]u)"
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2800 -330 0 1 {name=p70 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2800 -270 0 1 {name=p71 sig_type=std_logic lab=varactor_g}
C {sg13g2_pr/rppd.sym} 2300 -120 0 0 {name=RVD
w="tcleval([size rvar_w]u)"
l="tcleval([size rvar_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2300 -150 0 1 {name=p72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 -90 0 1 {name=p73 sig_type=std_logic lab=varactor_d}
C {sg13g2_pr/rppd.sym} 2800 -120 0 0 {name=RVG
w="tcleval([size rvar_w]u)"
l="tcleval([size rvar_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2800 -150 0 1 {name=p74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2800 -90 0 1 {name=p75 sig_type=std_logic lab=varactor_g}
C {sg13g2_pr/rppd.sym} 2550 -120 0 0 {name=RT
w="tcleval([size rtune_w]u)"
l="tcleval([size rtune_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2550 -150 0 1 {name=p76 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2550 -90 0 1 {name=p77 sig_type=std_logic lab=varactor_well}
