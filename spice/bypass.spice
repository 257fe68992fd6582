* Bypass mode: byp held at vdd
.param bypass=1
