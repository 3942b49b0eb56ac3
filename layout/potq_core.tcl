# POTQ core layout: cdu, zcopy, ota, C1 and C2 on IHP SG13G2, written to build/layout

# Start from an empty folder, since load would pick up the cells of an earlier run
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag *.gds]
load potq_core
units microns
drc off

# Device table
#
# Rows run from the bottom up. A MOS is {name n|p w_total l nf d g s b}, a resistor
# {name r w l r1 r2} with its guard ring on vss, a cap {name c side top bottom}.
# Split devices (name.1, name.2) are merged again by netgen as parallel parts, and
# dummies tie every terminal to one net, so LVS drops them.

set rows {}

# Big caps first, away from the transistors
lappend rows {
    {CSP c 57.7 sap vdd}
    {CSN c 57.7 san vdd}
    {CV c 36.5 vref vss}
}

# C1 and C2 units, dummies at both ends
lappend rows {
    {DC0 c 21.36 vss vss}
    {C2A c 21.36 z vss}
    {C1A c 21.36 xp p}
    {C2B c 21.36 z vss}
    {C1B c 21.36 xp p}
    {C2C c 21.36 z vss}
    {DC1 c 21.36 vss vss}
}

# Bias and neutralization caps
lappend rows {
    {CBR c 25.8 vri vss}
    {CBP c 25.8 vcp vdd}
    {CBN c 25.8 vcn vss}
    {CBK c 12.9 vkn vss}
    {CBX c 25.8 vcx vss}
    {CBO c 25.8 vco vdd}
    {CBT c 25.8 ptail vdd}
    {CBV c 25.8 vtail vss}
    {CNX c 2 dxa vtail}
    {CNI c 6 dia vti}
}

# Resistors, the long ones folded into series segments
set resistors {
    {RBR 0.5 100 vri vss}
    {RBK 0.5 107.7 vkn vknd}
    {RBP 0.5 123.1 vcpd vcp}
    {RBN 0.5 94 vcn vcnd}
    {RVH 1 80 vref vhd}
    {RVS 1 76.9 vsr vss}
    {RBX 0.5 154.5 vcx vcxd}
    {RBO 0.5 82.6 vcod vco}
    {RTI 0.5 19 vtail vti}
    {RXS 2 8 sxa sxb}
    {RIS 8 8.95 sia sib}
    {RXL 0.5 4 vdd dxa}
    {RIL 2 4 vdd dia}
}
set segment_max 25.0
set row {}
foreach resistor $resistors {
    lassign $resistor name width length first last
    set count [expr {int(ceil($length / $segment_max - 1e-9))}]
    set piece [expr {floor($length / $count * 100.0) / 100.0}]
    set previous $first
    set top 1
    for {set i 0} {$i < $count} {incr i} {
        if {$i == $count - 1} {
            set part [expr {$length - $piece * ($count - 1)}]
            set next $last
        } else {
            set part $piece
            set next ${name}_$i
        }
        set part [format %.2f $part]
        # Folding alternates the ends, so each joint is one short track
        if {$top} {
            lappend row [list $name.$i r $width $part $previous $next]
        } else {
            lappend row [list $name.$i r $width $part $next $previous]
        }
        set top [expr {!$top}]
        set previous $next
    }
}
lappend rows $row

# OTA tails, ABBA with dummies, and the tail replica between the two pairs
lappend rows {
    {DTX0 n 5 0.5 1 vss vss vss vss}
    {MTXA.1 n 10 0.5 2 sxa vtail vss vss}
    {MTXB.1 n 10 0.5 2 sxb vtail vss vss}
    {MTXB.2 n 10 0.5 2 sxb vtail vss vss}
    {MTXA.2 n 10 0.5 2 sxa vtail vss vss}
    {DTX1 n 5 0.5 1 vss vss vss vss}
    {MTR n 10 0.5 2 srep vtail vss vss}
    {DTI0 n 5 0.5 1 vss vss vss vss}
    {MTIA.1 n 40 0.5 8 sia vti vss vss}
    {MTIB.1 n 40 0.5 8 sib vti vss vss}
    {MTIB.2 n 40 0.5 8 sib vti vss vss}
    {MTIA.2 n 40 0.5 8 sia vti vss vss}
    {DTI1 n 5 0.5 1 vss vss vss vss}
}

