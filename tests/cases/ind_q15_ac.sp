ind_q15 impedance from dc to 120 GHz, 150 pH
.include ../../spice/ind_q15.spice
x1 a 0 ind_q15 l=150p
i1 0 a dc 0 ac 1
.control
set num_threads=1
ac lin 241 0 120g
write ind_q15.raw v(a)
.endc
.end
