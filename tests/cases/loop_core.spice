* Synthetic Elbal core with a known MF loop and CN2
* The kit's device names stand for ideal parts, so the loop bench finds CF, MF, MCG and CN2 as in
* the real netlist. The input conductance is 20 mS, MF has a gm of 1 mS and outp follows in with a
* gain of 4, so the MF loop takes 4 mS from 21 mS. dcg follows in with a gain of 3 behind a pole at
* 1 GHz (1 kohm and 159.155 fF), and CN2 is 0.4 pF, so CN2 adds j*w*0.4p*(1 - 3/(1 + j*f/1G)) to
* the input admittance. A MIM is 2.5 pF/um^2, which makes CF 1 nF to keep MF's gate at outp's level
* down to 10 MHz.

.subckt cap_cmim plus minus w=1u l=1u m=1
c1 plus minus {2.5*w*l}
.ends cap_cmim

.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1
gchannel d s g s 1m
.ends sg13_hv_nmos

.subckt elbal_fb outp outn in vg_f vdd vss
XCF outp gf cap_cmim w=20u l=20u m=1
RF gf vg_f 1meg
XMF vdd gf in vss sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
XCFd outn gfd cap_cmim w=20u l=20u m=1
RFd gfd vg_f 1meg
XMFd in gfd in vss sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
.ends elbal_fb

* vg_cg follows in, so MCG carries no signal and only marks dcg as its drain
.subckt elbal_cg in dcg vg_cg vss
XMCG dcg vg_cg in vss sg13_hv_nmos w=8.5u l=0.45u ng=1 m=1
XCN2 in dcg cap_cmim w=0.4u l=0.4u m=1
.ends elbal_cg

.subckt elbal in outp outn iref byp vdd vss
rin in vss 50
ecg outp vss in vss 4
ecs outn vss in vss -4
vbias vg_f vss 2
riref iref vss 10k

* dcg behind a pole at 1 GHz
elag lagin vss in vss 1
rlag lagin lag 1k
clag lag vss 159.155f
edcg dcg vss lag vss 3
evg vg_cg vss in vss 1
xcg in dcg vg_cg vss elbal_cg

* a MIM from outp to the gate of a device that is no follower into in
XCdecoy outp gdecoy cap_cmim w=10u l=10u
rdecoy gdecoy vss 1meg
XMdecoy vdd gdecoy vss vss sg13_hv_nmos w=1u l=0.45u

* MIMs from in to the drains of devices that are not MCG, across no signal
edecoy ndecoy vss in vss 1
XCNgate in ndecoy cap_cmim w=10u l=10u
XMNgate ndecoy in in vss sg13_hv_nmos w=1u l=0.45u
XCNsource in ndecoy cap_cmim w=10u l=10u
XMNsource ndecoy vg_cg vss vss sg13_hv_nmos w=1u l=0.45u

xfb outp outn in vg_f vdd vss elbal_fb
.ends elbal