# OTA input pairs, ABBA with dummies
lappend rows {
    {DXP0 n 16 0.13 1 vss vss vss vss}
    {MXA.1 n 32 0.13 2 dxa z sxa vss}
    {MXB.1 n 32 0.13 2 dxb vref sxb vss}
    {MXB.2 n 32 0.13 2 dxb vref sxb vss}
    {MXA.2 n 32 0.13 2 dxa z sxa vss}
    {DXP1 n 16 0.13 1 vss vss vss vss}
    {DIP0 n 16 0.13 1 vss vss vss vss}
    {MIA.1 n 128 0.13 8 dia z sia vss}
    {MIB.1 n 128 0.13 8 dib vref sib vss}
    {MIB.2 n 128 0.13 8 dib vref sib vss}
    {MIA.2 n 128 0.13 8 dia z sia vss}
    {DIP1 n 16 0.13 1 vss vss vss vss}
}

# OTA cascodes, replica and enable pull-downs
lappend rows {
    {MCX n 12 0.13 1 xp vcx dxb vss}
    {MCI n 48 0.13 4 io2 vcx dib vss}
    {MRP n 32 0.13 2 ptail vref srep vss}
    {MNXC n 32 0.13 4 pxs vcx nxd vss}
    {MNXD n 8 1 4 nxd nref vss vss}
    {MBO n 1 1 1 vco nref vss vss}
    {MNV n 16 0.13 1 vhd vref vsr vss}
    {MHZ n 1 0.13 1 z hold vhd vss}
    {MBXD n 0.5 0.5 1 vcxd vcxd vss vss}
    {MOV n 1 0.13 1 vref ota_enb vss vss}
    {MOX n 1 0.13 1 vcx ota_enb vss vss}
    {MOG n 1 0.13 1 vtail ota_enb vss vss}
    {OTA_MEN n 0.5 0.13 1 ota_enb en vss vss}
}

# OTA PMOS sources, the ptail master between its copies
lappend rows {
    {MPXS p 54 0.5 7 xa pxs vdd vdd}
    {MPXD p 32 0.5 4 pxd pxs vdd vdd}
    {MPXT p 64 0.5 16 xa ptail vdd vdd}
    {MPTD p 32 0.5 8 ptail ptail vdd vdd}
    {MPIT.1 p 132 0.5 32 ia ptail vdd vdd}
    {MPIT.2 p 132 0.5 32 ia ptail vdd vdd}
}

# OTA PMOS cascodes, bias and enable pull-ups
lappend rows {
    {MPXC p 32 0.13 4 xp vco xa vdd}
    {MPIC p 32 0.13 4 io2 vco ia vdd}
    {MPDC p 24 0.13 4 pxs vco pxd vdd}
    {MPV p 4 1 1 vref pref vdd vdd}
    {MBX p 2 1 1 vcx pref vdd vdd}
    {MBOD p 1 0.5 1 vcod vcod vdd vdd}
    {OTA_MEP p 1 0.13 1 ota_enb en vdd vdd}
    {MOO p 1 0.13 1 vco en vdd vdd}
    {MOT p 1 0.13 1 ptail en vdd vdd}
    {MOS p 1 0.13 1 pxs en vdd vdd}
}

# nref mirror copies of the cdu
lappend rows {
    {MSP n 8.5 1 3 p nref vss vss}
    {MSN n 8.5 1 3 n nref vss vss}
    {MSX n 14 1 7 n nref vss vss}
    {MFP n 12 1 6 fap nref vss vss}
    {MFN n 12 1 6 fan nref vss vss}
    {MBPN n 1 1 1 vcp nref vss vss}
}

