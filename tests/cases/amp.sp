resistive gain stage with feedback on 50 ohm ports
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
r1 p1 in 10
r2 in 0 100
g1 out 0 in 0 0.1
r3 out 0 100
r4 out p2 20
rf in out 2k
.control
set num_threads=1
sp lin 1200 0.1g 120g
write amp.raw all
.endc
.end
