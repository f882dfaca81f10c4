# Pump clock buffers

load cp_drv
drc off
box 0 0 0 0

# Devices by row (A above the VDD rail, B mirrored below) and slot
# name kind w_finger nf drain source gate
set devices {
    A 1  MPPRE    pmos 2   1  PREB    VDD     PRE
    A 1  MNPRE    nmos 1   1  PREB    VSS     PRE
    A 2  MPDA1    pmos 1   1  da_1    VDD     CKA
    A 2  MNDA1    nmos 0.5 1  da_1    VSS     CKA
    A 3  MPDA2    pmos 1   1  da_2    VDD     da_1
    A 3  MNDA2    nmos 0.5 1  da_2    VSS     da_1
    A 4  MPDA3    pmos 1   1  da_3    VDD     da_2
    A 4  MNDA3    nmos 0.5 1  da_3    VSS     da_2
    A 5  MPDA4    pmos 1   1  cka_d   VDD     da_3
    A 5  MNDA4    nmos 0.5 1  cka_d   VSS     da_3
    A 6  MPGGAA   pmos 1   1  ga_1    VDD     PHA
    A 6  MNGGAA   nmos 1.5 1  ga_1    gga_n1  PHA
    A 7  MPGGAB   pmos 1   1  ga_1    VDD     PLB2
    A 7  MNGGAB   nmos 1.5 1  gga_n1  gga_n2  PLB2
    A 8  MPGGAC   pmos 1   1  ga_1    VDD     PREB
    A 8  MNGGAC   nmos 1.5 1  gga_n2  VSS     PREB
    A 9  MPGA2    pmos 4   1  ga_2    VDD     ga_1
    A 9  MNGA2    nmos 1.5 1  ga_2    VSS     ga_1
    A 10 MPGA3    pmos 4   1  ga_3    VDD     ga_2
    A 10 MNGA3    nmos 1.5 1  ga_3    VSS     ga_2
    A 11 MPGAN    pmos 5   3  GAN     VDD     ga_2
    A 11 MNGAN    nmos 6   1  GAN     VSS     ga_2
    A 12 MPGA4    pmos 5   3  GA      VDD     ga_3
    A 12 MNGA4    nmos 6   1  GA      VSS     ga_3
    A 13 MPGPLA1A pmos 1   1  pla1_1  VDD     cka_d
    A 13 MNGPLA1A nmos 1   1  pla1_1  gpla1_n cka_d
    A 14 MPGPLA1B pmos 1   1  pla1_1  VDD     PREB
    A 14 MNGPLA1B nmos 1   1  gpla1_n VSS     PREB
    A 15 MPGPLB2A pmos 1   1  plb2_1  VDD     cka_d
    A 15 MNGPLB2A nmos 1   1  plb2_1  gplb2_n cka_d
    A 16 MPGPLB2B pmos 1   1  plb2_1  VDD     PREB
    A 16 MNGPLB2B nmos 1   1  gplb2_n VSS     PREB
    A 17 MPPLA12  pmos 4   1  pla1_2  VDD     pla1_1
    A 17 MNPLA12  nmos 1.5 1  pla1_2  VSS     pla1_1
    A 18 MPPLB22  pmos 4   1  plb2_2  VDD     plb2_1
    A 18 MNPLB22  nmos 1.5 1  plb2_2  VSS     plb2_1
    A 19 MPPLA13  pmos 5   3  pla1_3  VDD     pla1_2
    A 19 MNPLA13  nmos 6   1  pla1_3  VSS     pla1_2
    A 20 MPPLB23  pmos 5   3  plb2_3  VDD     plb2_2
    A 20 MNPLB23  nmos 6   1  plb2_3  VSS     plb2_2
    A 21 MPPLA14  pmos 6   10 PLA1    VDD     pla1_3
    A 21 MNPLA14  nmos 6   4  PLA1    VSS     pla1_3
    A 22 MPPLB24  pmos 6   12 PLB2    VDD     plb2_3
    A 22 MNPLB24  nmos 6   5  PLB2    VSS     plb2_3
    B 2  MPDB1    pmos 1   1  db_1    VDD     CKB
    B 2  MNDB1    nmos 0.5 1  db_1    VSS     CKB
    B 3  MPDB2    pmos 1   1  db_2    VDD     db_1
    B 3  MNDB2    nmos 0.5 1  db_2    VSS     db_1
    B 4  MPDB3    pmos 1   1  db_3    VDD     db_2
    B 4  MNDB3    nmos 0.5 1  db_3    VSS     db_2
    B 5  MPDB4    pmos 1   1  ckb_d   VDD     db_3
    B 5  MNDB4    nmos 0.5 1  ckb_d   VSS     db_3
    B 6  MPGGBA   pmos 2   1  ggb_p   VDD     PHB
    B 6  MNGGBA   nmos 1   1  gb_1    ggb_n   PHB
    B 7  MPGGBB   pmos 2   1  ggb_p   VDD     PLA2
    B 7  MNGGBB   nmos 1   1  ggb_n   VSS     PLA2
    B 8  MPGGBC   pmos 2   1  gb_1    ggb_p   PRE
    B 8  MNGGBC   nmos 0.5 1  gb_1    VSS     PRE
    B 9  MPGB2    pmos 4   1  gb_2    VDD     gb_1
    B 9  MNGB2    nmos 1.5 1  gb_2    VSS     gb_1
    B 10 MPGB3    pmos 4   1  gb_3    VDD     gb_2
    B 10 MNGB3    nmos 1.5 1  gb_3    VSS     gb_2
    B 11 MPGBN    pmos 5   3  GBN     VDD     gb_2
    B 11 MNGBN    nmos 6   1  GBN     VSS     gb_2
    B 12 MPGB4    pmos 5   3  GB      VDD     gb_3
    B 12 MNGB4    nmos 6   1  GB      VSS     gb_3
    B 13 MPGPLB1A pmos 2   1  gplb1_p VDD     ckb_d
    B 13 MNGPLB1A nmos 0.5 1  plb1_1  VSS     ckb_d
    B 14 MPGPLB1B pmos 2   1  plb1_1  gplb1_p PRE
    B 14 MNGPLB1B nmos 0.5 1  plb1_1  VSS     PRE
    B 15 MPGPLA2A pmos 2   1  gpla2_p VDD     ckb_d
    B 15 MNGPLA2A nmos 0.5 1  pla2_1  VSS     ckb_d
    B 16 MPGPLA2B pmos 2   1  pla2_1  gpla2_p PRE
    B 16 MNGPLA2B nmos 0.5 1  pla2_1  VSS     PRE
    B 17 MPPLB12  pmos 4   1  plb1_2  VDD     plb1_1
    B 17 MNPLB12  nmos 1.5 1  plb1_2  VSS     plb1_1
    B 18 MPPLA22  pmos 4   1  pla2_2  VDD     pla2_1
    B 18 MNPLA22  nmos 1.5 1  pla2_2  VSS     pla2_1
    B 19 MPPLB13  pmos 5   3  plb1_3  VDD     plb1_2
    B 19 MNPLB13  nmos 6   1  plb1_3  VSS     plb1_2
    B 20 MPPLA23  pmos 5   3  pla2_3  VDD     pla2_2
    B 20 MNPLA23  nmos 6   1  pla2_3  VSS     pla2_2
    B 21 MPPLB14  pmos 6   10 PLB1    VDD     plb1_3
    B 21 MNPLB14  nmos 6   4  PLB1    VSS     plb1_3
    B 22 MPPLA24  pmos 6   12 PLA2    VDD     pla2_3
    B 22 MNPLA24  nmos 6   5  PLA2    VSS     pla2_3
}

