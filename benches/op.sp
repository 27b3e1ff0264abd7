* operating-point bench: supply current of each cell, saturation margin of every device meant to be saturated
.include {{header}}
.include {{netlist}}
.include {{bias}}

* both cells as in the filter, every signal input at vcm, each on its own supply source
xx vcm vcm vcm vcm x_p x_n x_p x_n vtail vcasn vcasp vcm vcmfb vddx vss integrator_x
xc1 x_p x_n vss cap_array_c1
xo vcm vcm out_p out_n out_p out_n out_p out_n vtail vcasn vcasp vcm vcmfb vddo vss integrator_out
xc2 out_p out_n dq dq vss cap_array_c2
vdq dq 0 {{vcm}}
vddx vddx 0 {{vdd}}
vddo vddo 0 {{vdd}}

* the drive with its own node D held by its CMFB, the input quiet
xd vss vss d_p d_n d_p d_n vbn vbp vrn vrp vtp vtl vcm vcmfb vddd vss drive
vddd vddd 0 {{vdd}}

.control
op
print i(vddx) i(vddo) i(vddd) v(x_p) v(x_n) v(out_p) v(out_n) v(d_p) v(d_n)
{{prints}}
.endc
.end
