* Elbal two-tone intermodulation
.include ../spice/elbal.spice
* -25 dBm available per tone, 1 MHz apart about 500 MHz unless fc and spacing are given
.param amp=43.56m fc=500meg spacing=1meg

vdd vsup 0 {vdd}
rsup vsup vddi 1
iref vddi iref 100u

* mode pin through 100 ohm, 0 V in the normal mode and vdd in the bypass
vbyp bypsrc 0 {bypass * vdd}
rbyp bypsrc byp 100

* two tones in series behind 75 ohm, from the operating point
vs1 src mid dc 0 sin(0 {amp} {fc - spacing / 2} 0)
vs2 mid 0 dc 0 sin(0 {amp} {fc + spacing / 2} 0)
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

* The board capacitor settles for 0.6 us. The 2 us window after it holds a whole
* number of periods of tones on a 0.5 MHz grid, and the record starts 10 ns early
* for the resampling.
save in outp outn
tran 10p 2.6u 0.59u 10p
wrdata twotone.dat in outp outn

* source as the simulator holds it
let first = @vs1[sin]
let second = @vs2[sin]
set record = $curplot
setplot new
let index = 0
let amplitude = {$record}.first[1]
let f1 = {$record}.first[2]
let f2 = {$record}.second[2]
let start = 0.6u
let window = 2u
wrdata twotone_source.dat index amplitude f1 f2 start window
.endc
.end
