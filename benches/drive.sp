* drive bench: the drive with the core as its load, and a second drive alone for its own figures
.include {{header}}
.include {{netlist}}
.include {{bias}}

* the bias cell
xb iref trim0 trim1 trim2 trim3 trim4 trim5 vtail vcasn vcasp vcm vcmfb vbn vbp vtp vtl vdd vss bias

* the drive into the core, on its own supply
xd ip in d_p d_n d_p d_n vbn vbp vdd vss vtp vtl vcm vcmfb vddd vss drive
xx d_p d_n out_p out_n x_p x_n x_p x_n vtail vcasn vcasp vcm vcmfb vdd vss integrator_x
xc1 x_p x_n vss cap_array_c1
xo x_p x_n out_p out_n out_p out_n out_p out_n vtail vcasn vcasp vcm vcmfb vdd vss integrator_out
xc2 out_p out_n d_p d_n vss cap_array_c2
cmp out_p vss {{mixer_ff}}f
cmn out_n vss {{mixer_ff}}f
vddd vddd 0 {{vdd}}
vip ip 0 dc 0 ac 0.5
vin in 0 dc 0 ac 0.5 180
idp 0 d_p dc 0 ac 0
idn 0 d_n dc 0 ac 0 180

* the drive alone: node E carries only the cell itself
xe ep en e_p e_n e_p e_n vbn vbp vdd vss vtp vtl vcm vcmfb vdd vss drive
vep ep 0 dc 0 ac 0.5
ven en 0 dc 0 ac 0.5 180
iep 0 e_p dc 0 ac 0
ien 0 e_n dc 0 ac 0 180

.control
op
print i(vddd) v(vbn) v(vbp)
* from the input
ac lin 81 90e6 106e6
write drive_input.raw v(d_p) v(d_n) v(e_p) v(e_n) v(xe.gn_p) v(xe.gn_n) v(xe.gp_p) v(xe.gp_n)
ac dec 20 1e3 1e8
write drive_coupling.raw v(xe.gn_p) v(xe.gn_n) v(xe.gp_p) v(xe.gp_n)
* one ampere into each side of node D and of node E in antiphase, the inputs quiet
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vep[acmag] = 0
alter @ven[acmag] = 0
alter @idp[acmag] = 1
alter @idn[acmag] = 1
alter @iep[acmag] = 1
alter @ien[acmag] = 1
ac lin 81 90e6 106e6
write drive_node.raw v(d_p) v(d_n) v(e_p) v(e_n)
alter @idp[acmag] = 0
alter @idn[acmag] = 0
alter @iep[acmag] = 0
alter @ien[acmag] = 0
noise v(e_p,e_n) vep lin 42 87e6 108.5e6
setplot previous
write drive_noise.raw inoise_spectrum
.endc
.end
