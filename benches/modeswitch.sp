* Elbal mode switching under a 500 MHz tone
.include ../spice/elbal.spice

vdd vsup 0 {vdd}
rsup vsup vddi 1
iref vddi iref 100u

* Hold byp at the mode's level for the operating points, and add the edges in the
* transient. The edges are low at time 0, so the transient starts from the normal mode.
vbyp bypsrc edge {bypass * vdd}
vedge edge 0 pwl(0 0 0.1u 0 0.101u {vdd} 1.8u {vdd} 1.801u 0)
rbyp bypsrc byp 100

* 75 ohm source, -30 dBm available from the operating point, board coupling capacitor
vs src 0 dc 0 sin(0 24.49m 500meg 0)
rs src sig 75
cboard sig in 1n

* mixer switch pair
rload outp outn 2k
cloadp outp 0 0.25p
cloadn outn 0 0.25p

xdut in outp outn iref byp vddi 0 elbal

.save v(in) v(outp) v(outn) v(byp) v(vsup) i(vdd)

.control
set wr_singlescale
set wr_vecnames

* find the input level in each mode
* Write v(in) as in_dc. wrdata puts the op plot's scale, which is in, ahead of it,
* and a name written twice reads as a complex column.
alterparam bypass = 0
reset
op
let in_dc = v(in)
wrdata op_normal.dat in_dc
alterparam bypass = 1
reset
op
let in_dc = v(in)
wrdata op_bypass.dat in_dc

* switch into the bypass and back from the normal operating point
* Amplitudes are only compared between windows, so 40 points a period are enough.
alterparam bypass = 0
reset
tran 50p 3.5u 0 50p
let isup = -i(vdd)
wrdata modeswitch.dat in outp outn byp vsup isup
.endc
.end
