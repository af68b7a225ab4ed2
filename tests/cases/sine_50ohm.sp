60 GHz sine of 0.5 V peak on 50 ohm
v1 out 0 dc 0 sin(0 0.5 60g)
r1 out 0 50
.control
set num_threads=1
tran 0.5p 1n 0 1p
write sine.raw v(out) i(v1)
.endc
.end
