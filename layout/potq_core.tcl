# POTQ core layout on IHP SG13G2: cdu, zcopy, ota, C1 and C2, written to build/layout

# Sizes and nets come from the netlists by instance name. The rows below hold only the
# placement, the matching groups and the dummies, so a resized device needs no edit here.

set root [pwd]
set leaves {cdu zcopy ota}

# Start from an empty folder, since load would pick up the cells of an earlier run
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag *.gds]
load potq_core
units microns
drc off

# Netlists

proc microns {value} {
    set value [string tolower $value]
    foreach {suffix scale} {u 1.0 n 1e-3 m 1e3} {
        if {[string match *$suffix $value]} {
            return [expr {[string range $value 0 end-1] * $scale}]
        }
    }
    return [expr {$value * 1e6}]
}

proc spice_lines {path} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        lappend lines $line
    }
    return $lines
}

# netlist(CELL:NAME) is {model pins params}, leaf_ports(CELL) the subcircuit's pin list
proc read_leaf {cell path} {
    global netlist leaf_ports
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set leaf_ports($cell) [lrange $words 2 end]
            continue
        }
        if {[string index $first 0] ne "x"} continue
        set index [lsearch -regexp $words {^(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)$}]
        if {$index < 0} {error "$path: $line: no device this script can draw"}
        set params {}
        foreach word [lrange $words [expr {$index + 1}] end] {
            lassign [split $word =] key value
            dict set params [string tolower $key] $value
        }
        set netlist($cell:[string range [lindex $words 0] 1 end]) \
            [list [lindex $words $index] [lrange $words 1 [expr {$index - 1}]] $params]
    }
}

foreach leaf $leaves {read_leaf $leaf $root/build/netlist/$leaf.spice}

# The core: its ports, the leaf instances' nets, and the C1 and C2 units
set core_params {}
foreach line [spice_lines $root/spice/potq_core.spice] {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [string tolower [lindex $words 0]] {
        .subckt {set core_ports [lrange $words 2 end]}
        .param {
            foreach word [lrange $words 1 end] {
                lassign [split $word =] key value
                dict set core_params $key $value
            }
        }
        x* {
            set model [lindex $words end-3]
            if {[lsearch -exact $leaves [lindex $words end]] >= 0} {
                set leaf [lindex $words end]
                set outer($leaf) [lrange $words 1 end-1]
            } elseif {$model eq "cap_cmim"} {
                set params {}
                foreach word [lrange $words end-2 end] {
                    lassign [split $word =] key value
                    dict set params $key $value
                }
                set netlist(core:[string range [lindex $words 0] 1 end]) \
                    [list cap_cmim [lrange $words 1 2] $params]
            } else {
                error "potq_core: [lindex $words 0] is neither a leaf cell nor a MIM unit"
            }
        }
    }
}

proc value {params key} {
    global core_params
    set value [dict get $params $key]
    if {[regexp {^\{(\w+)\}$} $value -> name]} {set value [dict get $core_params $name]}
    return [microns $value]
}

# A leaf's own nets take the leaf's name, so cdu_enb and ota_enb stay apart
proc net {cell name} {
    global leaf_ports outer
    if {$cell eq "core"} {return $name}
    set index [lsearch -exact $leaf_ports($cell) $name]
    if {$index >= 0} {return [lindex $outer($cell) $index]}
    return ${cell}_$name
}

foreach leaf $leaves {
    if {[llength $leaf_ports($leaf)] != [llength $outer($leaf)]} {
        error "potq_core: x$leaf has [llength $outer($leaf)] nets for [llength $leaf_ports($leaf)] ports"
    }
}

# Placement
#
# Rows run from the bottom up. CELL:NAME places a device whole and CELL:NAME/K one of K
# equal parts of its fingers (or of a MIM's area), which netgen merges again.
# dummy:CELL:NAME is one finger (or one unit) with that device's finger size, every
# terminal on its bulk (or on vss). Long resistors are folded into series segments.
# A raised row aligns the tops of its devices rather than the bottoms, which shortens
# the straps that rise from its short devices.

