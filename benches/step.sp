* Elbal gain step of the bypass, 10 MHz to 3 GHz
.include ../spice/elbal.spice

vdd vsup 0 {vdd}
rsup vsup vddi 1
iref vddi iref 100u

* mode pin through 100 ohm, set from .control below
vbyp bypsrc 0 {bypass * vdd}
rbyp bypsrc byp 100

* 75 ohm source and board coupling capacitor
vs src 0 dc 0 ac 1
rs src sig 75
cboard sig in 1n

* mixer switch pair
rload outp outn 2k
cloadp outp 0 0.25p
cloadn outn 0 0.25p

xdut in outp outn iref byp vddi 0 elbal

.control
set wr_singlescale
set wr_vecnames

* The configuration's include sets bypass, so each sweep sets its own mode.
* sweep the normal mode
alterparam bypass = 0
reset
ac dec 50 10meg 3g
let iin = -i(vs)
wrdata step_normal.dat in outp outn iin

* sweep the bypass
alterparam bypass = 1
reset
ac dec 50 10meg 3g
let iin = -i(vs)
wrdata step_bypass.dat in outp outn iin
.endc
.end
