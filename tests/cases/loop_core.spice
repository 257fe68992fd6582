* Synthetic Elbal core with a known MF loop
* The kit's device names stand for ideal parts, so the loop bench finds CF and MF as in the
* real netlist. The input conductance is 20 mS, MF has a gm of 1 mS and outp follows in with a
* gain of 4, so the loop takes 4 mS from 21 mS and the return ratio is 4 mS over 21 mS plus the
* source admittance. CF is 1 nF to keep MF's gate at outp's level down to 10 MHz.

.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus 1n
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

.subckt elbal in outp outn iref vdd vss
rin in vss 50
ecg outp vss in vss 4
ecs outn vss in vss -4
vbias vg_f vss 2
riref iref vss 10k
* a MIM from outp to the gate of a device that is no follower into in
XCdecoy outp gdecoy cap_cmim w=10u l=10u
rdecoy gdecoy vss 1meg
XMdecoy vdd gdecoy vss vss sg13_hv_nmos w=1u l=0.45u
xfb outp outn in vg_f vdd vss elbal_fb
.ends elbal
