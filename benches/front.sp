* front bench: the drive, both integrator cells and both arrays from a differential input
.include {{header}}
.include {{netlist}}
.include {{bias}}

* the bias cell on its own supply
xb iref trim0 trim1 trim2 trim3 trim4 trim5 vtail vcasn vcasp vcm vcmfb vbn vbp vtp vtl vddb vss bias
vddb vddb 0 {{vdd}}

xd ip in d_p d_n d_p d_n vbn vbp vdd vss vtp vtl vcm vcmfb vddd vss drive
xx d_p d_n out_p out_n x_p x_n x_p x_n vtail vcasn vcasp vcm vcmfb vddx vss integrator_x
xc1 x_p x_n vss cap_array_c1
xo x_p x_n out_p out_n out_p out_n out_p out_n vtail vcasn vcasp vcm vcmfb vddo vss integrator_out
xc2 out_p out_n d_p d_n vss cap_array_c2
cmp out_p vss {{mixer_ff}}f
cmn out_n vss {{mixer_ff}}f
vddd vddd 0 {{vdd}}
vddx vddx 0 {{vdd}}
vddo vddo 0 {{vdd}}
vip ip 0 dc 0 ac 0.5
vin in 0 dc 0 ac 0.5 180

.control
op
print i(vddd) i(vddx) i(vddo) i(vddb)
ac lin {{points}} {{start_hz}} {{stop_hz}}
write front.raw v(out_p) v(out_n) v(d_p) v(d_n)
noise v(out_p,out_n) vip lin 42 87e6 108.5e6
setplot previous
write front_noise.raw inoise_spectrum
.endc
.end
