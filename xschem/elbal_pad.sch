v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elbal_pad} -340 -260 0 0 0.5 0.5 {}
T {bond pad: the net in, no device} -340 -40 0 0 0.3 0.3 {}
T {size of the I/O cell sg13g2_DCPDiode, the kit's ESD diode to supply} 200 -115 0 0 0.3 0.3 {}
T {size of the I/O cell sg13g2_DCNDiode, the kit's ESD diode to ground} 200 85 0 0 0.3 0.3 {}
N -300 0 0 0 {lab=in}
N 0 0 160 0 {lab=in}
N 0 -70 0 0 {lab=in}
N 0 0 0 70 {lab=in}
N 160 -70 160 0 {lab=in}
N 160 0 160 70 {lab=in}
N -300 -160 0 -160 {lab=vdd}
N 0 -160 160 -160 {lab=vdd}
N 0 -160 0 -130 {lab=vdd}
N 160 -160 160 -130 {lab=vdd}
N -300 160 0 160 {lab=vss}
N 0 160 160 160 {lab=vss}
N 0 130 0 160 {lab=vss}
N 160 130 160 160 {lab=vss}
C {iopin.sym} -300 0 0 1 {name=p1 lab=in sim_pinnumber=1}
C {iopin.sym} -300 -160 0 1 {name=p2 lab=vdd sim_pinnumber=2}
C {iopin.sym} -300 160 0 1 {name=p3 lab=vss sim_pinnumber=3}
C {sg13g2_pr/dpantenna.sym} 0 -100 0 0 {name=DP1
model=dpantenna
l=1.26u
w=27.78u
spiceprefix=X
}
C {sg13g2_pr/dpantenna.sym} 160 -100 0 0 {name=DP2
model=dpantenna
l=1.26u
w=27.78u
spiceprefix=X
}
C {sg13g2_pr/dantenna.sym} 0 100 0 0 {name=DN1
model=dantenna
l=1.26u
w=27.78u
spiceprefix=X
}
C {sg13g2_pr/dantenna.sym} 160 100 0 0 {name=DN2
model=dantenna
l=1.26u
w=27.78u
spiceprefix=X
}
