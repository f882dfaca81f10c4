# Clock generator clkgen

drc off
snap internal
load clkgen
units internal
box 0 0 0 0

# Convert microns to internal units (5 nm)
proc u {v} { return [expr {round($v * 200.0)}] }

# Paint one rectangle given in microns
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a via region of one cut centred on a point
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Set rows and channel tracks
set pitch 1.1
set ynbot 0.95
set yptop 14.0
set ytop 15.0
set track0 3.6
set trackpitch 0.48
proc track_y {k} { return [expr {$::track0 + $k * $::trackpitch}] }

# Find the x of a column, with the RC block between columns 16 and 17
set xfirst 1.0
set rcwidth 19.7
proc slot_x {k} {
    set x [expr {$::xfirst + $k * $::pitch}]
    if {$k > 16} { set x [expr {$x + $::rcwidth - $::pitch}] }
    return $x
}
set xright [expr {[slot_x 31] + 0.9}]

# List the devices as name, type, w, column, flipped, gate, drain, source.
# The PHB stage (I18, G3) and CKA driver (I19) are flipped copies, so each
# output pair is a mirror image about the line between its two columns.
set devices {
    MPI1  p 1.4 0  0 CLK   clkb  VDD
    MNI1  n 0.7 0  0 CLK   clkb  VSS
    MPI2  p 2   1  0 clkb  ck    VDD
    MNI2  n 1   1  0 clkb  ck    VSS
    MPI3  p 2   2  0 clkb  ckc_b VDD
    MNI3  n 1   2  0 clkb  ckc_b VSS
    MPI4  p 4   3  0 ckc_b CKC   VDD
    MNI4  n 2   3  0 ckc_b CKC   VSS
    MPL1b p 1   4  0 ck    enlb  l1_p
    MNL1b n 0.5 4  0 clkb  enlb  l1_n
    MPL1a p 1   5  0 EN    l1_p  VDD
    MNL1a n 0.5 5  0 EN    l1_n  VSS
    MPL2b p 0.3 6  0 clkb  enlb  l2_p
    MPL2a p 0.3 7  0 enl   l2_p  VDD
    MNL2b n 0.3 7  0 ck    enlb  l2_n
    MNL2a n 0.3 8  0 enl   l2_n  VSS
    MPI5  p 1   9  0 enlb  enl   VDD
    MNI5  n 0.5 9  0 enlb  enl   VSS
    MPI6  p 0.6 10 0 ck    ckd1  VDD
    MNI6  n 0.3 10 0 ck    ckd1  VSS
    MPI7  p 0.6 11 0 ckd1  ckd   VDD
    MNI7  n 0.3 11 0 ckd1  ckd   VSS
    MPG1a p 1   12 0 ck    pclkb VDD
    MNG1a n 1.5 12 0 ck    pclkb g1_s0
    MPG1b p 1   13 0 ckd   pclkb VDD
    MNG1b n 1.5 13 0 ckd   g1_s0 g1_s1
    MPG1c p 1   14 0 enl   pclkb VDD
    MNG1c n 1.5 14 0 enl   g1_s1 VSS
    MPI8  p 2   15 0 pclkb pclk  VDD
    MNI8  n 1   15 0 pclkb pclk  VSS
    MPI10 p 3   16 0 pclk  d1    VDD
    MNI10 n 1   16 0 pclk  d1    VSS
    MPI21 p 1.3 17 0 d0r   pclkd VDD
    MNI21 n 1   17 0 d0r   pclkd VSS
    MPI11 p 1.3 18 0 d1r   a2    VDD
    MNI11 n 1   18 0 d1r   a2    VSS
    MPI14 p 1.3 19 0 d2r   a3    VDD
    MNI14 n 1   19 0 d2r   a3    VSS
    MPI9  p 1   20 0 pclkd pclkn VDD
    MNI9  n 0.5 20 0 pclkd pclkn VSS
    MPI12 p 3   21 0 a2    b2    VDD
    MNI12 n 1.5 21 0 a2    b2    VSS
    MPI23 p 2   22 0 b2    b2n   VDD
    MNI23 n 1   22 0 b2    b2n   VSS
    MPI16 p 2   23 0 a3    b3    VDD
    MNI16 n 1   23 0 a3    b3    VSS
    MPG2a p 2   24 0 pclkd pha_b VDD
    MNG2a n 2   24 0 pclkd pha_b g2_s0
    MPG2b p 2   25 0 a3    pha_b VDD
    MNG2b n 2   25 0 a3    g2_s0 VSS
    MPI17 p 4   26 0 pha_b PHA   VDD
    MNI17 n 2   26 0 pha_b PHA   VSS
    MPI18 p 4   27 1 phb_b PHB   VDD
    MNI18 n 2   27 1 phb_b PHB   VSS
    MPG3b p 2   28 1 b3    phb_b VDD
    MNG3b n 2   28 1 b3    g3_s0 VSS
    MPG3a p 2   29 1 pclkn phb_b VDD
    MNG3a n 2   29 1 pclkn phb_b g3_s0
    MPI19 p 4   30 1 b2    CKA   VDD
    MNI19 n 2   30 1 b2    CKA   VSS
    MPI20 p 4   31 0 b2n   CKB   VDD
    MNI20 n 2   31 0 b2n   CKB   VSS
}

