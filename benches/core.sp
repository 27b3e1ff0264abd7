* core bench: both integrator cells and both arrays from an ideal differential drive at node D
.include {{header}}
.include {{netlist}}
.include {{bias}}

* the bias cell
xb iref trim0 trim1 trim2 trim3 trim4 trim5 vtail vcasn vcasp vcm vcmfb vbn vbp vtp vtl vdd vss bias
* vcm as the bias cell makes it, copied without loading it
ecm vcm_copy 0 vcm 0 1

* node D: the drive, at vcm
vdp d_p vcm_copy dc 0 ac 0.5
vdn d_n vcm_copy dc 0 ac 0.5 180

* node X: gm1 from D, gm2 from out, C1, CMFB closed on its node
xx d_p d_n out_p out_n x_p x_n x_p x_n vtail vcasn vcasp vcm vcmfb vdd vss integrator_x
xc1 x_p x_n vss cap_array_c1

* node out: gm3 from X, gm4 from out, C2 from D, the mixer
xo x_p x_n out_p out_n out_p out_n out_p out_n vtail vcasn vcasp vcm vcmfb vdd vss integrator_out
xc2 out_p out_n d_p d_n vss cap_array_c2
cmp out_p vss {{mixer_ff}}f
cmn out_n vss {{mixer_ff}}f

.control
op
ac lin {{points}} {{start_hz}} {{stop_hz}}
write core.raw v(out_p) v(out_n) v(d_p) v(d_n)
.endc
.end
