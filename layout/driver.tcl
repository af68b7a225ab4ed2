set cell driver
set fingers 4
set base_length 0.5
set cdec_size 20

source [file join [file dirname [info script]] finger_row.tcl]
