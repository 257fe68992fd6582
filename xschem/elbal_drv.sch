v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elbal_drv} -440 -340 0 0 0.5 0.5 {}
T {weak pull-down: an open byp selects the normal mode} -260 50 0 0 0.3 0.3 {}
T {byp_off high in the normal mode} 60 -150 0 0 0.3 0.3 {}
T {byp_on high in the bypass} 360 -150 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=byp sim_pinnumber=1}
C {opin.sym} -400 -120 0 0 {name=p2 lab=byp_on sim_pinnumber=2}
C {opin.sym} -400 -80 0 0 {name=p3 lab=byp_off sim_pinnumber=3}
C {iopin.sym} -400 -40 0 1 {name=p4 lab=vdd sim_pinnumber=4}
C {iopin.sym} -400 0 0 1 {name=p5 lab=vss sim_pinnumber=5}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=MPW
w=0.5u
l=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -30 1 0 {name=l1 sig_type=std_logic lab=byp}
C {lab_pin.sym} -220 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 30 3 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP1
w=16u
l=0.45u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -70 3 0 {name=l5 sig_type=std_logic lab=byp_off}
C {lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=byp}
C {lab_pin.sym} 20 -130 1 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1
w=8u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 1 0 {name=l9 sig_type=std_logic lab=byp_off}
C {lab_pin.sym} -20 100 0 0 {name=l10 sig_type=std_logic lab=byp}
C {lab_pin.sym} 20 130 3 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MP2
w=16u
l=0.45u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -70 3 0 {name=l13 sig_type=std_logic lab=byp_on}
C {lab_pin.sym} 280 -100 0 0 {name=l14 sig_type=std_logic lab=byp_off}
C {lab_pin.sym} 320 -130 1 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -100 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN2
w=8u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 70 1 0 {name=l17 sig_type=std_logic lab=byp_on}
C {lab_pin.sym} 280 100 0 0 {name=l18 sig_type=std_logic lab=byp_off}
C {lab_pin.sym} 320 130 3 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 2 0 {name=l20 sig_type=std_logic lab=vss}
