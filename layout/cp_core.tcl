# Pump core cp_core

drc off
load cp_core

# A dry pass only measures where each net is reached, and paints nothing
set dry 0

# Paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Stack vias at a point from metal lo to metal hi on 0.4 um pads; padLow 0
# leaves out the lowest pad where the device already has one
proc vstack {x y lo hi {padLow 1}} {
    for {set m [expr {$padLow ? $lo : $lo + 1}]} {$m <= $hi} {incr m} {
        rect metal$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        rect via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Stack vias over an area, growing each metal to its via enclosure
proc astack {x1 y1 x2 y2 lo hi} {
    set grow {1 0.1 2 0.1 3 0.1 4 0.1 5 0.2 6 0.5 7 0.6}
    for {set m $lo} {$m <= $hi} {incr m} {
        set g [dict get $grow $m]
        rect metal$m [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        rect via$m $x1 $y1 $x2 $y2
    }
}

# Set the floor plan
set xArray 7.0
set pitchCol 37.0
# Rows 0 and 1, and rows 2 and 3, hold units of opposite branches in every
# column, so they sit 4 um further apart than rows 1 and 2
set rowList {0 32 60 92}
set yArray 5.0
set yZone 125.5
set yChannel 133.0

# Stack the shared tracks, bottom to top, as net and width, where "-" is
# extra space. The plate drives sit next to the capacitor risers in pairs
# that swing together, 8 um apart because side coupling between the pairs
# costs four times its value to ground. V1 parts the pumped nodes that
# swing in antiphase, and VSS shields the local tracks above it.
set trackList {
    PLA1 6 PLB2 6 - 7 PLB1 6 PLA2 6
    GA 1.2 GB 1.2 GAN 1.2 GBN 1.2 PRE 1.2 PREB 1.2
    X1 2 Y2 2 V1 4 X2 2 Y1 2 VOUT 4 VDD 3 VSS 3
}
set y $yChannel
foreach {net width} $trackList {
    if {$net eq "-"} {
        set y [expr {$y + $width}]
        continue
    }
    set track($net) [list $y [expr {$y + $width}]]
    set y [expr {$y + $width + 1.0}]
}
set yLocal $y

# Widen the span of x that a net must reach
proc reach {net x1 x2} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) a b
        set span($net) [list [expr {min($a, $x1)}] [expr {max($b, $x2)}]]
    } else {
        set span($net) [list $x1 $x2]
    }
}

# Raise a Metal2 riser from ybot onto its track
proc riser {net x1 x2 ybot} {
    global track
    reach $net $x1 $x2
    if {$::dry} return
    lassign $track($net) t1 t2
    rect metal2 $x1 $ybot $x2 $t2
    rect via2 [expr {$x1 + 0.2}] [expr {$t1 + 0.1}] [expr {$x2 - 0.2}] [expr {$t2 - 0.1}]
}

# Drop a Metal4 line from ytop onto its track
proc drop {net x ytop {half 0.2}} {
    global track dropList
    reach $net [expr {$x - $half}] [expr {$x + $half}]
    lappend dropList $x
    if {$::dry} return
    lassign $track($net) t1 t2
    rect metal4 [expr {$x - $half}] $t1 [expr {$x + $half}] $ytop
    rect via3 [expr {$x - 0.1}] [expr {$t1 + 0.1}] [expr {$x + 0.1}] [expr {$t2 - 0.1}]
}

# Bring a Metal5 line down from ytop onto its track
proc dive {net x ytop {half 0.3}} {
    global track
    reach $net [expr {$x - 0.2}] [expr {$x + 0.2}]
    if {$::dry} return
    lassign $track($net) t1 t2
    set ym [expr {($t1 + $t2) / 2.0}]
    rect metal5 [expr {$x - $half}] [expr {$ym - 0.2}] [expr {$x + $half}] $ytop
    vstack $x $ym 3 5
}

