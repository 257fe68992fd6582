* Synthetic Elbal leaves with known model parameters
* Each device is a polynomial current about its operating point, so the fit must return
* the coefficients below. Numbers follow the typical corner's fit. Powers are written as
* products because the ^ of a B source loses the sign of a negative base. The bias
* outputs vg_cs, vg_f and vb_sink are stiff, as the model takes them to be. A capacitor
* from an inverting E source gives a drain charge that falls with the source, as a
* saturated device's does, so the terms between source and drain differ each way.

.subckt elbal_bias iref vg_cg vg_cs vg_f vb_sink vb_cas vb_casn vdd vss
riref iref vss 24k
ibias vdd vss 0.5m
vcg ncg vss 1.9
rcg ncg vg_cg 5k
ccg vg_cg vss 5p
vcs ncs vss 0.83
rcs ncs vg_cs 1
vf nf vss 1.99
rf nf vg_f 1
vsink nsink vss 1.33
rsink nsink vb_sink 1
vcas ncas vss 3.15
rcas ncas vb_cas 4k
ccas vb_cas vss 1.4p
vcasn ncasn vss 2.18
rcasn ncasn vb_casn 1k
ccasn vb_casn vss 1.6p
.ends

.subckt elbal_cg in dcg vg_cg vb_sink vss
bcg dcg in i = 1.9m + 17m*(0.87 - v(in)) + 40m*(0.87 - v(in))*(0.87 - v(in))
+ + 5m*(0.87 - v(in))*(0.87 - v(in))*(0.87 - v(in))
+ + 15m*(v(vg_cg) - 1.9) + 0.4m*(v(dcg, in) - 0.85)
bsink in vss i = 1.97m + 0.125m*(v(in) - 0.87)
cin in vss 200f
cdcg dcg vss 300f
cgs vg_cg in 250f
cgd vg_cg dcg 50f
cn2 in dcg 300f
ecds ncds vss in vss -1
ccds ncds dcg 200f
.ends

.subckt elbal_cs in x dbld vg_cs vb_casn vss
cin in gcs 14p
rcs gcs vg_cs 5k
cgcs gcs vss 1p
bcs x vss i = 3.8m + 33m*(v(gcs) - 0.83) + 80m*(v(gcs) - 0.83)*(v(gcs) - 0.83)
+ + 20m*(v(gcs) - 0.83)*(v(gcs) - 0.83)*(v(gcs) - 0.83)
+ + 1m*(v(x) - 0.83)
bbld dbld x i = 1.9m + 9m*(0.83 - v(x)) + 7.5m*(v(vb_casn) - 2.18) + 0.05m*(v(dbld, x) - 1.63)
cx x vss 500f
cgsbld vb_casn x 240f
cgdbld vb_casn dbld 25f
cdbld dbld vss 60f
cgdcs gcs x 150f
ecdg ncdg vss gcs vss 1
ccdg ncdg x 300f
csdbld x dbld 5f
ebld nbld vss x vss -1
cdsbld nbld dbld 140f
.ends

.subckt elbal_fb outp outn in vg_f vdd vss
cf outp gf 0.6p
rf gf vg_f 50k
cgf gf vss 10f
bmf vdd in i = 0.07m + 0.32m*(v(gf) - 1.99) - 0.37m*(v(in) - 0.87)
+ + 2m*(v(gf) - v(in) - 1.12)*(v(gf) - v(in) - 1.12) + 1m*(v(gf) - v(in) - 1.12)*(v(gf) - v(in) - 1.12)*(v(gf) - v(in) - 1.12)
cfd outn gfd 0.6p
rfd gfd vg_f 50k
cgfd gfd vss 10f
cinf in vss 20f
.ends

.subckt elbal_casc dcg x dbld vb_cas vb_casn outp outn vdd vss
ba outp dcg i = 1.9m + 9.8m*(1.72 - v(dcg)) + 8.5m*(v(vb_cas) - 3.15) + 0.33m*(v(outp, dcg) - 0.74)
bb outn x i = 1.9m + 9m*(0.83 - v(x)) + 7.5m*(v(vb_casn) - 2.18) + 0.1m*(v(outn, x) - 1.63)
rlp vdd outp 440
rln vdd outn 450
rbld vdd dbld 430
cdbldc dbld vss 40f
cp outp vss 90f
cn outn vss 80f
cdcg dcg vss 100f
cx x vss 200f
cgsa vb_cas dcg 190f
cgda vb_cas outp 30f
cgsb vb_casn x 240f
cgdb vb_casn outn 30f
csda dcg outp 10f
ea na vss dcg vss -1
cdsa na outp 160f
csdb x outn 7f
eb nb vss x vss -1
cdsb nb outn 150f
.ends

.subckt elbal in outp outn iref byp vdd vss
xcg in dcg vg_cg vb_sink vss elbal_cg
xcs in x dbld vg_cs vb_casn vss elbal_cs
xfb outp outn in vg_f vdd vss elbal_fb
xcasc dcg x dbld vb_cas vb_casn outp outn vdd vss elbal_casc
xbias iref vg_cg vg_cs vg_f vb_sink vb_cas vb_casn vdd vss elbal_bias
.ends elbal
