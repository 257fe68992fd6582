* Elbal ring-down after an input pulse
.include ../spice/elbal.spice
.param rs=75 pulse=20m

vdd vsup 0 {vdd}
rsup vsup vddi 1
iref vddi iref 100u

* mode pin through 100 ohm, 0 V in the normal mode and vdd in the bypass
vbyp bypsrc 0 {bypass * vdd}
rbyp bypsrc byp 100

* 200 ps pulse at 10 ns through the source resistance
vs src 0 dc 0 pulse(0 {pulse} 10n 20p 20p 200p 1)
rsrc src sig {rs}
cboard sig in 1n

rload outp outn 2k
cloadp outp 0 0.25p
cloadn outn 0 0.25p

xdut in outp outn iref byp vddi 0 elbal

.control
set wr_singlescale
set wr_vecnames

* same operating point, with and without the pulse
* Steps of 10 ps resolve the pulse edges; 5 ps gave the same ring_ratio in twice the time.
tran 10p 50n 0 10p
wrdata stab_pulse.dat outp outn
alterparam pulse = 0
reset
tran 10p 50n 0 10p
wrdata stab_quiet.dat outp outn
.endc
.end