# Channel tracks (first and last index) of each net, counted from the p side.
# Where a p and an n strip of one slot share an x position and go to different
# nets, the n net must sit on the higher track, or their metal3 runs overlap.
array set tracks {
    A,PRE 0 A,da_1 0 A,da_2 0 A,da_3 0 A,ga_1 0 A,ga_2 0 A,pla1_1 0 A,pla1_2 0 A,pla1_3 0
    A,cka_d 1 A,plb2_1 1 A,plb2_2 1 A,plb2_3 1
    A,CKA 2 A,gga_n1 2 A,gpla1_n 2 A,gplb2_n 2
    A,gga_n2 3 A,ga_3 3
    A,PREB 4
    A,PHA 5 A,GAN {5 6} A,GA {7 8} A,PLA1 {9 11} A,PLB2 {12 14}
    B,PRE 0
    B,db_1 1 B,db_2 1 B,db_3 1 B,ggb_p 1 B,gb_2 1 B,gplb1_p 1 B,gpla2_p 1 B,plb1_2 1 B,plb1_3 1
    B,CKB 2 B,gb_1 2 B,gb_3 2 B,plb1_1 2
    B,ckb_d 3 B,pla2_1 3 B,pla2_2 3 B,pla2_3 3
    B,ggb_n 4
    B,PHB 5 B,GBN {5 6} B,GB {7 8} B,PLB1 {9 11} B,PLA2 {12 14}
}

