* common-mode loop bench: the whole filter, each loop broken at its sense inputs with every node's real load
.include {{header}}
.include {{netlist}}
.include {{bias}}

* the bench's netlist brings the nodes and the sense inputs of the three loops out as ports
xf vss vss outp outn iref trim0 trim1 trim2 trim3 trim4 trim5 vdd vss x_p x_n d_p d_n sx_p sx_n so_p so_n sd_p sd_n image_filter
cmp outp vss {{mixer_ff}}f
cmn outn vss {{mixer_ff}}f

* the break: the sense inputs follow their node at DC and take the test signal above it
lxp x_p sx_p 1g
lxn x_n sx_n 1g
cxip sx_p xinject 1
cxin sx_n xinject 1
vxinject xinject 0 dc 0 ac 0
lop outp so_p 1g
lon outn so_n 1g
coip so_p oinject 1
coin so_n oinject 1
voinject oinject 0 dc 0 ac 0
ldp d_p sd_p 1g
ldn d_n sd_n 1g
cdip sd_p dinject 1
cdin sd_n dinject 1
vdinject dinject 0 dc 0 ac 0

.control
op
* one loop at a time, the other two closed
alter @vxinject[acmag] = 1
ac dec 100 10k 10g
write cmfb_x.raw v(x_p) v(x_n) v(sx_p) v(sx_n)
alter @vxinject[acmag] = 0
alter @voinject[acmag] = 1
ac dec 100 10k 10g
write cmfb_out.raw v(outp) v(outn) v(so_p) v(so_n)
alter @voinject[acmag] = 0
alter @vdinject[acmag] = 1
ac dec 100 10k 10g
write cmfb_d.raw v(d_p) v(d_n) v(sd_p) v(sd_n)
.endc
.end