set rows {}

# The OTA's neutralization, reference and bias caps, below its resistors so that no bias
# net has to cross a MIM row, the small neutralization cap nearest the input pairs. No
# MIM unit is over 30 um a side.
lappend rows {ota:CNX ota:CV/4 ota:CV/4 ota:CV/4 ota:CV/4 ota:CBX ota:CBO ota:CBT ota:CBV}

# OTA resistors
lappend rows {ota:RTI ota:RXS ota:RIS ota:RXL ota:RIL ota:RVH ota:RVS ota:RBX ota:RBO}

# OTA tails, ABBA with dummies, the tail replica between the two pairs, and the io2 tails'
# neutralization device beside their gate net
lappend rows {
    dummy:ota:MTXA ota:MTXA/2 ota:MTXB/2 ota:MTXB/2 ota:MTXA/2 dummy:ota:MTXA
    ota:MTR
    dummy:ota:MTIA ota:MTIA/2 ota:MTIB/2 ota:MTIB/2 ota:MTIA/2 dummy:ota:MTIA
    ota:MNI
}

# OTA input pairs, ABBA with dummies
lappend rows {
    dummy:ota:MXA ota:MXA/2 ota:MXB/2 ota:MXB/2 ota:MXA/2 dummy:ota:MXA
    dummy:ota:MIA ota:MIA/2 ota:MIB/2 ota:MIB/2 ota:MIA/2 dummy:ota:MIA
}

# OTA cascodes, replica and enable pull-downs
lappend rows {
    ota:MCX ota:MCI ota:MHZ ota:MNV ota:MRP ota:MNXC ota:MNXD ota:MBO ota:MBXD
    ota:MOV ota:MOX ota:MOG ota:MEN
}

# OTA PMOS sources, the ptail diode and its cascode beside the copies
lappend rows {ota:MPXS ota:MPXT ota:MPTC ota:MPTD ota:MPIT/2 ota:MPIT/2 ota:MPXD}

# OTA PMOS cascodes, bias and enable pull-ups
lappend rows {
    ota:MPXC ota:MPIC ota:MPDC ota:MPV ota:MBX ota:MBOD ota:MEP ota:MOO ota:MOT ota:MOS
}

# C1 and C2 in one array of equal units, with a ring of dummies, between the OTA and the cdu
set ring [lrepeat 7 dummy:core:c1a]
lappend rows $ring
lappend rows {dummy:core:c1a core:c2a core:c1a core:c2b core:c1b core:c2c dummy:core:c1a}
lappend rows $ring

# The cdu's bias caps and resistors and the input damping, just below the devices they serve
lappend rows {cdu:CBR cdu:CBK cdu:CBP cdu:CBN cdu:CDP cdu:CDN}
lappend rows {cdu:RBR cdu:RBK cdu:RBP cdu:RBN cdu:RDP cdu:RDN}

# nref copies of the cdu's input sinks, with dummies
lappend rows {dummy:cdu:MSP cdu:MSP cdu:MSX cdu:MBPN cdu:MSN dummy:cdu:MSN}

# cdu input cascodes with their amplifiers, each amplifier's input pair in its own well
# beside its current source and key, so the fold node (fap, fan) is one short track in
# the channel above. The gate nodes (gp, gn) stay within a few devices, since wiring
# there slows the cascode loops. Both rise, so the row is raised.
lappend rows {
    raised dummy:cdu:MAP1 cdu:MAP1/2 cdu:MAP2 cdu:MAP1/2 dummy:cdu:MAP1
    cdu:MFP cdu:MKP cdu:MLP cdu:MXA cdu:MCP cdu:MCN cdu:MXB cdu:MLN cdu:MKN cdu:MFN
    dummy:cdu:MAN1 cdu:MAN1/2 cdu:MAN2 cdu:MAN1/2 dummy:cdu:MAN1
    cdu:MBKD cdu:MBND cdu:MEN cdu:MXN cdu:MXK
}

