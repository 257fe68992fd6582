* Elbal behind the input pad and bond wire
.include ../spice/elbal.spice
.include ../build/netlist/elbal_pad.spice
.param rs=75 lbond=1n pulse=20m

vdd vsup 0 {vdd}
rsup vsup vddi 1
iref vddi iref 100u

* mode pin through 100 ohm, 0 V in the normal mode and vdd in the bypass
vbyp bypsrc 0 {bypass * vdd}
rbyp bypsrc byp 100

* source held at 290 K, board capacitor and bond wire
* ngspice takes a resistor's own temp as an offset from tnom (27 C), so -10.15 gives 290 K.
* The post script checks that temperature from the source's own noise.
vs src 0 dc 0 ac 1 pulse(0 {pulse} 10n 20p 20p 200p 1)
rsrc src sig {rs} temp=-10.15
cboard sig board 1n
lbond board pin {lbond}

* pad and ESD diodes, then the core
xpad pin vddi 0 elbal_pad
xdut pin outp outn iref byp vddi 0 elbal

* mixer switch pair, load model noiseless
rload outp outn 2k noisy=0
cloadp outp 0 0.25p
cloadn outn 0 0.25p

.control
set wr_singlescale
set wr_vecnames

* input match and admittance up to 20 GHz
* At 200 points a decade, S11 and the least Re(Yin) moved by less than 0.01%
* at 400 and 800 points, with 1 and 3 nH of bond wire.
save board vs#branch
ac dec 200 10meg 20g
let iin = -i(vs)
wrdata pad_ac.dat board iin

* noise figure
* A save list leaves .noise with no data, so it is cleared first.
delete all
noise v(outp,outn) vs dec 50 40meg 1g 1
setplot previous
let onoise = onoise_spectrum
let inoise = inoise_spectrum
let onoise_source = onoise_rsrc
wrdata pad_noise.dat onoise inoise onoise_source

* ring-down with and without the pulse
* Steps of 10 ps as in the stab bench. Reset clears the save list, so it is given again.
save outp outn
tran 10p 50n 0 10p
wrdata stab_pulse.dat outp outn
alterparam pulse = 0
reset
save outp outn
tran 10p 50n 0 10p
wrdata stab_quiet.dat outp outn
.endc
.end
