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
* Drive biases. The NMOS pair gates sit at vbn. The PMOS gates come from a copy of a pair device
* whose source is held where the pair's source should sit. Each tail copy is held at its tail's
* Vds by a copy of the device above it, as for the integrator tails.
vbn vbn 0 {{vbn}}
vrn vrn 0 {{vrn}}
vrp vrp 0 {{vrp}}
vsp pair_p_source 0 {{vsp}}
ipp vbp 0 {{pair_p_a}}
{{pair_p_copy}}
itp vtp 0 {{tail_p_a}}
{{tail_p_copy}}
{{tail_p_input_copy}}
itl vdd vtl {{load_tail_a}}
{{load_tail_copy}}
{{load_tail_input_copy}}
