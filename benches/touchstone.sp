* Elbal three-port S-parameters, 10 MHz to 3 GHz
.include ../spice/elbal.spice

vdd vsup 0 {vdd}
rsup vsup vddi 1
iref vddi iref 100u

* mode pin through 100 ohm, 0 V in the normal mode and vdd in the bypass
vbyp bypsrc 0 {bypass * vdd}
rbyp bypsrc byp 100

* 75 ohm ports behind DC blocks
* The 1 uF blocks leave every pin at its own DC level. Port voltages are taken
* at the pins, behind the blocks, so the blocks drop out of S.
vp1 src1 0 dc 0 ac 1
rp1 src1 port1 75
cp1 port1 in 1u

vp2 src2 0 dc 0 ac 0
rp2 src2 port2 75
cp2 port2 outp 1u

vp3 src3 0 dc 0 ac 0
rp3 src3 port3 75
cp3 port3 outn 1u

xdut in outp outn iref byp vddi 0 elbal

.control
set wr_singlescale
set wr_vecnames
save in outp outn vp1#branch vp2#branch vp3#branch

* drive the input
ac dec 50 10meg 3g
let iin = -i(vp1)
let ioutp = -i(vp2)
let ioutn = -i(vp3)
wrdata touchstone_1.dat in outp outn iin ioutp ioutn

* drive outp
alter vp1 acmag = 0
alter vp2 acmag = 1
ac dec 50 10meg 3g
let iin = -i(vp1)
let ioutp = -i(vp2)
let ioutn = -i(vp3)
wrdata touchstone_2.dat in outp outn iin ioutp ioutn

* drive outn
alter vp2 acmag = 0
alter vp3 acmag = 1
ac dec 50 10meg 3g
let iin = -i(vp1)
let ioutp = -i(vp2)
let ioutn = -i(vp3)
wrdata touchstone_3.dat in outp outn iin ioutp ioutn
.endc
.end
