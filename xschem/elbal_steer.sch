v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elbal_steer} -440 -340 0 0 0.5 0.5 {}
T {14 x 32u, L 0.6, fingers as MA: 0.22 of the CG current reaches outp in the bypass} 60 -45 0 0 0.3 0.3 {}
T {15 x 50u, L 0.8, as MB: 0.11 of the CS current reaches outn in the bypass} 660 -45 0 0 0.3 0.3 {}
T {gate of MAS on vb_cas in the bypass: 400u keeps it near 10 ohm, so it bounces with MA} -40 360 0 0 0.3 0.3 {}
T {gate of MBS on vb_casn in the bypass: 1000u, about 10 ohm at 2.2 V} 560 360 0 0 0.3 0.3 {}
T {CD 0.45 pF on dcg in the bypass only: the steering speeds dcg up more than x} 60 650 0 0 0.3 0.3 {}
T {holds td at vdd in the normal mode; long, so its noise stays off dcg} 310 650 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=dcg sim_pinnumber=1}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=x sim_pinnumber=2}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=vb_cas sim_pinnumber=3}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=vb_casn sim_pinnumber=4}
C {ipin.sym} -400 0 0 0 {name=p5 lab=byp_on sim_pinnumber=5}
C {ipin.sym} -400 40 0 0 {name=p6 lab=byp_off sim_pinnumber=6}
C {iopin.sym} -400 80 0 1 {name=p7 lab=vdd sim_pinnumber=7}
C {iopin.sym} -400 120 0 1 {name=p8 lab=vss sim_pinnumber=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MAS[1:14]
w=32u
l=0.6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 1 0 {name=l1 sig_type=std_logic lab=dcg}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gsa}
C {lab_pin.sym} 20 30 3 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MBS[1:15]
w=50u
l=0.8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 1 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=gsb}
C {lab_pin.sym} 620 30 3 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPA
w=400u
l=0.45u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 330 3 0 {name=l9 sig_type=std_logic lab=gsa}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=byp_off}
C {lab_pin.sym} 20 270 1 0 {name=l11 sig_type=std_logic lab=vb_cas}
C {lab_pin.sym} 20 300 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 300 0 0 {name=MDA
w=4u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 270 270 1 0 {name=l13 sig_type=std_logic lab=gsa}
C {lab_pin.sym} 230 300 0 0 {name=l14 sig_type=std_logic lab=byp_off}
C {lab_pin.sym} 270 330 3 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 300 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MPB
w=1000u
l=0.45u
ng=50
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 330 3 0 {name=l17 sig_type=std_logic lab=gsb}
C {lab_pin.sym} 580 300 0 0 {name=l18 sig_type=std_logic lab=byp_off}
C {lab_pin.sym} 620 270 1 0 {name=l19 sig_type=std_logic lab=vb_casn}
C {lab_pin.sym} 620 300 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 300 0 0 {name=MDB
w=4u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 270 1 0 {name=l21 sig_type=std_logic lab=gsb}
C {lab_pin.sym} 830 300 0 0 {name=l22 sig_type=std_logic lab=byp_off}
C {lab_pin.sym} 870 330 3 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 300 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MSD
w=60u
l=0.45u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 1 0 {name=l25 sig_type=std_logic lab=td}
C {lab_pin.sym} -20 600 0 0 {name=l26 sig_type=std_logic lab=byp_on}
C {lab_pin.sym} 20 630 3 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 600 0 0 {name=MUD
w=0.5u
l=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 270 630 3 0 {name=l29 sig_type=std_logic lab=td}
C {lab_pin.sym} 230 600 0 0 {name=l30 sig_type=std_logic lab=byp_on}
C {lab_pin.sym} 270 570 1 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 600 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -100 600 0 0 {name=CD
model=cap_cmim
w=17u
l=17u
m=1
spiceprefix=X
}
C {lab_pin.sym} -100 570 1 0 {name=lc1 sig_type=std_logic lab=dcg}
C {lab_pin.sym} -100 630 3 0 {name=lc2 sig_type=std_logic lab=td}
