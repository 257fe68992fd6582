* Matched 6 dB pad noise figure
* ngspice 45 takes a resistor's own temp as an offset from tnom (27 C),
* so temp=-10.15 holds each resistor at 290 K
.options temp=27 tnom=27

* ideal source and 75 ohm source resistor
vsrc src 0 dc 0 ac 1
rsrc src in 75 temp=-10.15

* 75 ohm T pad, 6 dB
rseries1 in mid 24.9209137 temp=-10.15
rshunt mid 0 100.396561 temp=-10.15
rseries2 mid out 24.9209137 temp=-10.15

* load, noiseless as in the noise factor definition
rload out 0 75 temp=-10.15 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsrc lin 87 40e6 900e6 1
setplot previous
let onoise = onoise_spectrum
let inoise = inoise_spectrum
let onoise_source = onoise_rsrc
wrdata noise.dat onoise inoise onoise_source
.endc
.end
