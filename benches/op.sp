* operating-point bench: the whole filter's supply current and the saturation margin of every device meant to be saturated
.include {{header}}
.include {{netlist}}
.include {{bias}}

* the inputs are AC-coupled inside the drive, so ground serves as their DC level
xf vss vss outp outn iref trim0 trim1 trim2 trim3 trim4 trim5 vdd vss image_filter

.control
op
print i(vdd) v(xf.vtail) v(xf.vcasn) v(xf.vcasp) v(xf.vcm) v(xf.vcmfb) v(xf.vbn) v(xf.vbp) v(xf.vtp) v(xf.vtl)
print v(xf.x_p) v(xf.x_n) v(outp) v(outn) v(xf.d_p) v(xf.d_n)
{{prints}}
.endc
.end
