* Elbal operating point for the design notes
.include ../spice/elbal.spice

vdd vsup 0 {vdd}
rsup vsup vddi 1
iref vddi iref 100u

* mode pin through 100 ohm, 0 V in the normal mode and vdd in the bypass
vbyp bypsrc 0 {bypass * vdd}
rbyp bypsrc byp 100

vs src 0 dc 0
rs src sig 75
cboard sig in 1n

rload outp outn 2k
cloadp outp 0 0.25p
cloadn outn 0 0.25p

xdut in outp outn iref byp vddi 0 elbal

.control
op
print v(in) v(outp) v(outn) v(vddi) v(xdut.dcg) v(xdut.x) v(xdut.dbld) v(xdut.vb_cas) v(xdut.vb_casn)

* small-signal parameters of one device of each group
show n.xdut.xcasc.xma[1].nsg13_hv_nmos : ids gm gmb gds vds vdss
show n.xdut.xcasc.xmb[1].nsg13_hv_nmos : ids gm gmb gds vds vdss
show n.xdut.xcs.xmbld[1].nsg13_hv_nmos : ids gm gmb gds vds vdss
show n.xdut.xcg.xmcg[1].nsg13_hv_nmos : ids gm gmb gds vds vdss
show n.xdut.xcs.xmcs[1].nsg13_hv_nmos : ids gm gmb gds vds vdss
show n.xdut.xcg.xmsink[1].nsg13_hv_nmos : ids gm gmb gds vds vdss
show n.xdut.xfb.xmf.nsg13_hv_nmos : ids gm gmb gds vds vdss
show n.xdut.xcasc.xrbld.nr1 : r_dc
.endc
.end
