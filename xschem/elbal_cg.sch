v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elbal_cg} -240 -300 0 0 0.5 0.5 {}
T {3 x 73.6u: gm+gmb 16.5 mS at 1.9 mA, gain balance centred over the corners with the bypass drawn} 90 -145 0 0 0.3 0.3 {}
T {4 x 75u: 1.9 mA, 0.2 V above Vdsat at tt} 90 15 0 0 0.3 0.3 {}
T {4 x 810 ohm: sink noise term 0.3, units shared with RN1} -10 140 0 1 0.3 0.3 {}
T {CN2 0.3 pF: dcg follows in at 1.7, so it cancels 0.2 pF at in} -180 -240 0 0 0.3 0.3 {}
T {CPHASE 0.04 pF and CN2's load set the dcg pole for phase balance with x} 190 -150 0 0 0.3 0.3 {}
N -200 -100 -20 -100 {lab=vg_cg}
N -200 60 -20 60 {lab=vb_sink}
N 20 -130 20 -180 {lab=dcg}
N 20 -180 240 -180 {lab=dcg}
N 160 -180 160 -170 {lab=dcg}
N -200 -20 20 -20 {lab=in}
N 20 -70 20 -20 {lab=in}
N 20 -20 20 30 {lab=in}
N 20 90 20 120 {lab=nsink}
N 20 180 20 220 {lab=vss}
N 20 220 240 220 {lab=vss}
N 20 -100 120 -100 {lab=vss}
N 20 60 120 60 {lab=vss}
C {ipin.sym} -200 -20 0 0 {name=p1 lab=in sim_pinnumber=1}
C {opin.sym} 240 -180 0 0 {name=p2 lab=dcg sim_pinnumber=2}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=vg_cg sim_pinnumber=3}
C {ipin.sym} -200 60 0 0 {name=p4 lab=vb_sink sim_pinnumber=4}
C {iopin.sym} 240 220 0 0 {name=p5 lab=vss sim_pinnumber=5}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MCG[1:3]
w=73.6u
l=0.45u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MSINK[1:4]
w=75u
l=0.45u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 20 150 0 0 {name=RSINK[1:4]
w=2u
l=6u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {lab_wire.sym} 20 110 0 0 {name=l1 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 120 -100 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 60 2 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 160 -140 0 0 {name=CPHASE
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X}
C {lab_pin.sym} 160 -110 3 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 80 -160 0 0 {name=CN2
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X}
C {lab_pin.sym} 80 -190 1 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 80 -130 3 0 {name=l6 sig_type=std_logic lab=dcg}