# Delay loads: row, slot whose output they load, net
set loads {
    A 2 XCDA1 da_1  A 3 XCDA2 da_2  A 4 XCDA3 da_3  A 5 XCDA4 cka_d
    B 2 XCDB1 db_1  B 3 XCDB2 db_2  B 4 XCDB3 db_3  B 5 XCDB4 ckb_d
}

# Nets that enter on the left edge and leave on the right edge
set inputs {A PRE A CKA A PHA B CKB B PHB}
set outputs {A PREB A GA A GAN A PLA1 A PLB2 B GB B GBN B PLB1 B PLA2}

# Floor plan in um; u runs from the VDD rail center outwards in each row
set width 274.0
set decap_x 136.905
set decap_y 137.205
set decap_top [expr {2 * $decap_y}]
set y0 [expr {$decap_top + 42.5}]
set vdd_half 2.0
set p_edge 2.3
set track0 11.2
set pitch 0.6
set n_edge 27.7
set vss_in 28.0
set vss_out 33.0
set load_u 35.58

proc um {value} { return [format %.3fum $value] }

proc ypos {row u} {
    if {$row eq "A"} { return [expr {$::y0 + $u}] }
    return [expr {$::y0 - $u}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a box given in row coordinates
proc urect {row layer x1 u1 x2 u2} {
    rect $layer $x1 [ypos $row $u1] $x2 [ypos $row $u2]
}

proc track_u {index} { return [expr {$::track0 + $::pitch * $index}] }

# Offset along a device towards its channel side
proc dev_u {kind uc t} {
    if {$kind eq "pmos"} { return [expr {$uc + $t}] }
    return [expr {$uc - $t}]
}

puts "cp_drv: placing devices"

# Size each slot for the wider device of both rows
set slot_width [dict create]
foreach {row slot name kind w nf d s g} $devices {
    set size [expr {$nf * 0.51 + ($kind eq "pmos" ? 2.45 : 1.38) + 1.0}]
    if {![dict exists $slot_width $slot] || [dict get $slot_width $slot] < $size} {
        dict set slot_width $slot $size
    }
}
# Widen the delay slots so that their 5.16 um loads fit side by side
dict set slot_width 1 3.6
foreach slot {2 3 4 5} { dict set slot_width $slot 7.2 }
set row_width 0
dict for {slot size} $slot_width { set row_width [expr {$row_width + $size}] }
set x [expr {$width - 8.0 - $row_width}]
set x_first $x
for {set slot 1} {$slot <= 22} {incr slot} {
    set size [dict get $slot_width $slot]
    set slot_x($slot) [expr {round(($x + $size / 2.0) * 100) / 100.0}]
    set x [expr {$x + $size}]
}
set x_last $x

# Place devices and collect their strips. The generator's own vias are left
# out because its metal2 gate pads fail the metal2 area rule (and the spacing
# rule at w 0.5 um). Guard rings keep contacts on their left and right sides
# only, since a long gate bar that close to a ring row fails M1.e.
foreach {row slot name kind w nf d s g} $devices {
    set xc $slot_x($slot)
    if {$kind eq "pmos"} {
        set uc [expr {$p_edge + $w / 2.0 + 1.05}]
    } else {
        set uc [expr {$n_edge - $w / 2.0 - 0.77}]
    }
    set bx [expr {$nf * 0.255 + 0.51}]
    set by [expr {$w / 2.0 + 0.59}]
    set yc [ypos $row $uc]
    box [um [expr {$xc - $bx}]] [um [expr {$yc - $by}]] [um [expr {$xc - $bx}]] [um [expr {$yc - $by}]]
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l 0.13 nf $nf guard 1 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0 full_metal 0 gtc 0 gbc 0
    set dev($row,$slot,$kind) [list $uc $w $nf $d $s $g]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$xc + ($k - $nf / 2.0) * 0.51}]
        lappend strips($row,$slot) [list $kind [expr {$k % 2 ? $s : $d}] $sx]
    }
}