# Move x by lo to hi, as little as possible, to clear every switch drop,
# so that a via stack onto a track keeps its Metal4 spacing
proc clearX {x lo hi} {
    global dropList
    set candidates [list $x [expr {$x + $lo}] [expr {$x + $hi}]]
    foreach xd $dropList {
        lappend candidates [expr {$xd - 0.7}] [expr {$xd + 0.7}]
    }
    set best {}
    foreach xs $candidates {
        if {$xs < $x + $lo || $xs > $x + $hi} continue
        set free 1
        foreach xd $dropList {
            if {abs($xs - $xd) < 0.69} {
                set free 0
                break
            }
        }
        if {$free && ($best eq {} || abs($xs - $x) < abs($best - $x))} {
            set best $xs
        }
    }
    if {$best eq {}} {
        error "cp_core: no free line near x = $x"
    }
    return $best
}

# Draw the pumping capacitors
# Every 4 pF unit is drawn as four 25.82 um sub-devices, 12 a branch in
# stage 1 and 16 in stage 2. Rows and columns hold as many A as B, and the
# rows mirror (ABBAAB / BAABBA / BAABBA / ABBAAB, and ABBAABBA / BAABBAAB /
# BAABBAAB / ABBAABBA), so a linear gradient in x or y cancels between A and B.
set patternList {
    {ABBAAB BAABBA BAABBA ABBAAB}
    {ABBAABBA BAABBAAB BAABBAAB ABBAABBA}
}
set plateNets {
    {A {X1 PLA1} B {Y1 PLB1}}
    {A {X2 PLA2} B {Y2 PLB2}}
}

# Run one branch's plate line and top-plate strap up a gap between columns
# and raise both to the channel
proc plateSlot {xs top bottom} {
    global yArray yZone
    rect metal4 [expr {$xs + 3}] $yArray [expr {$xs + 5.5}] [expr {$yZone + 5}]
    rect metal7 [expr {$xs + 4}] [expr {$yArray + 1}] [expr {$xs + 7}] [expr {$yZone + 5}]
    set y1 [expr {$yZone + 0.5}]
    set y2 [expr {$yZone + 4.5}]
    astack [expr {$xs + 3.3}] $y1 [expr {$xs + 5.2}] $y2 2 4
    astack [expr {$xs + 6.3}] $y1 [expr {$xs + 8.3}] $y2 2 7
    riser $bottom [expr {$xs + 3}] [expr {$xs + 5.5}] $yZone
    riser $top [expr {$xs + 6}] [expr {$xs + 8.6}] $yZone
}

# Mirror every other column, so that each gap between columns carries the
# lines of one branch only, and tap every unit into the gap on its own side.
# Stage 2 starts mirrored to leave only nets that swing together (PLA1, X1,
# PLB2 and Y2) in the gap between the stages, which is widened for both sets.
set stageGap 10.0
set column 0
set index 0
set slots [dict create]
foreach rows $patternList nets $plateNets stage {0 1} {
    set columns [string length [lindex $rows 0]]
    for {set c 0} {$c < $columns} {incr c} {
        set x0 [expr {$xArray + $pitchCol * $column + $stage * $stageGap}]
        set leftBranch [expr {($c % 2 == 0) == ($stage == 0) ? "A" : "B"}]
        for {set r 0} {$r < 4} {incr r} {
            set branch [string index [lindex $rows $r] $c]
            set yr [expr {$yArray + [lindex $rowList $r]}]
            box values [expr {$x0 + 9}]um ${yr}um [expr {$x0 + 9}]um ${yr}um
            magic::gencell sg13g2::cap_cmim cm$index w 25.82 l 25.82 doports 0
            incr index
            if {$branch eq $leftBranch} {
                set xs [expr {$x0 - 0.98}]
                rect metal5 [expr {$xs + 2.8}] [expr {$yr + 9.5}] [expr {$x0 + 9.2}] [expr {$yr + 17.5}]
                rect via6 [expr {$x0 + 12.5}] [expr {$yr + 3}] [expr {$x0 + 19.5}] [expr {$yr + 24}]
                rect metal7 [expr {$xs + 4}] [expr {$yr + 2.4}] [expr {$x0 + 20.1}] [expr {$yr + 24.6}]
            } else {
                set xs [expr {$x0 + 36.02}]
                rect metal5 [expr {$x0 + 35.8}] [expr {$yr + 9.5}] [expr {$xs + 5.7}] [expr {$yr + 17.5}]
                rect via6 [expr {$x0 + 25.5}] [expr {$yr + 3}] [expr {$x0 + 32.5}] [expr {$yr + 24}]
                rect metal7 [expr {$x0 + 24.9}] [expr {$yr + 2.4}] [expr {$xs + 7}] [expr {$yr + 24.6}]
            }
            rect via4 [expr {$xs + 3.2}] [expr {$yr + 10}] [expr {$xs + 5.3}] [expr {$yr + 17}]
            dict set slots [format %.2f $xs] [dict get $nets $branch]
        }
        incr column
    }
}
dict for {xs plate} $slots {
    plateSlot $xs {*}$plate
}
set xArrayEnd [expr {$xArray + $pitchCol * $column + $stageGap + 10.0}]
puts "cp_core: $index pumping sub-devices placed, [dict size $slots] plate gaps"

