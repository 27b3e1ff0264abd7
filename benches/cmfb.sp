* common-mode loop bench: each loop broken at its sense inputs, the nodes with their real load
.include {{header}}
.include {{netlist}}
.include {{bias}}

* the bias cell
xb iref trim0 trim1 trim2 trim3 trim4 trim5 vtail vcasn vcasp vcm vcmfb vbn vbp vtp vtl vdd vss bias

* vcm as the bias cell makes it, copied without loading it, for every signal input
ecm vcm_copy 0 vcm 0 1

* node X with C1 and the gates of gm3, every signal input at vcm
xx vcm_copy vcm_copy vcm_copy vcm_copy x_p x_n sx_p sx_n vtail vcasn vcasp vcm vcmfb vdd vss integrator_x
xc1 x_p x_n vss cap_array_c1
cxp x_p vss {{x_gates_ff}}f
cxn x_n vss {{x_gates_ff}}f

* node out with C2 to a quiet node D, gm4 fed back, the gates of gm2 and gm4 and the mixer
xo vcm_copy vcm_copy out_p out_n out_p out_n so_p so_n vtail vcasn vcasp vcm vcmfb vdd vss integrator_out
xc2 out_p out_n dq dq vss cap_array_c2
vdq dq 0 {{vcm}}
cop out_p vss {{out_gates_ff}}f
con out_n vss {{out_gates_ff}}f

* node D with C2 to a quiet node out, the gates of gm1 and the lead capacitors, inputs quiet
xd vss vss dd_p dd_n sd_p sd_n vbn vbp vdd vss vtp vtl vcm vcmfb vdd vss drive
xc2d oq oq dd_p dd_n vss cap_array_c2
voq oq 0 {{vcm}}
cdp dd_p vss {{d_gates_ff}}f
cdn dd_n vss {{d_gates_ff}}f

* the break: the sense inputs follow their node at DC and take the test signal above it
lxp x_p sx_p 1g
lxn x_n sx_n 1g
cxip sx_p xinject 1
cxin sx_n xinject 1
vxinject xinject 0 dc 0 ac 0
lop out_p so_p 1g
lon out_n so_n 1g
coip so_p oinject 1
coin so_n oinject 1
voinject oinject 0 dc 0 ac 0
ldp dd_p sd_p 1g
ldn dd_n sd_n 1g
cdip sd_p dinject 1
cdin sd_n dinject 1
vdinject dinject 0 dc 0 ac 0

.control
op
* one loop at a time, so that the shared biases carry no signal of the other
alter @vxinject[acmag] = 1
ac dec 100 1k 10g
write cmfb_x.raw v(x_p) v(x_n) v(sx_p) v(sx_n)
alter @vxinject[acmag] = 0
alter @voinject[acmag] = 1
ac dec 100 1k 10g
write cmfb_out.raw v(out_p) v(out_n) v(so_p) v(so_n)
alter @voinject[acmag] = 0
alter @vdinject[acmag] = 1
ac dec 100 1k 10g
write cmfb_d.raw v(dd_p) v(dd_n) v(sd_p) v(sd_n)
.endc
.end
