* integrator bench: gain and phase of gm1 to gm4 into their nodes and into an AC short, node admittances
.include {{header}}
.include {{netlist}}
.include {{bias}}

* the bias cell
xb iref trim0 trim1 trim2 trim3 trim4 trim5 vtail vcasn vcasp vcm vcmfb vbn vbp vtp vtl vdd vss bias
* vcm as the bias cell makes it, copied without loading it
ecm vcm_copy 0 vcm 0 1

* node X: gm1 from D, gm2 from out, C1 and the gates of gm3
xx d_p d_n o_p o_n x_p x_n x_p x_n vtail vcasn vcasp vcm vcmfb vdd vss integrator_x
xc1 x_p x_n vss cap_array_c1
cxp x_p vss {{x_gates_ff}}f
cxn x_n vss {{x_gates_ff}}f
vdp d_p vcm_copy dc 0 ac 0
vdn d_n vcm_copy dc 0 ac 0 180
vop o_p vcm_copy dc 0 ac 0
von o_n vcm_copy dc 0 ac 0 180
ixp 0 x_p dc 0 ac 0
ixn 0 x_n dc 0 ac 0 180

* node out: gm3 from X, gm4 from fb, C2 to a quiet node D, the gates of gm2 and gm4 and the mixer
xo i_p i_n f_p f_n out_p out_n out_p out_n vtail vcasn vcasp vcm vcmfb vdd vss integrator_out
xc2 out_p out_n dq dq vss cap_array_c2
vdq dq 0 {{vcm}}
cop out_p vss {{out_gates_ff}}f
con out_n vss {{out_gates_ff}}f
vip i_p vcm_copy dc 0 ac 0
vin i_n vcm_copy dc 0 ac 0 180
vfp f_p vcm_copy dc 0 ac 0
vfn f_n vcm_copy dc 0 ac 0 180
iop 0 out_p dc 0 ac 0
ion 0 out_n dc 0 ac 0 180

* copies of both cells with their outputs held at vcm: the current of each transconductor into an AC short
xxs d_p d_n o_p o_n xs_p xs_n vcm_copy vcm_copy vtail vcasn vcasp vcm vcmfb vdd vss integrator_x
vxs_p xs_p vcm_copy 0
vxs_n xs_n vcm_copy 0
xos i_p i_n f_p f_n os_p os_n vcm_copy vcm_copy vtail vcasn vcasp vcm vcmfb vdd vss integrator_out
vos_p os_p vcm_copy 0
vos_n os_n vcm_copy 0

.control
op
* gm1 and gm3
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
alter @vip[acmag] = 0.5
alter @vin[acmag] = 0.5
ac dec 100 10meg 1g
write integrator_1.raw v(x_p) v(x_n) v(out_p) v(out_n) v(d_p) v(d_n) v(o_p) v(o_n) v(i_p) v(i_n) v(f_p) v(f_n) i(vxs_p) i(vxs_n) i(vos_p) i(vos_n)
* gm2 and gm4
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vop[acmag] = 0.5
alter @von[acmag] = 0.5
alter @vfp[acmag] = 0.5
alter @vfn[acmag] = 0.5
ac dec 100 10meg 1g
write integrator_2.raw v(x_p) v(x_n) v(out_p) v(out_n) v(d_p) v(d_n) v(o_p) v(o_n) v(i_p) v(i_n) v(f_p) v(f_n) i(vxs_p) i(vxs_n) i(vos_p) i(vos_n)
* node admittances, one ampere into each side in antiphase
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @vfp[acmag] = 0
alter @vfn[acmag] = 0
alter @ixp[acmag] = 1
alter @ixn[acmag] = 1
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 100 10meg 1g
write integrator_3.raw v(x_p) v(x_n) v(out_p) v(out_n)
.endc
.end