# Draw one gate or level-shift capacitor above the switches, centred at xc
# with its lower edge at yBody. The top plate leaves its lower edge on
# TopMetal1 and dives on Metal5 over the switches to its own local track, the
# bottom plate dives beside it to its drive track.
proc smallCap {name size top bottom xc yBody} {
    set half [expr {$size / 2.0 + 0.6}]
    if {!$::dry} {
        box values [expr {$xc - $half}]um ${yBody}um [expr {$xc - $half}]um ${yBody}um
        magic::gencell sg13g2::cap_cmim $name w $size l $size doports 0
    }

    # Step the top plate down to Metal5
    set xt [clearX [expr {$xc - 7.8}] -1.0 6.0]
    rect metal6 [expr {$xt - 0.9}] [expr {$yBody - 3.2}] [expr {$xt + 1.3}] [expr {$yBody + 3}]
    astack [expr {$xt - 0.7}] [expr {$yBody - 3.0}] [expr {$xt + 0.7}] [expr {$yBody - 2.0}] 5 6
    dive $top $xt [expr {$yBody - 2.0}]

    # Extend the bottom plate down
    set xb [clearX [expr {$xc + 4.5}] -3.0 4.0]
    rect metal5 [expr {$xb - 1}] [expr {$yBody - 1.5}] [expr {$xb + 1}] [expr {$yBody + 1}]
    dive $bottom $xb [expr {$yBody - 1.0}] 0.5
}