# Wire the strips: rail nets straight to their rail, others into the channel
foreach key [array names dev] {
    lassign [split $key ,] row slot kind
    lassign $dev($key) uc w nf d s g
    set rail [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
    set half [expr {$w / 2.0}]
    set via_lo [expr {-($half - 0.12)}]
    set via_hi [expr {max($half - 0.22, $via_lo + 0.2)}]
    set m2_lo [expr {$via_lo - 0.05}]
    set m2_hi [expr {$via_hi + 0.05}]
    if {$m2_hi - $m2_lo < 0.75} { set m2_lo [expr {$m2_hi - 0.75}] }
    foreach strip $strips($row,$slot) {
        lassign $strip skind net sx
        if {$skind ne $kind} continue
        set x1 [expr {$sx - 0.1}]
        set x2 [expr {$sx + 0.1}]
        urect $row via1 $x1 [dev_u $kind $uc $via_lo] $x2 [dev_u $kind $uc $via_hi]
        urect $row via2 $x1 [dev_u $kind $uc $via_lo] $x2 [dev_u $kind $uc $via_hi]
        urect $row metal2 $x1 [dev_u $kind $uc $m2_lo] $x2 [dev_u $kind $uc $m2_hi]
        if {$net eq $rail} {
            set end [expr {$kind eq "pmos" ? 1.0 : $vss_in + 1.0}]
            urect $row metal3 $x1 [dev_u $kind $uc $m2_hi] $x2 $end
        } else {
            lassign $tracks($row,$net) first last
            if {$last eq ""} { set last $first }
            set end [expr {$kind eq "pmos" ? [track_u $last] + 0.15 : [track_u $first] - 0.15}]
            urect $row metal3 $x1 [dev_u $kind $uc $m2_lo] $x2 $end
            lappend reach($row,$slot,$net) $sx
        }
    }

    # Widen both gate contacts and run the guard ring sides into the rail
    set xc $slot_x($slot)
    set bar [expr {max($nf * 0.255, 0.215)}]
    foreach side {1 -1} {
        urect $row metal1 [expr {$xc - $bar}] [dev_u $kind $uc [expr {$side * ($half + 0.115)}]] \
            [expr {$xc + $bar}] [dev_u $kind $uc [expr {$side * ($half + 0.325)}]]
    }
    set ring [expr {$nf * 0.255 + 0.59}]
    set end [expr {$kind eq "pmos" ? $vdd_half - 0.2 : $vss_in + 0.2}]
    set high [dev_u $kind $uc [expr {$half + 0.3}]]
    urect $row metal1 [expr {$xc - $ring}] $high [expr {$xc - $ring + 0.16}] $end
    urect $row metal1 [expr {$xc + $ring - 0.16}] $high [expr {$xc + $ring}] $end
}

# Join each channel net's strips in a slot and drop onto its track
foreach key [array names reach] {
    lassign [split $key ,] row slot net
    lassign $tracks($row,$net) first last
    if {$last eq ""} { set last $first }
    set xs [lsort -real $reach($key)]
    set x1 [expr {[lindex $xs 0] - 0.1}]
    set x2 [expr {[lindex $xs end] + 0.1}]
    urect $row metal3 $x1 [expr {[track_u $first] - 0.15}] $x2 [expr {[track_u $last] + 0.15}]
    urect $row via3 $x1 [expr {[track_u $first] - 0.1}] $x2 [expr {[track_u $last] + 0.1}]
    lappend points($row,$net) $x1 $x2
}

puts "cp_drv: wiring"

# Join the p and n gate contacts and hook them onto the input track
foreach key [array names dev *,pmos] {
    lassign [split $key ,] row slot
    set xc $slot_x($slot)
    lassign $dev($row,$slot,pmos) up wp nfp d s gate
    lassign $dev($row,$slot,nmos) un wn
    set pad_p [expr {$up + $wp / 2.0 + 0.22}]
    set pad_n [expr {$un - $wn / 2.0 - 0.22}]
    urect $row via1 [expr {$xc - 0.1}] [expr {$pad_p - 0.1}] [expr {$xc + 0.1}] [expr {$pad_p + 0.1}]
    urect $row via1 [expr {$xc - 0.1}] [expr {$pad_n - 0.1}] [expr {$xc + 0.1}] [expr {$pad_n + 0.1}]
    urect $row metal2 [expr {$xc - 0.15}] [expr {$pad_p - 0.1}] [expr {$xc + 0.15}] [expr {$pad_n + 0.1}]
    set xs {}
    foreach strip $strips($row,$slot) { lappend xs [lindex $strip 2] }
    set hook [expr {[tcl::mathfunc::min {*}$xs] - 0.7}]
    set ut [track_u [lindex $tracks($row,$gate) 0]]
    urect $row metal2 [expr {$hook - 0.15}] [expr {$ut - 0.1}] [expr {$xc + 0.1}] [expr {$ut + 0.1}]
    urect $row metal3 [expr {$hook - 0.15}] [expr {$ut - 0.25}] [expr {$hook + 0.15}] [expr {$ut + 0.25}]
    urect $row via2 [expr {$hook - 0.1}] [expr {$ut - 0.1}] [expr {$hook + 0.1}] [expr {$ut + 0.1}]
    urect $row via3 [expr {$hook - 0.1}] [expr {$ut - 0.1}] [expr {$hook + 0.1}] [expr {$ut + 0.1}]
    lappend points($row,$gate) $hook
}

# Place the delay loads beyond the outer VSS rails and take their top plates
# down to the channel
foreach {row slot name net} $loads {
    set xl [expr {$slot_x($slot) + 2.0}]
    set yc [ypos $row $load_u]
    box [um [expr {$xl - 3.18}]] [um [expr {$yc - 3.18}]] [um [expr {$xl - 3.18}]] [um [expr {$yc - 3.18}]]
    magic::gencell sg13g2::cap_cmim $name w 5.16 l 5.16 doports 0
    set ut [track_u [lindex $tracks($row,$net) 0]]
    urect $row metal5 [expr {$xl - 0.31}] [expr {$ut - 0.31}] [expr {$xl + 0.31}] [expr {$ut + 1.11}]
    urect $row via4 [expr {$xl - 0.1}] [expr {$ut - 0.1}] [expr {$xl + 0.1}] [expr {$ut + 0.1}]
    urect $row via5 [expr {$xl - 0.31}] [expr {$ut + 0.49}] [expr {$xl + 0.31}] [expr {$ut + 1.11}]
    urect $row metal6 [expr {$xl - 0.82}] [expr {$ut - 0.02}] [expr {$xl + 0.82}] $load_u
    lappend points($row,$net) $xl
}

# Extend inputs and outputs to the cell edges and cross PRE to row B at the
# left edge
foreach {row net} $inputs { lappend points($row,$net) 0.0 }
foreach {row net} $outputs { lappend points($row,$net) $width }
lappend points(B,PRE) 0.5
rect metal4 0.5 [ypos B [expr {[track_u 0] + 0.1}]] 0.9 [ypos A [expr {[track_u 0] + 0.1}]]

# Draw the metal4 tracks, one straight run per net
foreach key [array names points] {
    lassign [split $key ,] row net
    lassign $tracks($row,$net) first last
    if {$last eq ""} { set last $first }
    set xs [lsort -real $points($key)]
    set x1 [expr {max([lindex $xs 0] - 0.15, 0.0)}]
    set x2 [expr {min([lindex $xs end] + 0.15, $width)}]
    urect $row metal4 $x1 [expr {[track_u $first] - 0.1}] $x2 [expr {[track_u $last] + 0.1}]
}

# Double the plate outputs on metal5 from their drivers to the right edge
foreach {row slot net} {A 21 PLA1 A 22 PLB2 B 21 PLB1 B 22 PLA2} {
    lassign $tracks($row,$net) first last
    set x1 [expr {[lindex [lsort -real $reach($row,$slot,$net)] 0] - 0.1}]
    urect $row metal5 $x1 [expr {[track_u $first] - 0.1}] $width [expr {[track_u $last] + 0.1}]
    urect $row via4 $x1 [expr {[track_u $first] - 0.095}] [expr {$width - 0.2}] [expr {[track_u $last] + 0.095}]
}

puts "cp_drv: drawing rails and decoupling capacitor"

# Cover both p bands with one well
rect nwell [expr {$x_first - 0.5}] [ypos B [expr {$p_edge + 8.1}]] [expr {$x_last + 0.5}] [ypos A [expr {$p_edge + 8.1}]]

# Draw the VDD rail between the rows, metal1 to metal4; metal4 stops short of
# the PRE crossing
rect metal1 0 [expr {$y0 - $vdd_half}] $width [expr {$y0 + $vdd_half}]
rect metal2 0 [expr {$y0 - $vdd_half}] $width [expr {$y0 + $vdd_half}]
rect metal3 0 [expr {$y0 - $vdd_half}] $width [expr {$y0 + $vdd_half}]
rect metal4 3.0 [expr {$y0 - $vdd_half}] $width [expr {$y0 + $vdd_half}]
rect via1 0.2 [expr {$y0 - 1.8}] [expr {$width - 0.2}] [expr {$y0 - 0.2}]
rect via3 3.2 [expr {$y0 - 1.8}] [expr {$width - 0.2}] [expr {$y0 - 0.2}]
rect via2 0.2 [expr {$y0 + 0.2}] [expr {$width - 0.2}] [expr {$y0 + 1.8}]

# Tap the well under the VDD rail
rect nsubdiff $x_first [expr {$y0 + 0.2}] $x_last [expr {$y0 + 1.8}]
rect nsubdiffcont [expr {$x_first + 0.1}] [expr {$y0 + 0.3}] [expr {$x_last - 0.1}] [expr {$y0 + 1.7}]

# Draw the VSS rails at top and bottom, metal1 to metal5, with substrate taps
foreach row {A B} {
    foreach layer {metal1 metal2 metal3 metal4 metal5} {
        urect $row $layer 0 $vss_in $width $vss_out
    }
    urect $row via1 0.2 [expr {$vss_in + 0.2}] [expr {$width - 0.2}] [expr {$vss_in + 2.3}]
    urect $row via3 0.2 [expr {$vss_in + 0.2}] [expr {$width - 0.2}] [expr {$vss_in + 2.3}]
    urect $row via2 0.2 [expr {$vss_in + 2.7}] [expr {$width - 0.2}] [expr {$vss_in + 4.8}]
    urect $row via4 0.2 [expr {$vss_in + 2.7}] [expr {$width - 0.2}] [expr {$vss_in + 4.8}]
    urect $row psubdiff [expr {$x_first - 0.5}] [expr {$vss_in + 2.7}] [expr {$x_last + 0.5}] [expr {$vss_in + 4.8}]
    urect $row psubdiffcont [expr {$x_first - 0.4}] [expr {$vss_in + 2.8}] [expr {$x_last + 0.4}] [expr {$vss_in + 4.7}]
}

# Join both VSS rails along the left edge
rect metal5 1.0 [ypos B $vss_out] 5.5 [ypos A $vss_out]

# Place the decoupling capacitor, 9 by 9 units of 28.69 um, under row B. The
# generator aligns the boundary of its last unit with the box.
box [um [expr {$decap_x + 107.015}]] [um [expr {$decap_y + 107.015}]] [um [expr {$decap_x + 107.015}]] [um [expr {$decap_y + 107.015}]]
magic::gencell sg13g2::cap_cmim XCDEC w 28.69 l 28.69 nx 9 ny 9 doports 0

# Bottom plates to the lower VSS rail on metal5, top plates to VDD on
# TopMetal1. The top plate strap keeps the TopMetal1 spacing to the plates,
# so each column's tab is drawn up to it. The metal5 rail starts at the
# plates' edge, 0.3 um under the generator's tabs, since a 0.3 um notch
# between wide plates and the rail breaks M5.f.
rect metal5 0 [expr {$decap_top - 0.3}] $width [ypos B $vss_in]
set strap_lo [expr {$decap_top + 0.6}]
set strap_hi [expr {$strap_lo + 2.0}]
rect metal6 0 $strap_lo $width $strap_hi
for {set column 0} {$column < 9} {incr column} {
    set xs [expr {$decap_x + ($column - 4) * 30.49}]
    rect metal6 [expr {$xs - 0.82}] [expr {$decap_top - 0.6}] [expr {$xs + 0.82}] $strap_lo
}
set clear_lo [expr {$slot_x(2) - 9.0}]
set clear_hi [expr {$slot_x(5) + 11.0}]
for {set column 0} {$column < 9} {incr column} {
    set xs [expr {$decap_x + ($column - 4) * 30.49}]
    if {$xs > $clear_lo && $xs < $clear_hi} continue
    rect metal6 [expr {$xs - 3.0}] $strap_lo [expr {$xs + 3.0}] [expr {$y0 + 0.3}]
    rect metal5 [expr {$xs - 3.0}] [expr {$y0 - 1.9}] [expr {$xs + 3.0}] [expr {$y0 + 1.9}]
    rect via4 [expr {$xs - 2.9}] [expr {$y0 + 0.2}] [expr {$xs + 2.9}] [expr {$y0 + 1.8}]
    rect via5 [expr {$xs - 2.4}] [expr {$y0 - 1.8}] [expr {$xs + 2.4}] [expr {$y0 - 0.2}]
}

# Label the ports in the order of the schematic
proc pin {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um [expr {min($y1, $y2)}]] [um $x2] [um [expr {max($y1, $y2)}]]
    label $name c $layer
    port make $index
}
pin VDD metal3 1.0 [expr {$y0 - 0.5}] 2.0 [expr {$y0 + 0.5}] 1
pin VSS metal3 1.0 [ypos A 30.0] 2.0 [ypos A 31.0] 2
set index 3
foreach {row net} {A PHA B PHB A CKA B CKB A PRE} {
    set ut [track_u [lindex $tracks($row,$net) 0]]
    pin $net metal4 0.0 [ypos $row [expr {$ut - 0.1}]] 0.4 [ypos $row [expr {$ut + 0.1}]] $index
    incr index
}
foreach {row net} {A PLA1 B PLB1 B PLA2 A PLB2 A GA A GAN B GB B GBN A PREB} {
    set ut [track_u [lindex $tracks($row,$net) 0]]
    pin $net metal4 [expr {$width - 0.4}] [ypos $row [expr {$ut - 0.1}]] $width [ypos $row [expr {$ut + 0.1}]] $index
    incr index
}

puts [format "cp_drv: rows from x %.2f to %.2f um, VDD rail at y %.2f um" $x_first $x_last $y0]
gds write cp_drv
quit -noprompt
