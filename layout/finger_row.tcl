# resistor sizes fixed by the schematic
if {![info exists ballast_width]} {
    set ballast_width 2.0
}
set ballast_length 0.5
set base_width 1.0
set rdec_width 1.0
set rdec_length 1.2
set pitch 9.0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {def x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $def child 0 0
}

proc device {name args} {
    box 0 0 0 0
    magic::gencell {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    return $def
}

proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# a fixed seed keeps the generated device cell names the same from run to run
random seed 1
gds readonly true
gds read build/layout/npn13G2_nx2.gds
load $cell -silent
select top cell

# device cells, drawn once and placed by origin
set ballast [device ballast sg13g2::rsil ballast w $ballast_width l $ballast_length bar 0 guard 0]
set base [device base sg13g2::rsil base w $base_width l $base_length bar 0 guard 0]
set cdec [device cdec sg13g2::cap_cmim cdec w $cdec_size l $cdec_size]
set rdec [device rdec sg13g2::rsil rdec w $rdec_width l $rdec_length bar 0 guard 0]

# rows of the column, npn origin at y = 0
set head_top -4.6
set ballast_y [expr {$head_top - ($ballast_length / 2 + 0.2)}]
set ground_head [expr {$head_top - ($ballast_length + 0.4)}]
set base_y [expr {$head_top - ($base_length / 2 + 0.2)}]
set base_head [expr {$head_top - ($base_length + 0.4)}]
set ground_bottom -8.4
set bar_top -3.9
set bar_bottom -8.9
set in_top [expr {min($base_head - 1.0, $bar_bottom - 0.6)}]
set in_bottom [expr {$in_top - 1.2}]
set last [expr {($fingers - 1) * $pitch}]
set middle [expr {$last / 2 + 0.925}]

# collector bar over the fingers, fed from the middle
rect metal6 -0.5 1.45 [expr {$last + 2.35}] 3.15
rect metal6 [expr {$middle - 2.0}] 3.15 [expr {$middle + 2.0}] 6.6

# input bar, fed from the middle
rect metal3 -1.3 $in_bottom [expr {$last - 0.45}] $in_top
rect metal3 [expr {$middle - 1.5}] [expr {$in_bottom - 2.0}] [expr {$middle + 1.5}] $in_bottom

# emitter ground bar on top metal 2
set cdec_edge -8.5
rect metal7 [expr {$cdec_edge + 1.0}] $bar_bottom [expr {$last + 3.55}] $bar_top

for {set i 0} {$i < $fingers} {incr i} {
    set x [expr {$i * $pitch}]
    place npn13G2_nx2 $x 0
    place $ballast [expr {$x + 1.825}] $ballast_y
    place $base [expr {$x - 0.875}] $base_y

    # collector straight up from its contact bar, short to keep the bar's load low
    rect via1 [expr {$x + 0.0}] 1.1 [expr {$x + 1.85}] 1.46
    rect metal2 [expr {$x + 0.0}] 1.1 [expr {$x + 1.85}] 2.9
    foreach via {via2 via3 via4 via5} {
        rect $via [expr {$x + 0.0}] 1.7 [expr {$x + 1.85}] 2.9
    }

    # emitter down on metal3 to the ballast
    rect metal3 [expr {$x + 1.0}] -4.7 [expr {$x + 2.65}] 0.55
    rect via2 [expr {$x + 1.0}] -0.6 [expr {$x + 2.65}] 0.55
    rect metal2 [expr {$x + 1.0}] -4.7 [expr {$x + 2.65}] -3.6
    rect via2 [expr {$x + 1.0}] -4.7 [expr {$x + 2.65}] -3.6

    # ballast to the ground bar, with a substrate tie under it
    rect metal1 [expr {$x + 0.9}] -8.2 [expr {$x + 2.75}] [expr {$ground_head + 0.1}]
    rect psc [expr {$x + 0.675}] -8.2 [expr {$x + 2.975}] -6.4
    rect metal6 [expr {$x + 0.1}] [expr {$ground_bottom - 0.5}] [expr {$x + 3.55}] [expr {$ground_head + 0.5}]
    rect metal2 [expr {$x + 0.6}] $ground_bottom [expr {$x + 3.05}] [expr {$ground_head + 0.1}]
    foreach via {via2 via3 via4 via5 via6} {
        rect $via [expr {$x + 0.6}] $ground_bottom [expr {$x + 3.05}] [expr {$ground_head + 0.1}]
    }

    # base down through its resistor to the input bar
    rect metal1 [expr {$x - 1.3}] [expr {$head_top - 0.1}] [expr {$x - 0.45}] -1.1
    rect metal2 [expr {$x - 1.3}] [expr {$in_bottom + 0.2}] [expr {$x - 0.45}] [expr {$base_head + 0.1}]
    rect via2 [expr {$x - 1.3}] [expr {$in_bottom + 0.2}] [expr {$x - 0.45}] [expr {$in_top - 0.2}]

    # inner nets named as in the schematic, so the testbenches probe them in the extracted cell
    set k [expr {$i + 1}]
    box [expr {$x + 1.0}]um -2.5um [expr {$x + 2.65}]um -1.5um
    label e$k c metal3
    box [expr {$x - 1.3}]um -3.0um [expr {$x - 0.45}]um -2.0um
    label b$k c metal1
}

# decoupling capacitor, top plate on VCC and bottom plate (dec) on metal5 over to RDEC
set cdec_x [expr {$cdec_edge - 0.6 - $cdec_size / 2.0}]
set cdec_y [expr {$bar_bottom - 0.6 + $cdec_size / 2.0}]
place $cdec $cdec_x $cdec_y
set plate_left [expr {$cdec_x - $cdec_size / 2.0 + 0.2}]
rect metal6 [expr {$plate_left - 4.0}] [expr {$cdec_y - 2.0}] [expr {$plate_left + 1.0}] [expr {$cdec_y + 2.0}]

# RDEC under the bar's left end, lower head on dec and upper head stacked up to the bar
set rdec_x [expr {$cdec_edge + 3.0}]
set rdec_top -6.0
set rdec_bottom [expr {$rdec_top - ($rdec_length + 0.4)}]
place $rdec $rdec_x [expr {$rdec_top - ($rdec_length / 2 + 0.2)}]

rect metal5 $cdec_edge [expr {$rdec_bottom - 0.8}] [expr {$rdec_x + 0.5}] [expr {$rdec_bottom + 0.1}]
rect metal2 [expr {$rdec_x - 0.5}] [expr {$rdec_bottom - 0.8}] [expr {$rdec_x + 0.5}] [expr {$rdec_bottom + 0.1}]
foreach via {via2 via3 via4} {
    rect $via [expr {$rdec_x - 0.5}] [expr {$rdec_bottom - 0.8}] [expr {$rdec_x + 0.5}] [expr {$rdec_bottom + 0.1}]
}
box [expr {$cdec_edge + 0.2}]um [expr {$rdec_bottom - 0.8}]um [expr {$cdec_edge + 1.2}]um [expr {$rdec_bottom + 0.1}]um
label dec c metal5

rect metal6 [expr {$rdec_x - 1.5}] [expr {$rdec_top - 0.6}] [expr {$rdec_x + 1.5}] [expr {$rdec_top + 2.4}]
rect metal2 [expr {$rdec_x - 1.0}] [expr {$rdec_top - 0.1}] [expr {$rdec_x + 1.0}] [expr {$rdec_top + 1.9}]
foreach via {via2 via3 via4 via5 via6} {
    rect $via [expr {$rdec_x - 1.0}] [expr {$rdec_top - 0.1}] [expr {$rdec_x + 1.0}] [expr {$rdec_top + 1.9}]
}

# ports in the schematic's order
port_label IN metal3 [expr {$middle - 1.5}] [expr {$in_bottom - 2.0}] [expr {$middle + 1.5}] [expr {$in_bottom - 1.0}]
port_label OUT metal6 [expr {$middle - 2.0}] 4.6 [expr {$middle + 2.0}] 6.6
port_label VCC metal6 [expr {$plate_left - 4.0}] [expr {$cdec_y - 2.0}] [expr {$plate_left - 2.0}] [expr {$cdec_y + 2.0}]
port_label VSS metal7 [expr {$middle - 1.5}] $bar_bottom [expr {$middle + 1.5}] $bar_top

select top cell
gds write build/layout/$cell.gds
quit -noprompt