# List the switches as name, type, drain, gate, source, bulk, total w, l, fingers.
# Each switch sits with its pull-up, pull-down and well selectors, and the
# latch pairs sit between the switches that their nets drive.
set deviceList {
    {MSPV1 p WPV V1 VDD WPV 12 0.4 1}
    {MSPV2 p WPV VDD V1 WPV 12 0.4 1}
    {MPV p V1 PV VDD WPV 20 0.4 2}
    {MLN3 n PV PRE LV VSS 4 0.45 1}
    {MLP3 p PV PVN V1 V1 1 0.4 1}
    {MLP4 p PVN PV V1 V1 1 0.4 1}
    {MLN4 n PVN PREB VSS VSS 4 0.45 1}
    {MHV p NGV PVN V1 V1 0.5 0.4 1}
    {MAV p NGV NGV V1 V1 2 1 1}
    {MCV1 n NGV PRE VSS VSS 0.6 8 1}
    {MBV p ALV NGV VDD VDD 1 1 1}
    {MCV2 n ALV PRE VSS VSS 0.6 8 1}
    {MRV n ALV PREB VSS VSS 0.6 0.45 1}
    {MLN6 n LV ALV VSS VSS 4 0.45 1}
    {MS1A1 p WX1 V1 X1 WX1 36 0.4 3}
    {MS1A2 p WX1 X1 V1 WX1 12 0.4 1}
    {MN1A n VDD GIX1 X1 VSS 20 0.45 4}
    {MP1A p V1 GOX1 X1 WX1 40 0.4 4}
    {MD1A n GOX1 GA VSS VSS 4 0.45 1}
    {MKX n GIX1 GIY1 V1 VSS 2 0.45 1}
    {MKY n GIY1 GIX1 V1 VSS 2 0.45 1}
    {MD1B n GOY1 GB VSS VSS 4 0.45 1}
    {MP1B p V1 GOY1 Y1 WY1 40 0.4 4}
    {MN1B n VDD GIY1 Y1 VSS 20 0.45 4}
    {MS1B2 p WY1 Y1 V1 WY1 12 0.4 1}
    {MS1B1 p WY1 V1 Y1 WY1 36 0.4 3}
    {MU1A p GOX1 PA V1 V1 10 0.4 1}
    {MTQA p QA PA V1 V1 1 0.4 1}
    {MTPA p PA QA V1 V1 1 0.4 1}
    {MU2A p GIX2 PA X2 WIX2 10 0.4 1}
    {MU1B p GOY1 PB V1 V1 10 0.4 1}
    {MTQB p QB PB V1 V1 1 0.4 1}
    {MTPB p PB QB V1 V1 1 0.4 1}
    {MU2B p GIY2 PB Y2 WIY2 10 0.4 1}
    {MD2A n GIX2 GA VSS VSS 4 0.45 1}
    {MP2A p X2 GIX2 V1 WIX2 40 0.4 4}
    {MS2A1 p WIX2 X2 V1 WIX2 12 0.4 1}
    {MS2A2 p WIX2 V1 X2 WIX2 12 0.4 1}
    {MD2B n GIY2 GB VSS VSS 4 0.45 1}
    {MP2B p Y2 GIY2 V1 WIY2 40 0.4 4}
    {MS2B1 p WIY2 Y2 V1 WIY2 12 0.4 1}
    {MS2B2 p WIY2 V1 Y2 WIY2 12 0.4 1}
    {MS3A1 p WOX2 VOUT X2 WOX2 12 0.4 1}
    {MS3A2 p WOX2 X2 VOUT WOX2 12 0.4 1}
    {MP3A p VOUT GOX2 X2 WOX2 30 0.4 3}
    {MD3A n GOX2 GB VSS VSS 4 0.45 1}
    {MU3A p GOX2 OB VOUT VOUT 16 0.4 2}
    {MTOB p OB RB VOUT VOUT 1 0.4 1}
    {MTRB p RB OB VOUT VOUT 1 0.4 1}
    {MTRA p RA OA VOUT VOUT 1 0.4 1}
    {MTOA p OA RA VOUT VOUT 1 0.4 1}
    {MU3B p GOY2 OA VOUT VOUT 16 0.4 2}
    {MD3B n GOY2 GA VSS VSS 4 0.45 1}
    {MP3B p VOUT GOY2 Y2 WOY2 30 0.4 3}
    {MS3B1 p WOY2 VOUT Y2 WOY2 12 0.4 1}
    {MS3B2 p WOY2 Y2 VOUT WOY2 12 0.4 1}
    {MSPO1 p WPO VOUT VDD WPO 12 0.4 1}
    {MSPO2 p WPO VDD VOUT WPO 12 0.4 1}
    {MPO p VOUT PG VDD WPO 200 0.4 20}
    {MLN1 n PG PRE LO VSS 4 0.45 1}
    {MLP1 p PG PGN VOUT VOUT 1 0.4 1}
    {MLP2 p PGN PG VOUT VOUT 1 0.4 1}
    {MLN2 n PGN PREB VSS VSS 4 0.45 1}
    {MHO p NGO PGN VOUT VOUT 0.5 0.4 1}
    {MAO p NGO NGO VOUT VOUT 2 1 1}
    {MCO1 n NGO PRE VSS VSS 0.6 8 1}
    {MBO p ALO NGO VDD VDD 1 1 1}
    {MCO2 n ALO PRE VSS VSS 0.6 8 1}
    {MRO n ALO PREB VSS VSS 0.6 0.45 1}
    {MLN5 n LO ALO VSS VSS 4 0.45 1}
}

