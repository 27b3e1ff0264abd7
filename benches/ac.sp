* ac bench: the whole filter from a differential input into the mixer's load
.include {{header}}
.include {{netlist}}
.include {{bias}}

xf ip in outp outn iref trim0 trim1 trim2 trim3 trim4 trim5 vdd vss image_filter
cmp outp vss {{mixer_ff}}f
cmn outn vss {{mixer_ff}}f
vip ip 0 dc 0 ac 0.5
vin in 0 dc 0 ac 0.5 180

.control
op
ac lin {{points}} {{start_hz}} {{stop_hz}}
write ac.raw v(outp) v(outn)
ac lin {{window_points}} {{window_low_hz}} {{window_high_hz}}
write ac_window.raw v(outp) v(outn)
.endc
.end
