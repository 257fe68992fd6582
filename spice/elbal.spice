* Elbal balun LNA, top level

.include ../build/netlist/elbal_cg.spice
.include ../build/netlist/elbal_cs.spice
.include ../build/netlist/elbal_fb.spice
.include ../build/netlist/elbal_casc.spice
.include ../build/netlist/elbal_bias.spice
.include ../build/netlist/elbal_steer.spice
.include ../build/netlist/elbal_drv.spice

.subckt elbal in outp outn iref byp vdd vss

* signal path
xcg in dcg vg_cg vb_sink vss elbal_cg
xcs in x dbld vg_cs vb_casn vss elbal_cs
xfb outp outn in vg_f vdd vss elbal_fb
xcasc dcg x dbld vb_cas vb_casn outp outn vdd vss elbal_casc

* gain-step bypass: steering at the cascode sources, driven from byp
xsteer dcg x vb_cas vb_casn byp_on byp_off vdd vss elbal_steer
xdrv byp byp_on byp_off vdd vss elbal_drv

* bias from iref
xbias iref vg_cg vg_cs vg_f vb_sink vb_cas vb_casn vdd vss elbal_bias

.ends elbal