# Place each switch with its guard ring on one base line and drop every
# terminal to its track. The generator's w is per finger.
proc placeSwitches {yRing} {
    global deviceList yTopDevice
    set x 8.0
    set yTopDevice 0
    foreach device $deviceList {
        lassign $device name type drain gate source bulk wTotal l fingers
        set w [expr {$wTotal / double($fingers)}]
        set pitch [expr {$l + 0.38}]
        set halfX [expr {$fingers * $pitch / 2.0 + 0.51}]
        set halfY [expr {$w / 2.0 + 0.59}]
        set cx [expr {$x + $halfX + 1.0}]
        set cy [expr {$yRing + $halfY}]
        box values [expr {$cx - $halfX}]um [expr {$cy - $halfY}]um [expr {$cx - $halfX}]um [expr {$cy - $halfY}]um
        set yTopDevice [expr {max($yTopDevice, $cy + $halfY)}]
        set yGate [expr {$cy - $w / 2.0 - 0.22}]
        if {$l > 0.5} {
            # The generator's gate Metal2 on a 1 um gate sits too close to the
            # drain and source, so the bottom gate contact gets its own Via1
            # and a Metal2 pad that runs away from them.
            if {!$::dry} {
                magic::gencell sg13g2::sg13_hv_${type}mos $name w $w l $l nf $fingers guard 1 doports 0 viagate 0
            }
            rect metal1 [expr {$cx - 0.3}] [expr {$yGate - 0.105}] [expr {$cx + 0.3}] [expr {$yGate + 0.105}]
            rect via1 [expr {$cx - 0.1}] [expr {$yGate - 0.1}] [expr {$cx + 0.1}] [expr {$yGate + 0.1}]
            rect metal2 [expr {$cx - 0.13}] [expr {$yGate - 0.45}] [expr {$cx + 0.13}] [expr {$yGate + 0.145}]
        } else {
            # Shorten the drain and source Via1 columns of a 0.5 um finger to
            # clear the gate pads, and stretch the gate pads to the Metal2
            # minimum area
            set coverage [expr {$w < 0.55 ? 50 : 100}]
            if {!$::dry} {
                magic::gencell sg13g2::sg13_hv_${type}mos $name w $w l $l nf $fingers guard 1 doports 0 \
                    viasrc $coverage viadrn $coverage
            }
            set halfPad [expr {$l < 0.42 ? 0.13 : 0.115}]
            set yTopGate [expr {$cy + $w / 2.0 + 0.22}]
            for {set i 0} {$i < $fingers} {incr i} {
                set xi [expr {$cx + ($i - ($fingers - 1) / 2.0) * $pitch}]
                rect metal2 [expr {$xi - $halfPad}] [expr {$yGate - 0.545}] [expr {$xi + $halfPad}] $yGate
                rect metal2 [expr {$xi - $halfPad}] $yTopGate [expr {$xi + $halfPad}] [expr {$yTopGate + 0.545}]
            }
        }

        # Tap the guard ring for the bulk
        set xBulk [expr {$cx + $halfX + ($fingers == 1 ? 0.5 : 0.6)}]
        rect metal1 [expr {$cx + $halfX}] [expr {$yRing - 0.25}] [expr {$xBulk + 0.25}] [expr {$yRing + 0.25}]
        vstack $xBulk $yRing 1 4
        drop $bulk $xBulk $yRing

        if {$fingers == 1} {
            # Take the drain out left, the source right and the gate down
            set xd [expr {$cx - $pitch / 2.0}]
            set xs [expr {$cx + $pitch / 2.0}]
            set xDrain [expr {$cx - $halfX - 0.6}]
            set xSource [expr {$cx + $halfX + 1.2}]
            rect metal2 [expr {$xDrain - 0.2}] [expr {$cy - 0.15}] [expr {$xd + 0.1}] [expr {$cy + 0.15}]
            rect metal2 [expr {$xs - 0.1}] [expr {$cy - 0.15}] [expr {$xSource + 0.2}] [expr {$cy + 0.15}]
            vstack $xDrain $cy 2 4
            vstack $xSource $cy 2 4
            drop $drain $xDrain $cy
            drop $source $xSource $cy
            vstack $cx $yGate 2 4 0
            drop $gate $cx $yGate
            set x [expr {$xSource + 2.0}]
        } else {
            # Drop every finger on its own and join the gates on Metal3
            set ySource [expr {$cy + $w / 2.0 - 0.6}]
            set yDrain [expr {$cy - $w / 2.0 + 0.6}]
            for {set i 0} {$i <= $fingers} {incr i} {
                set xi [expr {$cx + ($i - $fingers / 2.0) * $pitch}]
                if {$i % 2 == 0} {
                    vstack $xi $yDrain 2 4
                    drop $drain $xi $yDrain 0.25
                } else {
                    vstack $xi $ySource 2 4
                    drop $source $xi $ySource 0.25
                }
            }
            set xGate [expr {$cx - $halfX - 0.6}]
            set xLast [expr {$cx + ($fingers - 1) / 2.0 * $pitch}]
            rect metal3 [expr {$xGate - 0.2}] [expr {$yGate - 0.2}] [expr {$xLast + 0.2}] [expr {$yGate + 0.2}]
            for {set i 0} {$i < $fingers} {incr i} {
                set xi [expr {$cx + ($i - ($fingers - 1) / 2.0) * $pitch}]
                rect via2 [expr {$xi - 0.1}] [expr {$yGate - 0.1}] [expr {$xi + 0.1}] [expr {$yGate + 0.1}]
            }
            vstack $xGate $yGate 3 4
            drop $gate $xGate $yGate
            set x [expr {$xBulk + 2.0}]
        }
    }
    return $x
}

