* operating-point bench: supply current of each cell, saturation margin of every device meant to be saturated
.include {{header}}
.include {{netlist}}
.include {{bias}}

* the bias cell on its own supply
xb iref trim0 trim1 trim2 trim3 trim4 trim5 vtail vcasn vcasp vcm vcmfb vbn vbp vtp vtl vddb vss bias
vddb vddb 0 {{vdd}}

* vcm as the bias cell makes it, copied without loading it, for every signal input
ecm vcm_copy 0 vcm 0 1

* both cells as in the filter, every signal input at vcm, each on its own supply source
xx vcm_copy vcm_copy vcm_copy vcm_copy x_p x_n x_p x_n vtail vcasn vcasp vcm vcmfb vddx vss integrator_x
xc1 x_p x_n vss cap_array_c1
xo vcm_copy vcm_copy out_p out_n out_p out_n out_p out_n vtail vcasn vcasp vcm vcmfb vddo vss integrator_out
xc2 out_p out_n dq dq vss cap_array_c2
vdq dq 0 {{vcm}}
vddx vddx 0 {{vdd}}
vddo vddo 0 {{vdd}}

* the drive with its own node D held by its CMFB, the input quiet
xd vss vss d_p d_n d_p d_n vbn vbp vdd vss vtp vtl vcm vcmfb vddd vss drive
vddd vddd 0 {{vdd}}

.control
op
print i(vddx) i(vddo) i(vddd) i(vddb) v(vtail) v(vcasn) v(vcasp) v(vcm) v(vcmfb) v(vbn) v(vbp) v(vtp) v(vtl) v(x_p) v(x_n) v(out_p) v(out_n) v(d_p) v(d_n)
{{prints}}
.endc
.end
