* Elbal pad capacitance at 860 MHz
.include ../build/netlist/elbal_pad.spice

vdd vdd 0 {vdd}

* in at 0.85 V as in the core, AC on top
vin in 0 dc 0.85 ac 1

xdut in vdd 0 elbal_pad

.control
ac lin 1 860meg 860meg
let yin = -i(vin) / v(in)
let c_in_ff = imag(yin) / (2 * pi * real(frequency)) * 1e15
let g_in_us = real(yin) * 1e6
print c_in_ff g_in_us
.endc
.end