# Find where every switch terminal lands
set dry 1
set dropList {}
placeSwitches 0

# Place each small capacitor over the switches of its top net
set smallList {
    CGX 23.1 GIX1 GB   CGY 23.1 GIY1 GA
    CTPA 18.26 PA GA   CTQA 18.26 QA GAN
    CTPB 18.26 PB GB   CTQB 18.26 QB GBN
    CTOA 18.26 OA GA   CTRA 18.26 RA GAN
    CTOB 18.26 OB GB   CTRB 18.26 RB GBN
}
set order {}
foreach {name size top bottom} $smallList {
    lassign $span($top) a b
    lappend order [list $name $size $top $bottom [expr {($a + $b) / 2.0}]]
}
set capList {}
set xFree 8.0
foreach cap [lsort -real -index 4 $order] {
    lassign $cap name size top bottom target
    set half [expr {$size / 2.0 + 0.6}]
    set xc [expr {max($target + 7.8, $xFree + $half)}]

    # Slide right past wide switches, whose drops leave no room for a line
    while {[catch {
        clearX [expr {$xc - 7.8}] -1.0 6.0
        clearX [expr {$xc + 4.5}] -3.0 4.0
    }]} {
        set xc [expr {$xc + 1.0}]
    }
    set xFree [expr {$xc + $half + 2.0}]
    lappend capList [list $name $size $top $bottom $xc]
    smallCap $name $size $top $bottom $xc 0
}
set xCapEnd $xFree

# Pack the local nets into tracks above VSS, nearest the switches first.
# A net takes a track only where the tracks on either side are clear of it
# over its span, so no two local tracks run side by side.
set localNets {}
foreach net [array names span] {
    if {![info exists track($net)]} {
        lappend localNets [list $net {*}$span($net)]
    }
}
set rows {}
foreach item [lsort -real -index 1 $localNets] {
    lassign $item net a b
    set a [expr {$a - 1.5}]
    set b [expr {$b + 1.5}]
    for {set r 0} {1} {incr r} {
        set clear 1
        foreach n [list [expr {$r - 1}] $r [expr {$r + 1}]] {
            if {$n < 0 || $n >= [llength $rows]} continue
            foreach interval [lindex $rows $n] {
                lassign $interval c d
                if {$c < $b && $a < $d} {
                    set clear 0
                }
            }
        }
        if {$clear} break
    }
    while {[llength $rows] <= $r} {
        lappend rows {}
    }
    lset rows $r [concat [lindex $rows $r] [list [list $a $b]]]
    set row($net) $r
}
set rowCount [llength $rows]
foreach item $localNets {
    set net [lindex $item 0]
    set y [expr {$yLocal + ($rowCount - 1 - $row($net)) * 0.8}]
    set track($net) [list $y [expr {$y + 0.4}]]
}
set yChannelTop [expr {$yLocal + $rowCount * 0.8}]
set yRing [expr {$yChannelTop + 3.0}]
puts "cp_core: [llength $localNets] local nets on $rowCount tracks"

