set cell predriver
set fingers 2
set base_length 8.24
set ballast_width 1.33
set cdec_size 20

source [file join [file dirname [info script]] finger_row.tcl]