# Assign a channel track to every routed net. The ladder nodes d0r, d1r and
# d2r keep the tracks on either side free while they run, to avoid coupling
# from the clocks into the RC ramps.
array set track {
    CLK 0 ckc_b 0 ckd1 0 pclk 0
    clkb 1 ckd 1
    EN 2 pclkb 2
    ck 3 enlb 4 enl 5 d1 7
    d0r 0 pha_b 0 phb_b 0
    pclkn 1
    d1r 2 a3 2
    b2 3
    d2r 4 b3 4
    b2n 5 pclkd 6 a2 7
    PHA 8 PHB 9 CKA 11 CKB 12
}

# Generate one cell per device size. Sources stay on metal1 (viasrc 0),
# because their metal2 pads would be islands below the minimum area.
puts "clkgen: generating devices"
array set cellof {}
array set geometry {}
foreach {name type w slot flip gate drain source} $devices {
    set key $type$w
    if {![info exists cellof($key)]} {
        if {$type eq "p"} {
            set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $w l 0.13 nf 1 \
                guard 0 topc 0 botc 1 viasrc 0 viagate 0 doports 0]
        } else {
            set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l 0.13 nf 1 \
                guard 0 topc 1 botc 0 viasrc 0 viagate 0 doports 0]
        }
        set cellof($key) $cell
    }
}

# Read the diffusion and gate pad heights of every cell, in microns
foreach key [array names cellof] {
    load $cellof($key)
    units internal
    box values -4000 -4000 4000 4000
    if {[string index $key 0] eq "p"} { select area pdc } else { select area ndc }
    lassign [select bbox] x1 y1 x2 y2
    set diff [list [expr {$y1 / 200.0 - 0.07}] [expr {$y2 / 200.0 + 0.07}]]
    box values -4000 -4000 4000 4000
    select area pc
    lassign [select bbox] x1 y1 x2 y2
    set geometry($key) [concat $diff [expr {$y1 / 200.0}] [expr {$y2 / 200.0}]]
    select clear
}
load clkgen
units internal
select clear