# Draw the switches, then the small capacitors above the top rail
set dry 0
set xDeviceEnd [placeSwitches $yRing]
puts "cp_core: [llength $deviceList] switches placed"
set yBody [expr {$yTopDevice + 2.0 + 3.0 + 6.0}]
set yCapTop $yBody
foreach cap $capList {
    smallCap {*}$cap $yBody
    set yCapTop [expr {max($yCapTop, $yBody + [lindex $cap 1] + 1.2)}]
}
puts "cp_core: [llength $capList] gate and level-shift capacitors placed"

# Paint the tracks and rails. Ports and rails run the full width, every
# other net only between its own ends.
set width [expr {max($xArrayEnd, $xDeviceEnd, $xCapEnd) + 6.0}]
set yRail [expr {$yTopDevice + 2.0}]
set height [expr {$yRail + 3.0}]
set fullNets {PLA1 PLB1 PLA2 PLB2 GA GB GAN GBN PRE PREB VDD VSS}
reach VOUT [expr {$width - 0.4}] $width
foreach net [array names track] {
    lassign $track($net) t1 t2
    if {$net in $fullNets} {
        rect metal3 0 $t1 $width $t2
    } else {
        lassign $span($net) a b
        rect metal3 $a $t1 $b $t2
    }
}
rect metal3 0 0 $width 3
rect metal3 0 $yRail $width $height

# Double the plate tracks on Metal4 and Metal5, which no switch drop crosses
foreach net {PLA1 PLB1 PLA2 PLB2} {
    lassign $track($net) t1 t2
    astack 4.3 [expr {$t1 + 0.3}] [expr {$width - 4.3}] [expr {$t2 - 0.3}] 3 5
}

# Join the rails to their tracks at both ends
lassign $track(VSS) s1 s2
lassign $track(VDD) d1 d2
foreach {xVss xVdd} [list 0.5 3.5 [expr {$width - 2.5}] [expr {$width - 5.5}]] {
    rect metal4 $xVss 0 [expr {$xVss + 2}] $s2
    rect via3 [expr {$xVss + 0.2}] 0.2 [expr {$xVss + 1.8}] 2.8
    rect via3 [expr {$xVss + 0.2}] [expr {$s1 + 0.2}] [expr {$xVss + 1.8}] [expr {$s2 - 0.2}]
    rect metal4 $xVdd $d1 [expr {$xVdd + 2}] $height
    rect via3 [expr {$xVdd + 0.2}] [expr {$d1 + 0.2}] [expr {$xVdd + 1.8}] [expr {$d2 - 0.2}]
    rect via3 [expr {$xVdd + 0.2}] [expr {$yRail + 0.2}] [expr {$xVdd + 1.8}] [expr {$height - 0.2}]
}

# Label the ports, inputs left, VOUT right, rails top and bottom
proc pin {name number x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal3
    select clear
    select area label
    port make $number
}
pin VDD 1 0 $yRail 0.4 $height
pin VSS 2 0 0 0.4 3
lassign $track(VOUT) t1 t2
pin VOUT 3 [expr {$width - 0.4}] $t1 $width $t2
set number 4
foreach net {PRE PLA1 PLB1 PLA2 PLB2 GA GAN GB GBN PREB} {
    lassign $track($net) t1 t2
    pin $net $number 0 $t1 0.4 $t2
    incr number
}

# Label every inner net at the left end of its track. A layout that fails
# LVS keeps these names in extraction, so a bench's .ic still reaches them.
foreach net [lsort [array names track]] {
    if {$net in $fullNets || $net eq "VOUT"} continue
    lassign $track($net) t1 t2
    set a [lindex $span($net) 0]
    box values ${a}um ${t1}um [expr {$a + 0.4}]um ${t2}um
    label [string tolower $net] c metal3
    select clear
}

puts "cp_core: [format %.2f $width] x [format %.2f $yCapTop] um"
select top cell
gds write cp_core
quit -noprompt
