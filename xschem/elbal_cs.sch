v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elbal_cs} -440 -260 0 0 0.5 0.5 {}
T {same as MB} 90 -85 0 0 0.3 0.3 {}
T {8 x 68u: gm 32 mS at 3.8 mA; 8.5u fingers trim the input capacitance} 90 55 0 0 0.3 0.3 {}
T {2 x 7.4 pF: 4% loss against MCS Cgg} -230 15 0 1 0.3 0.3 {}
T {15.6 kohm: its noise kept off the gate at 48 MHz, tau 240 ns with CIN} -150 205 0 1 0.3 0.3 {}
N -400 -40 -20 -40 {lab=vb_casn}
N 20 -70 20 -120 {lab=dbld}
N 20 -120 300 -120 {lab=dbld}
N 20 -10 20 30 {lab=x}
N 20 30 20 70 {lab=x}
N 20 30 300 30 {lab=x}
N -400 0 -200 0 {lab=in}
N -200 0 -200 20 {lab=in}
N -200 80 -200 100 {lab=gcs}
N -200 100 -120 100 {lab=gcs}
N -120 100 -20 100 {lab=gcs}
N -120 100 -120 130 {lab=gcs}
N -120 190 -120 240 {lab=vg_cs}
N -120 240 -400 240 {lab=vg_cs}
N 20 130 20 280 {lab=vss}
N 20 280 300 280 {lab=vss}
N 20 -40 120 -40 {lab=vss}
N 20 100 120 100 {lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in sim_pinnumber=1}
C {opin.sym} 300 30 0 0 {name=p2 lab=x sim_pinnumber=2}
C {opin.sym} 300 -120 0 0 {name=p3 lab=dbld sim_pinnumber=3}
C {ipin.sym} -400 240 0 0 {name=p4 lab=vg_cs sim_pinnumber=4}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=vb_casn sim_pinnumber=5}
C {iopin.sym} 300 280 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=MBLD[1:2]
w=50u
l=0.8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MCS[1:8]
w=68u
l=0.45u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -200 50 0 0 {name=CIN[1:2]
w=70u
l=70u
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -120 160 0 1 {name=RCS
w=0.5u
l=30u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {lab_wire.sym} -70 100 0 0 {name=l1 sig_type=std_logic lab=gcs}
C {lab_pin.sym} 120 -40 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 2 0 {name=l3 sig_type=std_logic lab=vss}