# Place the devices, wire them to their tracks and note each track tap
puts "clkgen: placing [expr {[llength $devices] / 8}] transistors"
array set netx {}
proc net_at {net x} { lappend ::netx($net) $x }
set jumpers {}
foreach {name type w slot flip gate drain source} $devices {
    set key $type$w
    lassign $geometry($key) ydb ydt gy1 gy2
    set x [slot_x $slot]
    if {$type eq "p"} {
        set oy [expr {$yptop - $ydt}]
    } else {
        set oy [expr {$ynbot - $ydb}]
    }
    set orient [expr {$flip ? "h" : "0"}]
    getcell $cellof($key) $orient child 0 0 parent [u $x] [u $oy]
    select clear

    # Find the pins, with the drain on the left unless flipped
    set side [expr {$flip ? -1 : 1}]
    set xd [expr {$x - $side * 0.255}]
    set xs [expr {$x + $side * 0.255}]
    set ydb [expr {$oy + $ydb}]
    set ydt [expr {$oy + $ydt}]
    set yc [expr {($ydb + $ydt) / 2.0}]
    set gy1 [expr {$oy + $gy1}]
    set gy2 [expr {$oy + $gy2}]
    set drainat($name) [list $xd $yc]

    # Run the gate on metal1 to the source side, then up to its track
    set xg1 [expr {$x + $side * 0.125}]
    set xg2 [expr {$x + $side * 0.385}]
    rect metal1 [expr {min($x - 0.13 * $side, $xg2)}] $gy1 [expr {max($x - 0.13 * $side, $xg2)}] $gy2
    set xgate [expr {$x + $side * 0.255}]
    set yt [track_y $track($gate)]
    if {$type eq "p"} {
        rect metal1 [expr {min($xg1, $xg2)}] [expr {$yt - 0.25}] [expr {max($xg1, $xg2)}] $gy2
    } else {
        rect metal1 [expr {min($xg1, $xg2)}] $gy1 [expr {max($xg1, $xg2)}] [expr {$yt + 0.25}]
    }
    rect metal2 [expr {$xgate - 0.15}] [expr {$yt - 0.25}] [expr {$xgate + 0.15}] [expr {$yt + 0.25}]
    cut via1 $xgate $yt
    cut via2 $xgate $yt
    net_at $gate $xgate

    # Run the drain on metal2 to its track
    if {[info exists track($drain)]} {
        set yt [track_y $track($drain)]
        if {$type eq "p"} {
            rect metal2 [expr {$xd - 0.1}] [expr {$yt - 0.175}] [expr {$xd + 0.1}] $yc
        } else {
            rect metal2 [expr {$xd - 0.1}] $yc [expr {$xd + 0.1}] [expr {$yt + 0.175}]
        }
        cut via2 $xd $yt
        net_at $drain $xd
    } elseif {$drain eq "CKC"} {
        rect metal2 [expr {$xd - 0.1}] $yc [expr {$xd + 0.1}] [track_y 3]
    } elseif {$w < 1} {
        # Drain pad of a stacked device, grown to the minimum metal2 area
        rect metal2 [expr {$xd - 0.1}] [expr {$yc - 0.4}] [expr {$xd + 0.1}] [expr {$yc + 0.4}]
    }

    # Grow narrow drain contacts to the minimum metal1 area
    if {$w < 0.5} {
        if {$type eq "n"} {
            rect metal1 [expr {$xd - 0.13}] [expr {$ydb - 0.15}] [expr {$xd + 0.13}] $yc
        } else {
            rect metal1 [expr {$xd - 0.15}] $yc [expr {$xd + 0.15}] [expr {$ydt + 0.12}]
        }
    }

    # Tie the source to its rail or to the next device in the stack
    set xs1 [expr {$xs - 0.15}]
    set xs2 [expr {$xs + 0.15}]
    if {$source eq "VDD"} {
        rect metal1 $xs1 $yc $xs2 [expr {$yptop + 0.4}]
    } elseif {$source eq "VSS"} {
        rect metal1 $xs1 0.5 $xs2 $yc
    } else {
        lappend jumpers $source $xs $yc
    }
}

# Join series devices on metal1 at the diffusion centre
foreach {net xs yc} $jumpers {
    foreach {name type w slot flip gate drain source} $devices {
        if {$drain ne $net} continue
        set xd [lindex $drainat($name) 0]
        rect metal1 [expr {min($xs, $xd) - 0.1}] [expr {$yc - 0.1}] [expr {max($xs, $xd) + 0.1}] [expr {$yc + 0.1}]
    }
}

# Place the resistor ladder. Each resistor is folded into two equal segments
# in series, so that all four ladder nodes sit at the right end of the block,
# next to the inverters that sense them.
puts "clkgen: drawing the RC ladder"
set xr [expr {[slot_x 17] - 1.5}]
set rowpitch 1.2
set row 0
foreach {name l near} {
    R2b 11.6 d2r  R2a 11.6 d1r
    R1b 6.1  d1r  R1a 6.1  d0r
    R0b 15   d0r  R0a 15   d1
} {
    set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l $l guard 0 bar 0 doports 0]
    load clkgen
    units internal
    set y [expr {6.36 + $row * $rowpitch}]
    set xhead [expr {$xr - [lsearch {d1 d0r d1r d2r} $near] * 1.0}]
    set xc [expr {$xhead - $l / 2.0 - 0.28}]
    getcell $cell 90 child 0 0 parent [u $xc] [u $y]
    select clear
    set reshead($name) [list [expr {2 * $xc - $xhead}] $xhead $y $near]
    incr row
}

