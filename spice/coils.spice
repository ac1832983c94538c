* shelq coils, pi models outside the drawn blocks
* series L and R per half, shunt C to substrate at each end; Q is the corner's coil_q at the design frequency

.subckt coil_ct tp tn ct sub l=1n k=0.6 f=4.8g cs=40f
.param lh={l/(2*(1+k))}
.param rs={2*3.14159265*f*lh*(1+k)/coil_q}
lp tp mp {lh}
rp mp ct {rs}
ln mn tn {lh}
rn ct mn {rs}
kpn lp ln {k}
cp tp sub {cs}
cn tn sub {cs}
cc ct sub {cs/2}
.ends coil_ct

.subckt coil_pi a b sub l=1n f=2.4g cs=20f
.param rs={2*3.14159265*f*l/coil_q}
l1 a m {l}
r1 m b {rs}
ca a sub {cs}
cb b sub {cs}
.ends coil_pi

* vco tank, differential inductance at 4.8 GHz
.subckt coil_vco tp tn ct sub
x1 tp tn ct sub coil_ct l=2n k=0.6 f=4.8g cs=50f
.ends coil_vco

* ilfd tank, differential inductance at 1.2 GHz
.subckt coil_ilfd tp tn ct sub
x1 tp tn ct sub coil_ct l=60n k=0.6 f=1.2g cs=200f
.ends coil_ilfd

* ilfd second-harmonic load LB, common source to vss at 2.4 GHz
.subckt coil_lb a b sub
x1 a b sub coil_pi l=6n f=2.4g cs=30f
.ends coil_lb
