v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elbal_fb} -440 -300 0 0 0.5 0.5 {}
T {0.6 pF coupling from outp} -150 -115 0 1 0.3 0.3 {}
T {52 kohm: corner 5 MHz with CF} -150 105 0 1 0.3 0.3 {}
T {gmF 0.4 mS at 75 uA: half the first cut, input C} 90 -45 0 0 0.3 0.3 {}
T {same as CF} 350 -115 0 1 0.3 0.3 {}
T {same as RF} 350 50 0 1 0.3 0.3 {}
T {dummy, MF gate load on outn} 590 -45 0 0 0.3 0.3 {}
N -400 -140 -120 -140 {lab=outp}
N -120 -140 -120 -110 {lab=outp}
N -120 -50 -120 0 {lab=gf}
N -120 0 -20 0 {lab=gf}
N -120 0 -120 30 {lab=gf}
N -120 90 -120 140 {lab=vg_f}
N -120 140 -400 140 {lab=vg_f}
N 20 -30 20 -50 {lab=vdd}
N 20 30 20 200 {lab=in}
N 20 200 800 200 {lab=in}
N 20 0 120 0 {lab=vss}
N -400 -200 380 -200 {lab=outn}
N 380 -200 380 -110 {lab=outn}
N 380 -50 380 0 {lab=gfd}
N 380 0 480 0 {lab=gfd}
N 380 0 380 30 {lab=gfd}
N 380 90 380 110 {lab=vg_f}
N 520 -30 520 -50 {lab=in}
N 520 30 520 50 {lab=in}
N 520 0 620 0 {lab=vss}
C {ipin.sym} -400 -140 0 0 {name=p1 lab=outp sim_pinnumber=1}
C {ipin.sym} -400 -200 0 0 {name=p2 lab=outn sim_pinnumber=2}
C {opin.sym} 800 200 0 0 {name=p3 lab=in sim_pinnumber=3}
C {ipin.sym} -400 140 0 0 {name=p4 lab=vg_f sim_pinnumber=4}
C {iopin.sym} 800 -200 0 0 {name=p5 lab=vdd sim_pinnumber=5}
C {iopin.sym} 800 240 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/cap_cmim.sym} -120 -80 0 0 {name=CF
w=20u
l=20u
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -120 60 0 1 {name=RF
w=0.5u
l=100u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MF
w=2.5u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 380 -80 0 0 {name=CFd
w=20u
l=20u
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 380 60 0 0 {name=RFd
w=0.5u
l=100u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MFd
w=2.5u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=gf}
C {lab_pin.sym} 20 -50 1 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 0 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} 440 0 0 0 {name=l4 sig_type=std_logic lab=gfd}
C {lab_pin.sym} 380 110 3 0 {name=l5 sig_type=std_logic lab=vg_f}
C {lab_pin.sym} 520 -50 1 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 520 50 3 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 0 2 0 {name=l8 sig_type=std_logic lab=vss}