# cdu NMOS cascodes, diodes and enable pull-downs
lappend rows {
    {MCP n 16 0.13 2 dp gp p vss}
    {MCN n 16 0.13 2 dn gn n vss}
    {MKP n 8 0.25 2 gp vkn fap vss}
    {MKN n 8 0.25 2 gn vkn fan vss}
    {MBKD n 2 0.25 1 vknd vknd vss vss}
    {MBND n 1.5 0.25 1 vcnd vcnd vss vss}
    {CDU_MEN n 0.5 0.13 1 cdu_enb en vss vss}
    {MXN n 1 0.13 1 vcn cdu_enb vss vss}
    {MXK n 0.5 0.13 1 vkn cdu_enb vss vss}
    {MXA n 0.5 0.13 1 gp cdu_enb vss vss}
    {MXB n 0.5 0.13 1 gn cdu_enb vss vss}
}

# gnf mirror, master MNF1 in the middle of its copies
lappend rows {
    {MNO1A n 4 0.5 1 bo1 gnf vss vss}
    {MNO1B n 4 0.5 1 bo1 gnf vss vss}
    {MNR1 n 2 0.5 1 br1 gnf vss vss}
    {MNZ1 n 4 0.5 1 bz gnf vss vss}
    {MNF1 n 4 0.5 1 bf gnf vss vss}
    {MNS1 n 2 0.5 1 bs1 gnf vss vss}
    {MNO1C n 4 0.5 1 bo1 gnf vss vss}
    {MNO1D n 4 0.5 1 bo1 gnf vss vss}
}

# vcn cascodes in the same order
lappend rows {
    {MNO2A n 12 0.25 2 io1 vcn bo1 vss}
    {MNO2B n 12 0.25 2 io1 vcn bo1 vss}
    {MNR2 n 6 0.25 1 rep1 vcn br1 vss}
    {MNZ2 n 12 0.25 2 z vcn bz vss}
    {MNF2 n 12 0.25 2 gnf vcn bf vss}
    {MNS2 n 6 0.25 1 rep2 vcn bs1 vss}
    {MNO2C n 12 0.25 2 io1 vcn bo1 vss}
    {MNO2D n 12 0.25 2 io1 vcn bo1 vss}
}

# vcp cascodes in the order of the mirror row above
lappend rows {
    {MPO2A p 16 0.25 2 io1 vcp ao1 vdd}
    {MPO2B p 16 0.25 2 io1 vcp ao1 vdd}
    {MPR2 p 8 0.25 1 rep1 vcp ar1 vdd}
    {MPZ2 p 16 0.25 2 z vcp az vdd}
    {MPN2 p 16 0.25 2 dn vcp an vdd}
    {MPP2 p 16 0.25 2 dp vcp ap vdd}
    {MPF2 p 16 0.25 2 gnf vcp af vdd}
    {MPS2 p 8 0.25 1 rep2 vcp as1 vdd}
    {MPO2C p 16 0.25 2 io1 vcp ao1 vdd}
    {MPO2D p 16 0.25 2 io1 vcp ao1 vdd}
}

# dn and dp mirrors, both masters (MPN1, MPP1) in the middle
lappend rows {
    {MPO1A p 12 0.25 1 ao1 dn vdd vdd}
    {MPO1B p 12 0.25 1 ao1 dn vdd vdd}
    {MPR1 p 6 0.25 1 ar1 dn vdd vdd}
    {MPZ1 p 12 0.25 1 az dn vdd vdd}
    {MPN1 p 12 0.25 1 an dn vdd vdd}
    {MPP1 p 12 0.25 1 ap dp vdd vdd}
    {MPF1 p 12 0.25 1 af dp vdd vdd}
    {MPS1 p 6 0.25 1 as1 dn vdd vdd}
    {MPO1C p 12 0.25 1 ao1 dn vdd vdd}
    {MPO1D p 12 0.25 1 ao1 dn vdd vdd}
}

