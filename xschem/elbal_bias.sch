v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elbal_bias} -1240 -760 0 0 0.5 0.5 {}
C {ipin.sym} -1200 -640 0 0 {name=p1 lab=iref sim_pinnumber=1}
C {opin.sym} 2600 -640 0 0 {name=p2 lab=vg_cg sim_pinnumber=2}
C {opin.sym} 2600 -600 0 0 {name=p3 lab=vg_cs sim_pinnumber=3}
C {opin.sym} 2600 -560 0 0 {name=p4 lab=vg_f sim_pinnumber=4}
C {opin.sym} 2600 -520 0 0 {name=p5 lab=vb_sink sim_pinnumber=5}
C {opin.sym} 2600 -480 0 0 {name=p6 lab=vb_cas sim_pinnumber=6}
C {opin.sym} 2600 -440 0 0 {name=p7 lab=vb_casn sim_pinnumber=7}
C {iopin.sym} -1200 -600 0 1 {name=p8 lab=vdd sim_pinnumber=8}
C {iopin.sym} -1200 -560 0 1 {name=p9 lab=vss sim_pinnumber=9}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 -200 0 0 {name=MX
w=14.2u
l=0.45u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -780 -230 1 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -820 -200 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} -780 -170 3 0 {name=l3 sig_type=std_logic lab=iref2}
C {lab_pin.sym} -780 -200 2 0 {name=l4 sig_type=std_logic lab=vss}
T {MSR copy: lifts iref for the MN1C gate} -730 -245 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 -60 0 0 {name=MSR
w=14.2u
l=0.45u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -780 -90 1 0 {name=l5 sig_type=std_logic lab=iref2}
C {lab_pin.sym} -820 -60 0 0 {name=l6 sig_type=std_logic lab=iref2}
C {lab_pin.sym} -780 -30 3 0 {name=l7 sig_type=std_logic lab=nsr}
C {lab_pin.sym} -780 -60 2 0 {name=l8 sig_type=std_logic lab=vss}
T {sink replica, 1:21 at iref} -730 -105 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -780 60 0 0 {name=RSR
w=4u
l=63.6u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {lab_pin.sym} -780 30 1 0 {name=l9 sig_type=std_logic lab=nsr}
C {lab_pin.sym} -780 90 3 0 {name=l10 sig_type=std_logic lab=vss}
T {RSINK x 21} -750 45 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 -300 0 0 {name=RSF
w=0.5u
l=40u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {lab_pin.sym} -400 -330 1 0 {name=l11 sig_type=std_logic lab=iref2}
C {lab_pin.sym} -400 -270 3 0 {name=l12 sig_type=std_logic lab=vb_sink}
T {sink bias filter} -370 -315 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -550 250 0 0 {name=CSF
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X}
C {lab_pin.sym} -550 220 1 0 {name=l13 sig_type=std_logic lab=vb_sink}
C {lab_pin.sym} -550 280 3 0 {name=l14 sig_type=std_logic lab=vss}
T {10 kHz with RSF} -520 235 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MN1C
w=1.2u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -150 1 0 {name=l15 sig_type=std_logic lab=np}
C {lab_pin.sym} -20 -120 0 0 {name=l16 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -90 3 0 {name=l17 sig_type=std_logic lab=nn1c}
C {lab_pin.sym} 20 -120 2 0 {name=l18 sig_type=std_logic lab=vss}
T {narrow: MN1 drain near the level of in} 70 -165 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN1
w=9.375u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 1 0 {name=l19 sig_type=std_logic lab=nn1c}
C {lab_pin.sym} -20 60 0 0 {name=l20 sig_type=std_logic lab=vb_sink}
C {lab_pin.sym} 20 90 3 0 {name=l21 sig_type=std_logic lab=nn1}
C {lab_pin.sym} 20 60 2 0 {name=l22 sig_type=std_logic lab=vss}
T {one sink finger: Isink/32} 70 15 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=RN1[1]
w=2u
l=6u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {lab_pin.sym} 20 170 1 0 {name=l23 sig_type=std_logic lab=nn1}
C {lab_pin.sym} 20 230 3 0 {name=l24 sig_type=std_logic lab=nr1}
T {RSINK x 32, same units} 50 185 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 110 200 0 0 {name=RN1[2]
w=2u
l=6u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {lab_pin.sym} 110 170 1 0 {name=l25 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 110 230 3 0 {name=l26 sig_type=std_logic lab=nr2}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RN1[3]
w=2u
l=6u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {lab_pin.sym} 200 170 1 0 {name=l27 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 200 230 3 0 {name=l28 sig_type=std_logic lab=nr3}
C {sg13g2_pr/rppd.sym} 290 200 0 0 {name=RN1[4]
w=2u
l=6u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {lab_pin.sym} 290 170 1 0 {name=l29 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 290 230 3 0 {name=l30 sig_type=std_logic lab=nr4}
C {sg13g2_pr/rppd.sym} 380 200 0 0 {name=RN1[5]
w=2u
l=6u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {lab_pin.sym} 380 170 1 0 {name=l31 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 380 230 3 0 {name=l32 sig_type=std_logic lab=nr5}
C {sg13g2_pr/rppd.sym} 470 200 0 0 {name=RN1[6]
w=2u
l=6u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {lab_pin.sym} 470 170 1 0 {name=l33 sig_type=std_logic lab=nr5}
C {lab_pin.sym} 470 230 3 0 {name=l34 sig_type=std_logic lab=nr6}
C {sg13g2_pr/rppd.sym} 560 200 0 0 {name=RN1[7]
w=2u
l=6u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {lab_pin.sym} 560 170 1 0 {name=l35 sig_type=std_logic lab=nr6}
C {lab_pin.sym} 560 230 3 0 {name=l36 sig_type=std_logic lab=nr7}
C {sg13g2_pr/rppd.sym} 650 200 0 0 {name=RN1[8]
w=2u
l=6u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {lab_pin.sym} 650 170 1 0 {name=l37 sig_type=std_logic lab=nr7}
C {lab_pin.sym} 650 230 3 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MP0
w=33u
l=3u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -430 1 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l40 sig_type=std_logic lab=np}
C {lab_pin.sym} 20 -370 3 0 {name=l41 sig_type=std_logic lab=np}
C {lab_pin.sym} 20 -400 2 0 {name=l42 sig_type=std_logic lab=vdd}
T {reference diode, 5.5u fingers} 70 -445 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -150 -400 0 0 {name=CP
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} -150 -430 1 0 {name=l43 sig_type=std_logic lab=np}
C {lab_pin.sym} -150 -370 3 0 {name=l44 sig_type=std_logic lab=vdd}
T {mirror gate filter} -120 -415 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MP1
w=27.5u
l=3u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -430 1 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l46 sig_type=std_logic lab=np}
C {lab_pin.sym} 620 -370 3 0 {name=l47 sig_type=std_logic lab=vg_cg}
C {lab_pin.sym} 620 -400 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {5 fingers} 670 -445 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -60 0 0 {name=MCGR
w=4.5u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -90 1 0 {name=l49 sig_type=std_logic lab=vg_cg}
C {lab_pin.sym} 580 -60 0 0 {name=l50 sig_type=std_logic lab=vg_cg}
C {lab_pin.sym} 620 -30 3 0 {name=l51 sig_type=std_logic lab=inr}
C {lab_pin.sym} 620 -60 2 0 {name=l52 sig_type=std_logic lab=vss}
T {MCG/43} 670 -105 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MP2
w=5.5u
l=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -430 1 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l54 sig_type=std_logic lab=np}
C {lab_pin.sym} 1020 -370 3 0 {name=l55 sig_type=std_logic lab=vg_f}
C {lab_pin.sym} 1020 -400 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {1 finger} 1070 -445 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -60 0 0 {name=MFR
w=0.5u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -90 1 0 {name=l57 sig_type=std_logic lab=vg_f}
C {lab_pin.sym} 980 -60 0 0 {name=l58 sig_type=std_logic lab=vg_f}
C {lab_pin.sym} 1020 -30 3 0 {name=l59 sig_type=std_logic lab=inr}
C {lab_pin.sym} 1020 -60 2 0 {name=l60 sig_type=std_logic lab=vss}
T {sets MF near 70 uA} 1070 -105 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 620 60 0 0 {name=RINR
w=0.5u
l=27u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {lab_pin.sym} 620 30 1 0 {name=l61 sig_type=std_logic lab=inr}
C {lab_pin.sym} 620 90 3 0 {name=l62 sig_type=std_logic lab=vss}
T {14 kohm: in at 0.87 V} 650 45 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 450 250 0 0 {name=CCG
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {lab_pin.sym} 450 220 1 0 {name=l63 sig_type=std_logic lab=vg_cg}
C {lab_pin.sym} 450 280 3 0 {name=l64 sig_type=std_logic lab=vss}
T {CG gate AC ground} 480 235 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 950 250 0 0 {name=CFB
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 950 220 1 0 {name=l65 sig_type=std_logic lab=vg_f}
C {lab_pin.sym} 950 280 3 0 {name=l66 sig_type=std_logic lab=vss}
T {vg_f AC ground} 980 235 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=MP3
w=126.5u
l=3u
ng=23
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -430 1 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l68 sig_type=std_logic lab=np}
C {lab_pin.sym} 1520 -370 3 0 {name=l69 sig_type=std_logic lab=vb_casn}
C {lab_pin.sym} 1520 -400 2 0 {name=l70 sig_type=std_logic lab=vdd}
T {23 fingers: Ics = 2 Icg} 1570 -445 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -200 0 0 {name=MBR
w=12.5u
l=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -230 1 0 {name=l71 sig_type=std_logic lab=vb_casn}
C {lab_pin.sym} 1480 -200 0 0 {name=l72 sig_type=std_logic lab=vb_casn}
C {lab_pin.sym} 1520 -170 3 0 {name=l73 sig_type=std_logic lab=vg_cs}
C {lab_pin.sym} 1520 -200 2 0 {name=l74 sig_type=std_logic lab=vss}
T {one MB finger} 1570 -245 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -60 0 0 {name=MCSR[1:4]
w=8.5u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -90 1 0 {name=l75 sig_type=std_logic lab=vg_cs}
C {lab_pin.sym} 1480 -60 0 0 {name=l76 sig_type=std_logic lab=vg_cs}
C {lab_pin.sym} 1520 -30 3 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -60 2 0 {name=l78 sig_type=std_logic lab=vss}
T {MCS/16, four devices for four mismatch draws} 1570 -105 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1450 250 0 0 {name=CCS
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 1450 220 1 0 {name=l79 sig_type=std_logic lab=vg_cs}
C {lab_pin.sym} 1450 280 3 0 {name=l80 sig_type=std_logic lab=vss}
T {vg_cs AC ground} 1480 235 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1650 250 0 0 {name=CCASN
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
C {lab_pin.sym} 1650 220 1 0 {name=l81 sig_type=std_logic lab=vb_casn}
C {lab_pin.sym} 1650 280 3 0 {name=l82 sig_type=std_logic lab=vss}
T {MB gate AC ground} 1680 235 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -400 0 0 {name=MP4
w=9u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -430 1 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -400 0 0 {name=l84 sig_type=std_logic lab=np}
C {lab_pin.sym} 2120 -370 3 0 {name=l85 sig_type=std_logic lab=vb_cas}
C {lab_pin.sym} 2120 -400 2 0 {name=l86 sig_type=std_logic lab=vdd}
T {short L: saturated at 3.0 V} 2170 -445 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -60 0 0 {name=MAR
w=1.4u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -90 1 0 {name=l87 sig_type=std_logic lab=vb_cas}
C {lab_pin.sym} 2080 -60 0 0 {name=l88 sig_type=std_logic lab=vb_cas}
C {lab_pin.sym} 2120 -30 3 0 {name=l89 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2120 -60 2 0 {name=l90 sig_type=std_logic lab=vss}
T {MA/91} 2170 -105 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2120 60 0 0 {name=RCAS
w=0.5u
l=100u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {lab_pin.sym} 2120 30 1 0 {name=l91 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2120 90 3 0 {name=l92 sig_type=std_logic lab=vss}
T {52 kohm: dcg near 1.3 V} 2150 45 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1950 250 0 0 {name=CCAS
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
C {lab_pin.sym} 1950 220 1 0 {name=l93 sig_type=std_logic lab=vb_cas}
C {lab_pin.sym} 1950 280 3 0 {name=l94 sig_type=std_logic lab=vss}
T {MA gate AC ground} 1980 235 0 0 0.3 0.3 {}
