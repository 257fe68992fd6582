* Elbal power-up and main function at 500 MHz
.include ../spice/elbal.spice

* supply and reference ramp together from 0 V
vdd vsup 0 pwl(0 0 100n {vdd})
rsup vsup vddi 1
iref vddi iref pwl(0 0 100n 100u)

* 75 ohm source, -40 dBm available from 3 us, board coupling capacitor
vs src 0 dc 0 sin(0 7.746m 500meg 3u)
rs src sig 75
cboard sig in 1n

* mixer switch pair
rload outp outn 2k
cloadp outp 0 0.25p
cloadn outn 0 0.25p

xdut in outp outn iref vddi 0 elbal

.save v(in) v(outp) v(outn) v(vsup) i(vdd)
.save @n.xdut.xcasc.xrlp.nr1[ibody] @n.xdut.xcasc.xrln.nr1[ibody] @n.xdut.xcasc.xrbld.nr1[ibody]

.control
set wr_singlescale
set wr_vecnames
tran 1n 3.07u 0 50p uic
let isup = -i(vdd)
let irlp = abs(@n.xdut.xcasc.xrlp.nr1[ibody])
let irln = abs(@n.xdut.xcasc.xrln.nr1[ibody])
let irbld = abs(@n.xdut.xcasc.xrbld.nr1[ibody])




wrdata tran.dat in outp outn vsup isup irlp irln irbld
.endc
.end