# Lift a resistor head to metal4 and drop it onto its track
proc head_to_track {x y net} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    cut via2 $x $y
    cut via3 $x $y
    drop_to_track $x $y $net
}
proc drop_to_track {x y net} {
    set yt [track_y $::track($net)]
    rect metal4 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via3 $x $yt
    net_at $net $x
}
foreach name {R0a R0b R1a R1b R2a R2b} {
    lassign $reshead($name) xfar xnear y net
    head_to_track $xnear $y $net
}

# Join the far heads of each pair of segments on metal2
foreach {upper lower} {R0a R0b R1a R1b R2a R2b} {
    lassign $reshead($upper) xa - ya
    lassign $reshead($lower) xb - yb
    rect metal2 [expr {min($xa, $xb) - 0.2}] [expr {$yb - 0.25}] [expr {max($xa, $xb) + 0.2}] [expr {$ya + 0.25}]
}

# Place the MIM capacitors, bottom plates on VSS
set ycap 3.0
set capcell [magic::gencell_makecell sg13g2::cap_cmim w 3.2 l 3.2 doports 0]
load clkgen
units internal
foreach i {0 1 2} net {d0r d1r d2r} {
    set cx [expr {$xr - 4.0 - 5.2 * $i}]
    getcell $capcell child 0 0 parent [u $cx] [u $ycap]
    select clear
    rect metal5 [expr {$cx - 2.2}] 0.0 [expr {$cx + 2.2}] $ycap

    # Bring the top plate out on TopMetal1 and down beside the plate
    set yland [expr {$ycap + 2.2 + 0.4}]
    rect metal6 [expr {$cx - 0.9}] $ycap [expr {$cx + 0.9}] [expr {$yland + 0.95}]
    rect via5 [expr {$cx - 0.31}] $yland [expr {$cx + 0.31}] [expr {$yland + 0.62}]
    cut via4 $cx [expr {$yland + 0.31}]
    drop_to_track $cx [expr {$yland + 0.31}] $net
}

# Tie the bottom plates to the VSS rail
set xcap1 [expr {$xr - 4.0 - 10.4 - 2.0}]
set xcap2 [expr {$xr - 4.0 + 2.0}]
foreach layer {metal2 metal3 metal4 metal5} {
    rect $layer $xcap1 0.05 $xcap2 0.55
}
for {set x [expr {$xcap1 + 0.3}]} {$x < $xcap2 - 0.2} {set x [expr {$x + 0.6}]} {
    foreach layer {via1 via2 via3 via4} { cut $layer $x 0.3 }
}

# Place the a2 load capacitor over the CK sense stage. It gives a2 the load
# that the drawn pclkd and a3 carry, so the three sense delays still cancel.
set cxa [expr {[slot_x 19] + 0.55}]
set acell [magic::gencell_makecell sg13g2::cap_cmim w 2 l 2 doports 0]
load clkgen
units internal
getcell $acell child 0 0 parent [u $cxa] [u $ycap]
select clear
rect metal5 [expr {$cxa - 1.6}] 0.0 [expr {$cxa + 1.6}] $ycap
foreach layer {metal2 metal3 metal4 metal5} {
    rect $layer [expr {$cxa - 1.6}] 0.05 [expr {$cxa + 1.6}] 0.55
}
for {set x [expr {$cxa - 1.3}]} {$x < $cxa + 1.4} {set x [expr {$x + 0.6}]} {
    foreach layer {via1 via2 via3 via4} { cut $layer $x 0.3 }
}
set yland [expr {$ycap + 1.6 + 0.4}]
rect metal6 [expr {$cxa - 0.9}] $ycap [expr {$cxa + 0.9}] [expr {$yland + 0.95}]
rect via5 [expr {$cxa - 0.31}] $yland [expr {$cxa + 0.31}] [expr {$yland + 0.62}]
cut via4 $cxa [expr {$yland + 0.31}]

