* Normal mode: byp held at 0 V
.param bypass=0