# pref copies, bias diodes, and the two input pairs in their own wells (ABA)
lappend rows {
    {MTP p 24 1 6 sap pref vdd vdd}
    {MTN p 24 1 6 san pref vdd vdd}
    {MLP p 4 0.5 1 gp pref vdd vdd}
    {MLN p 4 0.5 1 gn pref vdd vdd}
    {MBR p 2 1 1 vri pref vdd vdd}
    {MBK p 2 1 1 vkn pref vdd vdd}
    {MBNP p 2 1 1 vcn pref vdd vdd}
    {MBPD p 2 0.25 1 vcpd vcpd vdd vdd}
    {CDU_MEP p 1 0.13 1 cdu_enb en vdd vdd}
    {MXP p 1 0.13 1 vcp en vdd vdd}
    {DAP0 p 2.75 0.13 1 sap sap sap sap}
    {MAP1.1 p 2.75 0.13 1 fap p sap sap}
    {MAP2 p 2.75 0.13 1 vss vri sap sap}
    {MAP1.2 p 2.75 0.13 1 fap p sap sap}
    {DAP1 p 2.75 0.13 1 sap sap sap sap}
    {DAN0 p 4 0.13 1 san san san san}
    {MAN1.1 p 4 0.13 1 fan n san san}
    {MAN2 p 4 0.13 1 vss vri san san}
    {MAN1.2 p 4 0.13 1 fan n san san}
    {DAN1 p 4 0.13 1 san san san san}
}

set ports {vdd vss en xp n io1 io2 rep1 rep2 vtail hold nref pref}

# Wiring grid
#
# Every terminal rises (drain, source, resistor top, cap top) or falls (gate, ring,
# resistor bottom, cap bottom) on a metal3 strap to a metal4 track of its net in the
# channel above or below its row. Nets with more than one track, and the ports, join
# their tracks on a metal5 spine in the column at the left of the rows.

set pitch 0.42
set spine_pitch 0.5
set row_gap 0.8
set channel_margin 0.7

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Cell generation

proc generate {kind params} {
    global cells
    set key [list $kind {*}$params]
    if {[info exists cells($key)]} {return $cells($key)}
    set params [sg13g2::${kind}_check [magic::gencell_defaults $kind sg13g2 $params]]
    set cell [magic::gencell_makecell sg13g2::$kind {*}$params]
    set cells($key) $cell
    return $cell
}

