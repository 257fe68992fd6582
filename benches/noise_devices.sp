* Elbal noise contributions by device
.include ../spice/elbal.spice

vdd vsup 0 {vdd}
rsup vsup vddi 1
iref vddi iref 100u

* mode pin through 100 ohm, 0 V in the normal mode and vdd in the bypass
vbyp bypsrc 0 {bypass * vdd}
rbyp bypsrc byp 100

* source at 290 K, as in the noise bench
vs src 0 dc 0 ac 1
rs src sig 75 temp=-10.15
cboard sig in 1n

rload outp outn 2k noisy=0
cloadp outp 0 0.25p
cloadn outn 0 0.25p

xdut in outp outn iref byp vddi 0 elbal

.control
noise v(outp,outn) vs lin 3 48meg 860meg 1
setplot previous
set filetype=ascii
write noise_devices.raw
.endc
.end
