rc low pass for the raw reader
v1 in 0 dc 0 ac 1 portnum 1 z0 50 sin(0 1 1g)
r1 in out 1k
c1 out 0 1p
v2 out2 0 dc 0 ac 1 portnum 2 z0 50
r2 out2 0 100
.control
set num_threads=1
tran 10p 2n
ac dec 5 1meg 10g
sp lin 11 1g 11g
set filetype=binary
setplot tran1
write binary.raw v(out) i(v1)
set appendwrite
setplot ac1
write binary.raw v(out) i(v1)
setplot sp1
write binary.raw all
unset appendwrite
set filetype=ascii
setplot tran1
write ascii.raw v(out) i(v1)
set appendwrite
setplot ac1
write ascii.raw v(out) i(v1)
setplot sp1
write ascii.raw all
.endc
.end
