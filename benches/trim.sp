* trim bench: the bias cell's DAC at every code, its outputs, and gm_units on its vtail
.include {{header}}
.include {{netlist}}
.include {{bias}}

* the bias cell on its own supply
xb iref trim0 trim1 trim2 trim3 trim4 trim5 vtail vcasn vcasp vcm vcmfb vbn vbp vtp vtl vddb vss bias
vddb vddb 0 {{vdd}}
* vcm as the bias cell makes it, copied without loading it
ecm vcm_copy 0 vcm 0 1

* eight gm_units, inputs at vcm, outputs held at vcm: the sum of their output currents is eight tails
xu0 ip in outp outn vtail vcasn vss gm_unit
xu1 ip in outp outn vtail vcasn vss gm_unit
xu2 ip in outp outn vtail vcasn vss gm_unit
xu3 ip in outp outn vtail vcasn vss gm_unit
xu4 ip in outp outn vtail vcasn vss gm_unit
xu5 ip in outp outn vtail vcasn vss gm_unit
xu6 ip in outp outn vtail vcasn vss gm_unit
xu7 ip in outp outn vtail vcasn vss gm_unit
vip ip vcm_copy dc 0 ac 0.5
vin in vcm_copy dc 0 ac 0.5 180
vop outp vcm_copy 0
von outn vcm_copy 0

.control
* the corner's code
op
print i(vddb) v(vtail) v(vcasn) v(vcasp) v(vcm) v(vcmfb) v(vbn) v(vbp) v(vtp) v(vtl)
let tail = -(i(vop) + i(von)) / 8
print tail
ac lin 1 1k 1k
let gm = mag(i(vop) - i(von)) / 8
print gm
{{codes}}
.endc
.end
