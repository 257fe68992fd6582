* Elbal noise figure, 40 MHz to 1 GHz
.include ../spice/elbal.spice

vdd vsup 0 {vdd}
rsup vsup vddi 1
iref vddi iref 100u

* mode pin through 100 ohm, 0 V in the normal mode and vdd in the bypass
vbyp bypsrc 0 {bypass * vdd}
rbyp bypsrc byp 100

* 75 ohm source held at 290 K
* ngspice takes a resistor's own temp as an offset from tnom (27 C), so -10.15 gives 290 K.
* The post script checks that temperature from the source's own noise.
vs src 0 dc 0 ac 1
rs src sig 75 temp=-10.15
cboard sig in 1n

* mixer switch pair, load model noiseless
rload outp outn 2k noisy=0
cloadp outp 0 0.25p
cloadn outn 0 0.25p

xdut in outp outn iref byp vddi 0 elbal

.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vs dec 50 40meg 1g 1
setplot previous
let onoise = onoise_spectrum
let inoise = inoise_spectrum
let onoise_source = onoise_rs
wrdata noise.dat onoise inoise onoise_source
.endc
.end