# The amplifiers' pref sources and the bias diodes
lappend rows {cdu:MTP cdu:MTN cdu:MBR cdu:MBK cdu:MBNP cdu:MBPD cdu:MEP cdu:MXP}

# gnf mirror, the master MNF1 in the middle of its copies
lappend rows {
    dummy:zcopy:MNO1A zcopy:MNO1A zcopy:MNO1B zcopy:MNR1 cdu:MNZ1 cdu:MNF1 zcopy:MNS1
    zcopy:MNO1C zcopy:MNO1D dummy:zcopy:MNO1D
}

# vcn cascodes in the same order
lappend rows {
    dummy:zcopy:MNO2A zcopy:MNO2A zcopy:MNO2B zcopy:MNR2 cdu:MNZ2 cdu:MNF2 zcopy:MNS2
    zcopy:MNO2C zcopy:MNO2D dummy:zcopy:MNO2D
}

# vcp cascodes in the order of the mirror row above
lappend rows {
    dummy:zcopy:MPO2A zcopy:MPO2A zcopy:MPO2B zcopy:MPR2 cdu:MPZ2 cdu:MPN2 cdu:MPP2
    cdu:MPF2 zcopy:MPS2 zcopy:MPO2C zcopy:MPO2D dummy:zcopy:MPO2D
}

# dn and dp mirrors, both masters (MPN1, MPP1) in the middle
lappend rows {
    dummy:zcopy:MPO1A zcopy:MPO1A zcopy:MPO1B zcopy:MPR1 cdu:MPZ1 cdu:MPN1 cdu:MPP1
    cdu:MPF1 zcopy:MPS1 zcopy:MPO1C zcopy:MPO1D dummy:zcopy:MPO1D
}

# Decoupling of the input stages' sources, one row each, with the top plates turned
# down towards the devices
lappend rows {flipped cdu:CSP/4 cdu:CSP/4 cdu:CSP/4 cdu:CSP/4}
lappend rows {flipped cdu:CSN/4 cdu:CSN/4 cdu:CSN/4 cdu:CSN/4}

set ports $core_ports

# The fold keys take their sources up with their drains, beside the pair drains and the
# current sources on the fold node
set rising {cdu:MKP cdu:MKN}

# Resolve the rows into device entries: {name n|p finger_w l nf d g s b},
# {name r w l r1 r2} and {name c side top bottom flipped}

set segment_max 25.0
set number 0
set resolved {}
foreach row $rows {
    set entries {}
    set flipped ""
    if {[lindex $row 0] eq "flipped"} {
        set flipped flipped
        set row [lrange $row 1 end]
    }
    set raised([llength $resolved]) 0
    if {[lindex $row 0] eq "raised"} {
        set raised([llength $resolved]) 1
        set row [lrange $row 1 end]
    }
    foreach item $row {
        set dummy [string match dummy:* $item]
        if {$dummy} {set item [string range $item 6 end]}
        set parts 1
        regexp {^(.*)/(\d+)$} $item -> item parts
        if {![info exists netlist($item)]} {error "potq_core: $item is in no netlist"}
        lassign [split $item :] cell name
        lassign $netlist($item) model pins params
        if {[dict exists $params m] && [dict get $params m] != 1} {
            error "potq_core: $item has m=[dict get $params m]; repeat the instance instead"
        }
        set nets {}
        foreach pin $pins {lappend nets [net $cell $pin]}
        set tag [string map {: _} $item]_[incr number]
        switch $model {
            sg13_lv_nmos - sg13_lv_pmos {
                set type [expr {$model eq "sg13_lv_nmos" ? "n" : "p"}]
                set fingers [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
                set width [expr {[value $params w] / $fingers}]
                if {$fingers % $parts} {error "potq_core: $item has $fingers fingers, not $parts equal parts"}
                lassign $nets drain gate source bulk
                if {$dummy} {
                    lappend entries [list D$tag $type $width [value $params l] 1 $bulk $bulk $bulk $bulk]
                } else {
                    lappend entries [list $tag $type $width [value $params l] \
                        [expr {$fingers / $parts}] $drain $gate $source $bulk \
                        [expr {[lsearch -exact $rising $item] >= 0}]]
                }
            }
            cap_cmim {
                set side [value $params w]
                if {abs($side - [value $params l]) > 1e-6} {error "potq_core: $item is not square"}
                set side [format %.2f [expr {$side / sqrt($parts)}]]
                if {$dummy} {
                    lappend entries [list D$tag c $side vss vss $flipped]
                } else {
                    lappend entries [list $tag c $side {*}$nets $flipped]
                }
            }
            rppd {
                if {[dict exists $params b] && [dict get $params b] != 0} {
                    error "potq_core: $item is bent (b=[dict get $params b])"
                }
                set width [value $params w]
                set length [value $params l]
                lassign $nets first last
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
                        set next ${tag}_$i
                    }
                    set part [format %.2f $part]
                    # Folding alternates the ends, so each joint is one short track
                    if {$top} {
                        lappend entries [list ${tag}_$i r $width $part $previous $next]
                    } else {
                        lappend entries [list ${tag}_$i r $width $part $next $previous]
                    }
                    set top [expr {!$top}]
                    set previous $next
                }
            }
        }
        if {!$dummy} {
            if {![info exists used($item)]} {set used($item) 0.0}
            set used($item) [expr {$used($item) + 1.0 / $parts}]
        }
    }
    lappend resolved $entries
}
set rows $resolved

