* supplies and biases of the integrator cells, filled in by badger-sizer bench
vdd vdd 0 {{vdd}}
vss vss 0 0
vcm vcm 0 {{vcm}}
vcasn vcasn 0 {{vcasn}}
vcasp vcasp 0 {{vcasp}}
* tail and CMFB tail gates from diode-connected copies of the tails, fed with PTAT currents
itail vdd vtail {{tail_a}}
{{tail_copy}}
icmfb vdd vcmfb {{cmfb_a}}
{{cmfb_copy}}