proc boundary {cell} {
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc finger {value count} {
    return [format %.2f [expr {round(double($value) / $count * 100.0) / 100.0}]]
}

# A device gives its cell, its kind for spacing, and its terminals as
# {dx dy net up|down layer} from the cell centre.
proc device {entry} {
    set name [lindex $entry 0]
    set type [lindex $entry 1]
    set extras {}
    switch $type {
        n - p {
            lassign $entry name type total length count drain gate source bulk
            set width [finger $total $count]
            set kind [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
            set params [list w $width l $length nf $count guard 1]
            if {$count > 1} {lappend params conn_gates 1}
            set cell [generate $kind $params]
            lassign [boundary $cell] cw ch
            set terminals {}
            set step [expr {$length + 0.38}]
            # On the narrowest fingers the via sits high, clear of the gate strap
            set dy [expr {$width < 0.8 ? 0.05 : 0.0}]
            for {set k 0} {$k <= $count} {incr k} {
                set dx [expr {($k - $count / 2.0) * $step}]
                set net [expr {$k % 2 == 0 ? $drain : $source}]
                lappend terminals [list $dx $dy $net up via2]
            }
            set gy [expr {$width / 2.0 + 0.22}]
            lappend terminals [list 0 [expr {-$gy}] $gate down via2]
            lappend terminals [list [expr {-$cw / 2.0 + 0.3}] [expr {-$ch / 2.0 - 0.3}] $bulk down ring]
            # A single finger's gate pads are under metal2's minimum area
            if {$count == 1} {
                lappend extras [list m2 -0.1 [expr {-$gy - 0.605}] 0.1 [expr {-$gy + 0.145}]]
                lappend extras [list m2 -0.1 [expr {$gy - 0.145}] 0.1 [expr {$gy + 0.605}]]
            }
            set family [expr {$type eq "n" ? "n" : "p:$bulk"}]
        }
        r {
            lassign $entry name type width length first second
            set cell [generate rppd [list w $width l $length bar 0]]
            lassign [boundary $cell] cw ch
            set end [expr {$length / 2.0 + 0.24}]
            set terminals [list \
                [list 0 $end $first up m2r] \
                [list 0 [expr {-$end}] $second down m2r] \
                [list [expr {-$cw / 2.0 + 0.3}] [expr {-$ch / 2.0 - 0.3}] vss down ring]]
            set family n
        }
        c {
            lassign $entry name type side top bottom
            set params [list w $side l $side]
            if {$side > 30} {lappend params wmax 60 lmax 60}
            set cell [generate cap_cmim $params]
            lassign [boundary $cell] cw ch
            set terminals [list \
                [list 0 [expr {$ch / 2.0 + 1.6}] $top up m6] \
                [list 0 [expr {-$ch / 2.0 - 1.0}] $bottom down m5]]
            set family c
        }
    }
    # Reach of the terminal pads beyond the cell, for the channel margins
    set above 0.0
    set below 0.0
    foreach terminal $terminals {
        lassign $terminal dx dy net direction layer
        set reach [dict get {via2 0.15 ring 0.3 m2r 0.25 m5 0.5 m6 0.9} $layer]
        set above [expr {max($above, $dy + $reach - $ch / 2.0)}]
        set below [expr {max($below, -$dy + $reach - $ch / 2.0)}]
    }
    return [list $name $cell $cw $ch $terminals $family $extras $above $below]
}

proc spacing {left right} {
    if {$left eq "c" || $right eq "c"} {return 1.5}
    if {$left eq $right} {return 0.8}
    if {[string match p:* $left] && [string match p:* $right]} {return 2.8}
    return 2.0
}

# Generate every cell, then lay the rows out from the left

set devices {}
foreach row $rows {
    set list {}
    foreach entry $row {lappend list [device $entry]}
    lappend devices $list
}

set nets {}
foreach row $devices {
    foreach item $row {
        foreach terminal [lindex $item 4] {
            set net [lindex $terminal 2]
            if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
        }
    }
}

# Channel c lies under row c: row c-1's rising nets, then row c's falling nets
set count [llength $devices]
for {set c 0} {$c <= $count} {incr c} {
    set lower($c) {}
    set upper($c) {}
}
for {set r 0} {$r < $count} {incr r} {
    foreach item [lindex $devices $r] {
        foreach terminal [lindex $item 4] {
            lassign $terminal dx dy net direction
            if {$direction eq "up"} {
                set channel [expr {$r + 1}]
                if {[lsearch -exact $lower($channel) $net] < 0} {lappend lower($channel) $net}
            } else {
                if {[lsearch -exact $upper($r) $net] < 0} {lappend upper($r) $net}
            }
        }
    }
}

# Spines for nets with more than one track, and for every port
foreach net $nets {set tracks($net) 0}
for {set c 0} {$c <= $count} {incr c} {
    foreach net [concat $lower($c) $upper($c)] {incr tracks($net)}
}
set spined $ports
foreach net $nets {
    if {$tracks($net) > 1 && [lsearch -exact $spined $net] < 0} {lappend spined $net}
}
set index 0
foreach net $spined {
    set spine($net) [expr {0.5 + $index * $spine_pitch}]
    incr index
}
set left [expr {0.5 + $index * $spine_pitch + 2.0}]

# Vertical plan
for {set r 0} {$r < $count} {incr r} {
    set above($r) 0.0
    set below($r) 0.0
    foreach item [lindex $devices $r] {
        set above($r) [expr {max($above($r), [lindex $item 7])}]
        set below($r) [expr {max($below($r), [lindex $item 8])}]
    }
}
set y 0.0
for {set c 0} {$c <= $count} {incr c} {
    set y [expr {$y + $channel_margin}]
    if {$c > 0} {set y [expr {$y + $above([expr {$c - 1}])}]}
    set i 0
    foreach net $lower($c) {
        set track($c,$net,lower) [expr {$y + $i * $pitch}]
        incr i
    }
    if {$i > 0} {set y [expr {$y + $i * $pitch + 0.6}]}
    set i 0
    foreach net $upper($c) {
        set track($c,$net,upper) [expr {$y + $i * $pitch}]
        incr i
    }
    if {$i > 0} {set y [expr {$y + $i * $pitch}]}
    set y [expr {$y + $channel_margin}]
    if {$c < $count} {set y [expr {$y + $below($c)}]}
    if {$c == $count} break
    set height 0.0
    foreach item [lindex $devices $c] {
        set height [expr {max($height, [lindex $item 3])}]
    }
    set base($c) $y
    set y [expr {$y + $height}]
}
set top $y

# Place the devices, bottoms aligned in each row

box 0um 0um 0um 0um
set ends {}
set right $left
for {set r 0} {$r < $count} {incr r} {
    set x $left
    set previous ""
    foreach item [lindex $devices $r] {
        lassign $item name cell cw ch terminals family extras
        if {$previous ne ""} {set x [expr {$x + [spacing $previous $family]}]}
        box values ${x}um $base($r)um ${x}um $base($r)um
        getcell $cell
        identify [string map {. _} $name]
        set cx [expr {$x + $cw / 2.0}]
        set cy [expr {$base($r) + $ch / 2.0}]
        foreach shape $extras {
            lassign $shape layer x1 y1 x2 y2
            rect $layer [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]
        }
        foreach terminal $terminals {
            lassign $terminal dx dy net direction layer
            lappend ends [list $r [expr {$cx + $dx}] [expr {$cy + $dy}] $net $direction $layer]
        }
        set x [expr {$x + $cw}]
        set previous $family
    }
    set right [expr {max($right, $x)}]
}

# Straps, from each terminal to its track

foreach end $ends {
    lassign $end r x y net direction layer
    if {$direction eq "up"} {
        set c [expr {$r + 1}]
        set ty $track($c,$net,lower)
    } else {
        set c $r
        set ty $track($c,$net,upper)
    }
    lappend span($c,$net,$direction) $x
    switch $layer {
        via2 {
            cut via2 $x $y
        }
        ring {
            # Guard ring: a metal1 tongue out of the ring, up to metal3
            rect m1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.38}]
            rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
            cut via1 $x $y
            cut via2 $x $y
        }
        m2r {
            # The resistor's end pad is under metal2's minimum area
            rect m2 [expr {$x - 0.18}] [expr {$y - 0.235}] [expr {$x + 0.18}] [expr {$y + 0.235}]
            cut via2 $x $y
        }
        m5 {
            # Bottom plate: a metal5 tab to a stack down to metal3
            rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 1.0}]
            cut via4 $x $y
            rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            cut via3 $x $y
        }
        m6 {
            # Top plate: a TopMetal1 tab out of the cap to a TopVia1 on its own metal5 pad
            rect m6 [expr {$x - 0.9}] [expr {$y - 2.6}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            cut via5 $x $y 0.31
            rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
            cut via4 $x $y
            rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            cut via3 $x $y
        }
    }
    if {$direction eq "up"} {
        rect m3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
    } else {
        rect m3 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
    cut via3 $x $ty
}

