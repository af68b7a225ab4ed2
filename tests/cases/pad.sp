asymmetric resistive tee pad on 50 ohm ports
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
r1 p1 mid 10
r2 mid 0 100
r3 mid p2 20
.control
set num_threads=1
sp lin 1200 0.1g 120g
write pad.raw all
.endc
.end