# Every device of the netlists is placed exactly once
foreach item [lsort [array names netlist]] {
    if {![info exists used($item)]} {error "potq_core: $item is not placed; add it to a row"}
    if {abs($used($item) - 1.0) > 1e-6} {error "potq_core: $item is placed $used($item) times"}
}

# Wiring grid
#
# Every terminal rises or falls on a metal3 strap to a metal4 track of its net in the
# channel above or below its row. Drains, sources, resistor tops and cap top plates rise,
# and gates, rings, resistor bottoms and cap bottom plates fall, except that wide
# multi-finger devices (other than the rising ones) take their gates up and their sources
# down, and a flipped cap row turns its plates round. Nets with more than one track, and
# the ports, join their tracks on a metal5 spine.

set pitch 0.6
set spine_pitch 1.0
set column_pitch 2.0
set channel_margin 0.7

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack from a metal5 pad down to a metal3 strap
proc down_to_m3 {x y} {
    cut via4 $x $y
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via3 $x $y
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

# A device gives its cell, its kind for spacing, and its terminals as
# {dx dy net up|down layer} from the cell centre.
proc device {entry} {
    set name [lindex $entry 0]
    set type [lindex $entry 1]
    set extras {}
    switch $type {
        n - p {
            lassign $entry name type width length count drain gate source bulk rise
            set width [format %.2f $width]
            set kind [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
            set params [list w $width l $length nf $count guard 1]
            if {$count > 1} {lappend params conn_gates 1}
            # Long gates keep full-length source and drain vias, which come within 0.15 um of
            # the metal2 gate strap (M2.b), so they are shortened at each end. A narrow single
            # finger gets its own short, wide metal2 pads instead (M2.d).
            # Wide fingers keep their drain vias in the upper part and their source vias in the
            # lower part, and the two leave the row on opposite sides, so drain and source
            # metal do not run side by side. The gate then leaves from above.
            set narrow [expr {$count == 1 && $width < 0.78}]
            set split [expr {$count >= 2 && $width >= 2.0 && $rise ne "1"}]
            if {$split && $length >= 0.42} {
                lappend params viasrc 40 viadrn 40
                set drain_y [expr {round((0.2 * ($width - 0.06) - 0.15) * 100.0) / 100.0}]
            } elseif {$split} {
                # The generator's source strips are the odd ones, which carry the drains here
                lappend params viasrc -40 viadrn +40
                set drain_y [expr {round(($width / 2.0 - 0.235 - 0.2 * ($width - 0.14)) * 100.0) / 100.0}]
            } elseif {$narrow} {
                lappend params viasrc 0 viadrn 0
            } elseif {$length >= 0.42} {
                set cover [expr {int(floor(100.0 * (1.0 - 0.14 / ($width - 0.06))))}]
                lappend params viasrc $cover viadrn $cover
            } elseif {$width < 0.78} {
                error "potq_core: $name has narrow fingers, which get no metal2 of legal area"
            }
            set cell [generate $kind $params]
            lassign [boundary $cell] cw ch
            set terminals {}
            set step [expr {$length + 0.38}]
            # On the narrowest fingers the via sits high, clear of the gate strap
            set dy [expr {$width < 0.8 && $count > 1 ? 0.05 : 0.0}]
            for {set k 0} {$k <= $count} {incr k} {
                set dx [expr {($k - $count / 2.0) * $step}]
                # Drains on the inner strips, as the models assume for an even finger count
                if {!$split} {
                    set net [expr {$k % 2 == 0 ? $source : $drain}]
                    lappend terminals [list $dx $dy $net up via2]
                } elseif {$k % 2} {
                    lappend terminals [list $dx $drain_y $drain up via2]
                } else {
                    lappend terminals [list $dx -$drain_y $source down via2]
                }
            }
            # The gate via sits on the lower gate pad,
            set gy [expr {$width / 2.0 + 0.22}]
            # and on a narrow finger its via steps out, clear of the source and drain straps (M3.b)
            if {$split} {
                # Up from the top gate strap, extended past the outer source strap so its metal3
                # clears the drains'
                set half [expr {$count / 2.0 * $step}]
                set gx [expr {-$half - 0.41}]
                lappend terminals [list $gx $gy $gate up via2]
                lappend extras [list m2 [expr {$gx - 0.145}] [expr {$gy - 0.145}] \
                    [expr {-$half + $step / 2.0 + 0.1}] [expr {$gy + 0.145}]]
            } else {
                lappend terminals [list 0 [expr {-$gy - ($narrow ? 0.1 : 0.0)}] $gate down via2]
            }
            # The ring leaves below a corner, or below the first drain strip when sources leave below
            set ring_x [expr {$split ? -$half + $step : -$cw / 2.0 + 0.3}]
            lappend terminals [list $ring_x [expr {-$ch / 2.0 - 0.3}] $bulk down ring]
            # A single finger's gate pads are under metal2's minimum area
            if {$count == 1} {
                lappend extras [list m2 -0.1 [expr {-$gy - 0.605}] 0.1 [expr {-$gy + 0.145}]]
                lappend extras [list m2 -0.1 [expr {$gy - 0.145}] 0.1 [expr {$gy + 0.605}]]
            }
            # So are the source and drain strips of a narrow finger: widen the outer two outwards
            if {$narrow} {
                set half [expr {$step / 2.0}]
                lappend extras [list via1 [expr {-$half - 0.1}] -0.1 [expr {-$half + 0.1}] 0.1]
                lappend extras [list via1 [expr {$half - 0.1}] -0.1 [expr {$half + 0.1}] 0.1]
                # Endcaps run along x, so the pads stay 0.2 um tall and clear of the gate pads
                set inner [expr {$half - 0.145}]
                set outer [expr {$inner + 0.73}]
                lappend extras [list m2 -$outer -0.1 -$inner 0.1]
                lappend extras [list m2 $inner -0.1 $outer 0.1]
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
            lassign $entry name type side top bottom flipped
            set params [list w $side l $side]
            if {$side > 30} {error "potq_core: $name is a MIM unit of $side um; split it into equal units"}
            set cell [generate cap_cmim $params]
            lassign [boundary $cell] cw ch
            if {$flipped eq "flipped"} {
                set terminals [list \
                    [list 0 [expr {-$ch / 2.0 - 1.6}] $top down m6f] \
                    [list 0 [expr {$ch / 2.0 + 1.0}] $bottom up m5f]]
            } else {
                set terminals [list \
                    [list 0 [expr {$ch / 2.0 + 1.6}] $top up m6] \
                    [list 0 [expr {-$ch / 2.0 - 1.0}] $bottom down m5]]
            }
            set family c
        }
    }
    # Reach of the terminal pads beyond the cell, for the channel margins
    set above 0.0
    set below 0.0
    foreach terminal $terminals {
        lassign $terminal dx dy net direction layer
        set reach [dict get {via2 0.15 ring 0.3 m2r 0.25 m5 0.5 m6 0.9 m5f 0.5 m6f 0.9} $layer]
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

# The nets that load the cdu's cascode loops and the oscillator get the tracks nearest
# their rows, so their straps are the shortest in each channel
set critical {
    gn gp cdu_fan cdu_fap dn cdu_dp n p z xp
    ota_dxa ota_dxb ota_dia ota_dib ota_sxa ota_sxb ota_sia ota_sib ota_xa ota_ia
}
# A supply track in the same zone goes between z and xp, which run side by side over the
# C1 and C2 array
proc nearest_first {nets critical} {
    set first {}
    foreach net $critical {
        if {[lsearch -exact $nets $net] >= 0} {lappend first $net}
    }
    set shields {}
    foreach net {vss vdd} {
        if {[lsearch -exact $nets $net] >= 0} {lappend shields $net}
    }
    set z [lsearch -exact $first z]
    if {$z >= 0 && [lsearch -exact $first xp] >= 0 && [llength $shields] > 0} {
        set first [linsert $first [expr {$z + 1}] [lindex $shields 0]]
    }
    set rest {}
    foreach net $nets {
        if {[lsearch -exact $first $net] < 0} {lappend rest $net}
    }
    return [concat $first $rest]
}
for {set c 0} {$c <= $count} {incr c} {
    set lower($c) [nearest_first $lower($c) $critical]
    set upper($c) [lreverse [nearest_first $upper($c) $critical]]
}

# z and xp carry C2 and C1, and their tracks cross the whole array, so each keeps a free
# track on both sides
set spaced {z xp}

# Spines for nets with more than one track, and for every port
foreach net $nets {set tracks($net) 0}
for {set c 0} {$c <= $count} {incr c} {
    foreach net [concat $lower($c) $upper($c)] {incr tracks($net)}
}
# The bias lines come first, each beside a supply, and the static controls keep them
# apart from the signal spines, since coupling from z into pref closes a loop through
# the cdu's amplifier tails
set spined {nref vss pref vdd en hold vtail}
foreach net $ports {
    if {[lsearch -exact $spined $net] < 0} {lappend spined $net}
}
foreach net $nets {
    if {$tracks($net) > 1 && [lsearch -exact $spined $net] < 0} {lappend spined $net}
}

# Spines run on metal5, which the MIM rows use for their bottom plates. Ports, and nets
# whose spine would cross a MIM row, go to the column at the left of the rows. Every
# other spine runs over the transistor rows beside its own devices, to keep it short.
for {set r 0} {$r < $count} {incr r} {
    set mim($r) 0
    foreach item [lindex $devices $r] {
        if {[lindex $item 5] eq "c"} {set mim($r) 1}
    }
}
set index 0
set local {}
foreach net $spined {
    set channels {}
    for {set c 0} {$c <= $count} {incr c} {
        if {[lsearch -exact [concat $lower($c) $upper($c)] $net] >= 0} {lappend channels $c}
    }
    set crossing 0
    for {set r [lindex $channels 0]} {$r < [lindex $channels end]} {incr r} {
        if {$mim($r)} {set crossing 1}
    }
    if {$crossing || [lsearch -exact $ports $net] >= 0} {
        set spine($net) [expr {0.5 + $index * $column_pitch}]
        incr index
    } else {
        lappend local $net
    }
}
set left [expr {0.5 + $index * $column_pitch + 2.0}]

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
        set apart [expr {[lsearch -exact $spaced $net] >= 0}]
        if {$apart && $i > 0} {incr i}
        set track($c,$net,lower) [expr {$y + $i * $pitch}]
        incr i $apart
        incr i
    }
    if {$i > 0} {set y [expr {$y + $i * $pitch + 0.6}]}
    set i 0
    foreach net $upper($c) {
        set apart [expr {[lsearch -exact $spaced $net] >= 0}]
        if {$apart && $i > 0} {incr i}
        set track($c,$net,upper) [expr {$y + $i * $pitch}]
        incr i $apart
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
    set row_height($c) $height
    set y [expr {$y + $height}]
}
set top $y

# Place the devices, bottoms aligned in each row, or tops in a raised row

box 0um 0um 0um 0um
set ends {}
set right $left
for {set r 0} {$r < $count} {incr r} {
    set x $left
    set previous ""
    foreach item [lindex $devices $r] {
        lassign $item name cell cw ch terminals family extras
        if {$previous ne ""} {set x [expr {$x + [spacing $previous $family]}]}
        set bottom $base($r)
        if {$raised($r)} {set bottom [expr {$base($r) + $row_height($r) - $ch}]}
        box values ${x}um ${bottom}um ${x}um ${bottom}um
        getcell $cell
        identify [string map {. _} $name]
        set cx [expr {$x + $cw / 2.0}]
        set cy [expr {$bottom + $ch / 2.0}]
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
        m5 - m5f {
            # Bottom plate: a metal5 tab to a stack down to metal3
            set side [expr {$layer eq "m5" ? 1.0 : -1.0}]
            rect m5 [expr {$x - 0.5}] [expr {min($y - 0.5 * $side, $y + 1.0 * $side)}] \
                [expr {$x + 0.5}] [expr {max($y - 0.5 * $side, $y + 1.0 * $side)}]
            down_to_m3 $x $y
        }
        m6 - m6f {
            # Top plate: a TopMetal1 tab out of the cap to a TopVia1 on its own metal5 pad
            set side [expr {$layer eq "m6" ? 1.0 : -1.0}]
            rect m6 [expr {$x - 0.9}] [expr {min($y - 2.6 * $side, $y + 0.9 * $side)}] \
                [expr {$x + 0.9}] [expr {max($y - 2.6 * $side, $y + 0.9 * $side)}]
            cut via5 $x $y 0.31
            rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
            down_to_m3 $x $y
        }
    }
    if {$direction eq "up"} {
        rect m3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
    } else {
        rect m3 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
    cut via3 $x $ty
}

# Local spines, each in the free column nearest the middle of its net's terminals

foreach end $ends {
    lassign $end r x y net
    lappend terminal_x($net) $x
}
foreach key [array names span] {
    lassign [split $key ,] c net direction
    set zone [expr {$direction eq "up" ? "lower" : "upper"}]
    lappend track_y($net) $track($c,$net,$zone)
}
set taken {}
foreach net $local {
    set ys [lsort -real $track_y($net)]
    set y1 [expr {[lindex $ys 0] - 1.0}]
    set y2 [expr {[lindex $ys end] + 1.0}]
    set xs [lsort -real $terminal_x($net)]
    set middle [expr {round([lindex $xs [expr {[llength $xs] / 2}]] * 2.0) / 2.0}]
    for {set k 0} {1} {incr k} {
        set x [expr {$middle + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $spine_pitch}]
        if {$x < $left} continue
        set free 1
        foreach other $taken {
            lassign $other ox oy1 oy2
            if {abs($x - $ox) < $spine_pitch - 1e-6 && $y1 < $oy2 && $oy1 < $y2} {
                set free 0
                break
            }
        }
        if {$free} break
    }
    set spine($net) $x
    lappend taken [list $x $y1 $y2]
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
        set x1 [expr {min($x1, $spine($net))}]
        set x2 [expr {max($x2, $spine($net))}]
        cut via4 $spine($net) $ty
        lappend reach($net) $ty
    }
    # Every track has its own height in the channel, so a short one can grow to metal4's minimum area
    set grow [expr {max(0.15, (0.73 - ($x2 - $x1)) / 2.0)}]
    rect m4 [expr {$x1 - $grow}] [expr {$ty - 0.1}] [expr {$x2 + $grow}] [expr {$ty + 0.1}]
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