# Tracks, and the spines that join them

foreach key [array names span] {
    lassign [split $key ,] c net direction
    set zone [expr {$direction eq "up" ? "lower" : "upper"}]
    set ty $track($c,$net,$zone)
    set xs [lsort -real $span($key)]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {[info exists spine($net)]} {
        set x1 $spine($net)
        cut via4 $x1 $ty
        lappend reach($net) $ty
    }
    rect m4 [expr {$x1 - 0.15}] [expr {$ty - 0.1}] [expr {$x2 + 0.15}] [expr {$ty + 0.1}]
}

foreach net $spined {
    set x $spine($net)
    if {[info exists reach($net)]} {
        set ys [lsort -real $reach($net)]
        set y1 [lindex $ys 0]
        set y2 [lindex $ys end]
    } else {
        set y1 0.0
        set y2 0.0
    }
    # At least a micron of spine, so a lone via meets metal5's minimum area
    set y2 [expr {max($y2, $y1 + 1.0)}]
    set spine_end($net) [expr {$y2 + 0.15}]
    rect m5 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
}

# Ports on the spines, in the order of .subckt potq_core

set number 1
foreach net $ports {
    set x $spine($net)
    set y $spine_end($net)
    box values [expr {$x - 0.1}]um [expr {$y - 0.3}]um [expr {$x + 0.1}]um [expr {$y - 0.1}]um
    label $net c m5
    select area label
    port make $number
    select clear
    incr number
}

puts "potq_core: [format %.1f [expr {$right + 1.0}]] x [format %.1f $top] um, [llength $spined] spines"

select top cell
writeall force
gds write potq_core.gds
quit -noprompt
