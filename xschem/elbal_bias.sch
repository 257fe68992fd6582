v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elbal_bias} -1240 -560 0 0 0.5 0.5 {}
T {sink replica 1:21.2 at iref} -710 -165 0 0 0.3 0.3 {}
T {RSINK x 21.2} -810 20 0 1 0.3 0.3 {}
T {sink bias filter} -430 -255 0 1 0.3 0.3 {}
T {PMOS reference diode} 90 -345 0 0 0.3 0.3 {}
T {1/4 of the replica: 25 uA} 90 -105 0 0 0.3 0.3 {}
T {45 uA} 590 -345 0 0 0.3 0.3 {}
T {MCG/43} 590 -105 0 0 0.3 0.3 {}
T {12.5 uA} 1090 -345 0 0 0.3 0.3 {}
T {sets MF at 0.16 mA} 1090 -105 0 0 0.3 0.3 {}
T {200 uA} 1590 -345 0 0 0.3 0.3 {}
T {MCS/15, same finger width} 1590 -105 0 0 0.3 0.3 {}
T {25 uA} 2090 -345 0 0 0.3 0.3 {}
T {MA/72} 2090 -105 0 0 0.3 0.3 {}
T {RSR x 4} -10 20 0 1 0.3 0.3 {}
T {13.5 kohm: in at 0.78 V} 990 20 0 1 0.3 0.3 {}
T {57 kohm: dcg and x at 1.35 V} 1990 20 0 1 0.3 0.3 {}
T {sink bias filter} -580 215 0 1 0.3 0.3 {}
T {mirror gate filter} -80 215 0 1 0.3 0.3 {}
T {CG gate AC ground} 420 215 0 1 0.3 0.3 {}
T {vg_f AC ground} 920 215 0 1 0.3 0.3 {}
T {vg_cs AC ground} 1420 215 0 1 0.3 0.3 {}
T {cascode gate AC ground} 1920 215 0 1 0.3 0.3 {}
N -820 -60 -840 -60 {lab=iref}
N -840 -60 -840 -130 {lab=iref}
N -840 -130 -780 -130 {lab=iref}
N -780 -90 -780 -130 {lab=iref}
N -780 -130 -780 -150 {lab=iref}
N -780 -60 -680 -60 {lab=vss}
N -780 -30 -780 0 {lab=nsr}
N -780 60 -780 80 {lab=vss}
N -400 -330 -400 -350 {lab=iref}
N -400 -270 -400 -250 {lab=vb_sink}
N 20 -330 20 -350 {lab=vdd}
N 20 -300 120 -300 {lab=vdd}
N 20 -270 20 -230 {lab=np}
N 20 -230 20 -180 {lab=np}
N 20 -180 80 -180 {lab=np}
N -20 -300 -40 -300 {lab=np}
N -40 -300 -40 -230 {lab=np}
N -40 -230 20 -230 {lab=np}
N 20 -180 20 -130 {lab=np}
N 20 -130 20 -90 {lab=np}
N -20 -60 -60 -60 {lab=vb_sink}
N 20 -60 120 -60 {lab=vss}
N 520 -330 520 -350 {lab=vdd}
N 520 -300 620 -300 {lab=vdd}
N 520 -270 520 -180 {lab=vg_cg}
N 520 -180 580 -180 {lab=vg_cg}
N 480 -300 440 -300 {lab=np}
N 520 -180 520 -130 {lab=vg_cg}
N 520 -130 520 -90 {lab=vg_cg}
N 480 -60 460 -60 {lab=vg_cg}
N 460 -60 460 -130 {lab=vg_cg}
N 460 -130 520 -130 {lab=vg_cg}
N 520 -60 620 -60 {lab=vss}
N 1020 -330 1020 -350 {lab=vdd}
N 1020 -300 1120 -300 {lab=vdd}
N 1020 -270 1020 -180 {lab=vg_f}
N 1020 -180 1080 -180 {lab=vg_f}
N 980 -300 940 -300 {lab=np}
N 1020 -180 1020 -130 {lab=vg_f}
N 1020 -130 1020 -90 {lab=vg_f}
N 980 -60 960 -60 {lab=vg_f}
N 960 -60 960 -130 {lab=vg_f}
N 960 -130 1020 -130 {lab=vg_f}
N 1020 -60 1120 -60 {lab=vss}
N 1520 -330 1520 -350 {lab=vdd}
N 1520 -300 1620 -300 {lab=vdd}
N 1520 -270 1520 -180 {lab=vg_cs}
N 1520 -180 1580 -180 {lab=vg_cs}
N 1480 -300 1440 -300 {lab=np}
N 1520 -180 1520 -130 {lab=vg_cs}
N 1520 -130 1520 -90 {lab=vg_cs}
N 1480 -60 1460 -60 {lab=vg_cs}
N 1460 -60 1460 -130 {lab=vg_cs}
N 1460 -130 1520 -130 {lab=vg_cs}
N 1520 -60 1620 -60 {lab=vss}
N 2020 -330 2020 -350 {lab=vdd}
N 2020 -300 2120 -300 {lab=vdd}
N 2020 -270 2020 -180 {lab=vb_cas}
N 2020 -180 2080 -180 {lab=vb_cas}
N 1980 -300 1940 -300 {lab=np}
N 2020 -180 2020 -130 {lab=vb_cas}
N 2020 -130 2020 -90 {lab=vb_cas}
N 1980 -60 1960 -60 {lab=vb_cas}
N 1960 -60 1960 -130 {lab=vb_cas}
N 1960 -130 2020 -130 {lab=vb_cas}
N 2020 -60 2120 -60 {lab=vss}
N 20 -30 20 0 {lab=nn1}
N 20 60 20 80 {lab=vss}
N 520 -30 520 0 {lab=inr}
N 520 0 1020 0 {lab=inr}
N 1020 -30 1020 0 {lab=inr}
N 1020 60 1020 80 {lab=vss}
N 1520 -30 1520 -10 {lab=vss}
N 2020 -30 2020 0 {lab=ncas}
N 2020 60 2020 80 {lab=vss}
N -550 220 -550 200 {lab=vb_sink}
N -550 280 -550 300 {lab=vss}
N -50 220 -50 200 {lab=np}
N -50 280 -50 300 {lab=vdd}
N 450 220 450 200 {lab=vg_cg}
N 450 280 450 300 {lab=vss}
N 950 220 950 200 {lab=vg_f}
N 950 280 950 300 {lab=vss}
N 1450 220 1450 200 {lab=vg_cs}
N 1450 280 1450 300 {lab=vss}
N 1950 220 1950 200 {lab=vb_cas}
N 1950 280 1950 300 {lab=vss}
C {ipin.sym} -1200 -440 0 0 {name=p1 lab=iref sim_pinnumber=1}
C {opin.sym} 2400 -440 0 0 {name=p2 lab=vg_cg sim_pinnumber=2}
C {opin.sym} 2400 -400 0 0 {name=p3 lab=vg_cs sim_pinnumber=3}
C {opin.sym} 2400 -360 0 0 {name=p4 lab=vg_f sim_pinnumber=4}
C {opin.sym} 2400 -320 0 0 {name=p5 lab=vb_sink sim_pinnumber=5}
C {opin.sym} 2400 -280 0 0 {name=p6 lab=vb_cas sim_pinnumber=6}
C {iopin.sym} -1200 -400 0 1 {name=p7 lab=vdd sim_pinnumber=7}
C {iopin.sym} -1200 -360 0 1 {name=p8 lab=vss sim_pinnumber=8}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 -60 0 0 {name=MSR
w=14.2u
l=0.6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -780 30 0 0 {name=RSR
w=4u
l=63.6u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -400 -300 0 1 {name=RSF
w=0.5u
l=40u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP0
w=4u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=MN1
w=3.54u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=MP1
w=7.2u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -60 0 0 {name=MCGR
w=4.5u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MP2
w=2u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -60 0 0 {name=MFR
w=0.5u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=MP3
w=32u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -60 0 0 {name=MCSR
w=39.2u
l=0.45u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=MP4
w=4u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -60 0 0 {name=MAR
w=1.4u
l=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 20 30 0 0 {name=RN1
w=1u
l=64u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1020 30 0 0 {name=RINR
w=0.5u
l=26u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2020 30 0 0 {name=RCAS
w=0.5u
l=110u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -550 250 0 0 {name=CSF
w=40u
l=40u
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -50 250 0 0 {name=CP
w=20u
l=20u
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 450 250 0 0 {name=CCG
w=60u
l=60u
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 950 250 0 0 {name=CFB
w=20u
l=20u
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1450 250 0 0 {name=CCS
w=20u
l=20u
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1950 250 0 0 {name=CCAS
w=30u
l=30u
m=1
model=cap_cmim
spiceprefix=X
}
C {lab_pin.sym} -780 -150 1 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -680 -60 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} -780 -10 0 0 {name=l3 sig_type=std_logic lab=nsr}
C {lab_pin.sym} -780 80 3 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -350 1 0 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} -400 -250 3 0 {name=l6 sig_type=std_logic lab=vb_sink}
C {lab_pin.sym} 20 -350 1 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -300 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -180 2 0 {name=l9 sig_type=std_logic lab=np}
C {lab_pin.sym} -60 -60 0 0 {name=l10 sig_type=std_logic lab=vb_sink}
C {lab_pin.sym} 120 -60 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -350 1 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -300 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -180 2 0 {name=l14 sig_type=std_logic lab=vg_cg}
C {lab_pin.sym} 440 -300 0 0 {name=l15 sig_type=std_logic lab=np}
C {lab_pin.sym} 620 -60 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -350 1 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -300 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -180 2 0 {name=l19 sig_type=std_logic lab=vg_f}
C {lab_pin.sym} 940 -300 0 0 {name=l20 sig_type=std_logic lab=np}
C {lab_pin.sym} 1120 -60 2 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -350 1 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -300 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -180 2 0 {name=l24 sig_type=std_logic lab=vg_cs}
C {lab_pin.sym} 1440 -300 0 0 {name=l25 sig_type=std_logic lab=np}
C {lab_pin.sym} 1620 -60 2 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -350 1 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -300 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -180 2 0 {name=l29 sig_type=std_logic lab=vb_cas}
C {lab_pin.sym} 1940 -300 0 0 {name=l30 sig_type=std_logic lab=np}
C {lab_pin.sym} 2120 -60 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_wire.sym} 20 -10 0 0 {name=l32 sig_type=std_logic lab=nn1}
C {lab_pin.sym} 20 80 3 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_wire.sym} 770 0 0 0 {name=l34 sig_type=std_logic lab=inr}
C {lab_pin.sym} 1020 80 3 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -10 3 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2020 -10 0 0 {name=l37 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2020 80 3 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -550 200 1 0 {name=l39 sig_type=std_logic lab=vb_sink}
C {lab_pin.sym} -550 300 3 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} -50 200 1 0 {name=l41 sig_type=std_logic lab=np}
C {lab_pin.sym} -50 300 3 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 450 200 1 0 {name=l43 sig_type=std_logic lab=vg_cg}
C {lab_pin.sym} 450 300 3 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 950 200 1 0 {name=l45 sig_type=std_logic lab=vg_f}
C {lab_pin.sym} 950 300 3 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 200 1 0 {name=l47 sig_type=std_logic lab=vg_cs}
C {lab_pin.sym} 1450 300 3 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1950 200 1 0 {name=l49 sig_type=std_logic lab=vb_cas}
C {lab_pin.sym} 1950 300 3 0 {name=l50 sig_type=std_logic lab=vss}
