* Elbal balun LNA, top level

.include ../build/netlist/elbal_cg.spice
.include ../build/netlist/elbal_cs.spice
.include ../build/netlist/elbal_fb.spice
.include ../build/netlist/elbal_casc.spice
.include ../build/netlist/elbal_bias.spice

.subckt elbal in outp outn iref vdd vss

* signal path
xcg in dcg vg_cg vb_sink vss elbal_cg
xcs in x dbld vg_cs vb_casn vss elbal_cs
xfb outp outn in vg_f vdd vss elbal_fb
xcasc dcg x dbld vb_cas vb_casn outp outn vdd vss elbal_casc

* bias from iref
xbias iref vg_cg vg_cs vg_f vb_sink vb_cas vb_casn vdd vss elbal_bias

* estimated wire loads until the core is drawn
xw_in in vss cparasitic c=20f
xw_outp outp vss cparasitic c=15f
xw_outn outn vss cparasitic c=15f
xw_dcg dcg vss cparasitic c=10f
xw_x x vss cparasitic c=10f
xw_dbld dbld vss cparasitic c=10f
xw_vg_cg vg_cg vss cparasitic c=5f
xw_vg_cs vg_cs vss cparasitic c=5f
xw_vg_f vg_f vss cparasitic c=5f
xw_vb_sink vb_sink vss cparasitic c=5f
xw_vb_cas vb_cas vss cparasitic c=5f
xw_vb_casn vb_casn vss cparasitic c=5f

.ends elbal
