* Elbal input 1 dB compression at 500 MHz
.include ../spice/elbal.spice
.param amp=7.746m

vdd vsup 0 {vdd}
rsup vsup vddi 1
iref vddi iref 100u

* mode pin through 100 ohm, 0 V in the normal mode and vdd in the bypass
vbyp bypsrc 0 {bypass * vdd}
rbyp bypsrc byp 100

* 75 ohm source, tone from the operating point
vs src 0 dc 0 sin(0 {amp} 500meg 0)
rs src sig 75
cboard sig in 1n

rload outp outn 2k
cloadp outp 0 0.25p
cloadn outn 0 0.25p

xdut in outp outn iref byp vddi 0 elbal

.control
set wr_singlescale
set wr_vecnames

* source peak volts for -40 -30 -26 -24 ... -2 0 dBm available
set amplitudes = ( 7.746m 24.49m 38.82m 48.87m 61.53m 77.46m 97.52m 122.8m 154.6m 194.6m 244.9m 308.4m 388.2m 488.7m 615.3m 774.6m )

* one transient for each level, each from the operating point
set index = 0
foreach a $amplitudes
  alterparam amp = $a
  reset
  tran 20p 60n 0 20p
  wrdata p1db_{$index}.dat in outp outn
  let next = $index + 1
  set index = "$&next"
end

* the level table
setplot new
compose index values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
compose amplitude values $amplitudes
wrdata p1db_levels.dat index amplitude
.endc
.end
