set cell output_stage
set fingers 6
set base_length 0.5
set cdec_size 30

source [file join [file dirname [info script]] finger_row.tcl]
