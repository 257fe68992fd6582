v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elbal_casc} -440 -340 0 0 0.5 0.5 {}
T {2 x 64u, L 0.6: low Vgs for MCG headroom at 3.0 V} 90 -45 0 0 0.3 0.3 {}
T {2 x 50u, L 0.8: rout 20 RLe over 1/gm of MBLD} 590 -45 0 0 0.3 0.3 {}
T {RL 465 ohm, 0.88 V drop: gain at slow_hot, MA headroom at 3.0 V} -10 -85 0 1 0.3 0.3 {}
T {same as RLP} 490 -140 0 1 0.3 0.3 {}
T {RL/(N-1), N = 2} 1270 -140 0 1 0.3 0.3 {}
N 20 -160 20 -220 {lab=vdd}
N 20 -220 520 -220 {lab=vdd}
N 520 -220 520 -160 {lab=vdd}
N 520 -220 1300 -220 {lab=vdd}
N 1300 -220 1300 -160 {lab=vdd}
N 1300 -220 1600 -220 {lab=vdd}
N 20 -100 20 -70 {lab=outp}
N 20 -70 20 -30 {lab=outp}
N 20 -70 80 -70 {lab=outp}
N 520 -100 520 -70 {lab=outn}
N 520 -70 520 -30 {lab=outn}
N 520 -70 580 -70 {lab=outn}
N 1300 -100 1300 -80 {lab=dbld}
N -400 0 -20 0 {lab=vb_cas}
N 480 0 440 0 {lab=vb_casn}
N 20 30 20 80 {lab=dcg}
N 20 80 -400 80 {lab=dcg}
N 520 30 520 120 {lab=x}
N 520 120 -400 120 {lab=x}
N 20 0 120 0 {lab=vss}
N 520 0 620 0 {lab=vss}
C {ipin.sym} -400 80 0 0 {name=p1 lab=dcg sim_pinnumber=1}
C {ipin.sym} -400 120 0 0 {name=p2 lab=x sim_pinnumber=2}
C {ipin.sym} -400 160 0 0 {name=p3 lab=dbld sim_pinnumber=3}
C {ipin.sym} -400 0 0 0 {name=p4 lab=vb_cas sim_pinnumber=4}
C {ipin.sym} -400 40 0 0 {name=p9 lab=vb_casn sim_pinnumber=5}
C {opin.sym} 1600 -40 0 0 {name=p5 lab=outp sim_pinnumber=6}
C {opin.sym} 1600 0 0 0 {name=p6 lab=outn sim_pinnumber=7}
C {iopin.sym} 1600 -220 0 0 {name=p7 lab=vdd sim_pinnumber=8}
C {iopin.sym} 1600 240 0 0 {name=p8 lab=vss sim_pinnumber=9}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MA[1:2]
w=64u
l=0.6u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MB[1:2]
w=50u
l=0.8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 20 -130 0 1 {name=RLP
w=4u
l=6.85u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 520 -130 0 0 {name=RLN
w=4u
l=6.85u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1300 -130 0 0 {name=RBLD
w=4u
l=6.85u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {lab_pin.sym} 80 -70 2 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 -70 2 0 {name=l2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1300 -80 3 0 {name=l3 sig_type=std_logic lab=dbld}
C {lab_pin.sym} 440 0 0 0 {name=l4 sig_type=std_logic lab=vb_casn}
C {lab_pin.sym} 120 0 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 2 0 {name=l6 sig_type=std_logic lab=vss}
