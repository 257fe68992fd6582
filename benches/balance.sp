* Elbal output balance at 860 MHz
.include ../spice/elbal.spice

vdd vsup 0 {vdd}
rsup vsup vddi 1
iref vddi iref 100u

* mode pin through 100 ohm, 0 V in the normal mode and vdd in the bypass
vbyp bypsrc 0 {bypass * vdd}
rbyp bypsrc byp 100

vs src 0 dc 0 ac 1
rs src sig 75
cboard sig in 1n

rload outp outn 2k
cloadp outp 0 0.25p
cloadn outn 0 0.25p

xdut in outp outn iref byp vddi 0 elbal

.control
set wr_singlescale
set wr_vecnames

* branch current ratio at the operating point, from the drops across equal loads
op
let dc_irln_over_irlp = (v(vddi) - v(outn)) / (v(vddi) - v(outp))
print dc_irln_over_irlp

ac lin 1 860meg 860meg
wrdata balance.dat outp outn
.endc
.end
