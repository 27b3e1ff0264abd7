* supplies and biases of the integrator cells, filled in by badger-sizer bench
vdd vdd 0 {{vdd}}
vss vss 0 0
vcm vcm 0 {{vcm}}
vcasn vcasn 0 {{vcasn}}
vcasp vcasp 0 {{vcasp}}
* The tail and CMFB tail gates come from copies of the tails, fed with PTAT currents. A copy of
* the input device at twice its width holds each copy's drain at the source voltage of its pair,
* so that the copy carries its current at the tail's own Vds.
itail vdd vtail {{tail_a}}
{{tail_input_copy}}
{{tail_copy}}
icmfb vdd vcmfb {{cmfb_a}}
{{cmfb_input_copy}}
{{cmfb_copy}}