# Run metal4 past both cuts, since the a2 track lies above the landing
rect metal4 [expr {$cxa - 0.15}] [expr {$yland + 0.16}] [expr {$cxa + 0.15}] [expr {[track_y $track(a2)] + 0.15}]
drop_to_track $cxa [expr {$yland + 0.31}] a2

# Paint the tracks. PHB and CKB start where PHA and CKA start, so that each
# output pair carries the same length of metal3 to the right edge.
foreach net {CLK EN} { net_at $net 0.0 }
foreach net {PHA PHB CKA CKB} { net_at $net $xright }
net_at PHB [lindex [lsort -real $netx(PHA)] 0]
net_at CKB [lindex [lsort -real $netx(CKA)] 0]
foreach net [array names track] {
    set xs [lsort -real $netx($net)]
    set x1 [expr {max([lindex $xs 0] - 0.15, 0.0)}]
    set x2 [expr {min([lindex $xs end] + 0.15, $xright)}]
    set yt [track_y $track($net)]
    rect metal3 $x1 [expr {$yt - 0.12}] $x2 [expr {$yt + 0.12}]
}

# Draw the wells, taps and rails
set xnw1 [expr {[slot_x 0] - 0.7}]
set xnw2 [expr {[slot_x 16] + 0.7}]
set xnw3 [expr {[slot_x 17] - 0.7}]
set xnw4 $xright
foreach {x1 x2} [list $xnw1 $xnw2 $xnw3 $xnw4] {
    rect nwell $x1 [expr {$yptop - 4.45}] $x2 $ytop
    rect nsd [expr {$x1 + 0.4}] [expr {$yptop + 0.4}] [expr {$x2 - 0.4}] [expr {$yptop + 0.7}]
    rect nsc [expr {$x1 + 0.47}] [expr {$yptop + 0.47}] [expr {$x2 - 0.47}] [expr {$yptop + 0.63}]
}
rect psd 0.2 0.15 [expr {$xright - 0.2}] 0.45
rect psc 0.27 0.22 [expr {$xright - 0.27}] 0.38
rect metal1 0.0 0.0 $xright 0.6
rect metal1 0.0 [expr {$yptop + 0.3}] $xright $ytop

# Take the comparator clock down to the bottom edge
lassign $drainat(MNI4) xckc yckc
rect metal2 [expr {$xckc - 0.1}] 0.0 [expr {$xckc + 0.1}] $yckc

# Label the ports
proc pin {name layer x1 y1 x2 y2 index} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make $index
}
pin VDD metal1 0.0 [expr {$yptop + 0.3}] 0.4 $ytop 1
pin VSS metal1 0.0 0.0 0.4 0.6 2
foreach {net index} {CLK 3 EN 4} {
    set yt [track_y $track($net)]
    pin $net metal3 0.0 [expr {$yt - 0.12}] 0.3 [expr {$yt + 0.12}] $index
}
foreach {net index} {PHA 5 PHB 6 CKA 7 CKB 8} {
    set yt [track_y $track($net)]
    pin $net metal3 [expr {$xright - 0.3}] [expr {$yt - 0.12}] $xright [expr {$yt + 0.12}] $index
}
pin CKC metal2 [expr {$xckc - 0.1}] 0.0 [expr {$xckc + 0.1}] 0.3 9

# Add EXTBlock over the resistors as a mask hint, since Magic writes rppd without it
set hints {}
foreach name [array names reshead] {
    lassign $reshead($name) x1 x2 y
    lappend hints [u [expr {$x1 - 0.45}]] [u [expr {$y - 0.65}]] [u [expr {$x2 + 0.45}]] [u [expr {$y + 0.65}]]
}
property MASKHINTS_EXTBLOCK $hints

# Report the size and write the GDS
select top cell
puts [format "clkgen: %.2f x %.2f um" [expr {[box width] / 200.0}] [expr {[box height] / 200.0}]]
gds write clkgen
quit -noprompt
