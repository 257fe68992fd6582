* Elbal power-up and main function at 500 MHz
.include ../spice/elbal.spice

* supply and reference ramp together from 0 V
vdd vsup 0 pwl(0 0 100n {vdd})
rsup vsup vddi 1
iref vddi iref pwl(0 0 100n 100u)

* mode pin through 100 ohm, ramping with the supply
vbyp bypsrc 0 pwl(0 0 100n {bypass * vdd})
rbyp bypsrc byp 100

* 75 ohm source, -40 dBm available from 3 us, board coupling capacitor
vs src 0 dc 0 sin(0 7.746m 500meg 3u)
rs src sig 75
cboard sig in 1n

* mixer switch pair
rload outp outn 2k
cloadp outp 0 0.25p
cloadn outn 0 0.25p

xdut in outp outn iref byp vddi 0 elbal

.save v(in) v(outp) v(outn) v(vsup) v(vddi) v(xdut.dbld) i(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 1n 3.07u 0 50p uic
let isup = -i(vdd)

* drops across the loads, which are cut from the same segments
let vrlp = v(vddi) - v(outp)
let vrln = v(vddi) - v(outn)
let vrbld = v(vddi) - v(xdut.dbld)
wrdata tran.dat in outp outn vsup isup vrlp vrln vrbld
.endc
.end
