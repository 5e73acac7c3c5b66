# Drawing procedures for the division cells, in um. Rows of MOS fingers with
# their M2 tracks, M3 spines in routing channels, and the substrate ring.

namespace eval cdn {
    variable sd 0.6             ;# source/drain strip width
    variable poly_ext 0.25      ;# poly beyond active, bottom
    variable head 0.9           ;# poly head above active, top
    variable track_w 0.5        ;# M2 track and M3 spine width
    variable ring_w 0.6         ;# substrate ring and tie width
    variable contact_inset 0.15 ;# contact inside its diffusion or strip
    variable tracks [dict create]
    variable bbox {}
    variable group main
}

proc cdn::um {value} {
    return [format "%.3fum" $value]
}

proc cdn::grow {x1 y1 x2 y2} {
    variable bbox
    if {$bbox eq {}} {
        set bbox [list $x1 $y1 $x2 $y2]
    } else {
        lassign $bbox a b c d
        set bbox [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] \
                       [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
    }
}

proc cdn::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    grow $x1 $y1 $x2 $y2
}

proc cdn::via {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc cdn::start {name} {
    variable tracks
    variable bbox
    drc off
    snap internal
    cellname rename (UNNAMED) $name
    load $name
    set tracks [dict create]
    set bbox {}
}

proc cdn::island_width {fingers l} {
    variable sd
    return [expr {$fingers * ($sd + $l) + $sd}]
}

# remember that a track of net at height y must reach x; tracks of one
# group are joined by that group's spines only
proc cdn::reach {layer net y x} {
    variable tracks
    variable group
    set key [list $group $layer $net $y]
    if {[dict exists $tracks $key]} {
        lassign [dict get $tracks $key] low high
        dict set tracks $key [list [expr {min($low,$x)}] [expr {max($high,$x)}]]
    } else {
        dict set tracks $key [list $x $x]
    }
}

# One row of islands. Each island is {x0 w l kind strips gates}: kind is
# ndiff, pdiff or ntap, strips are the nets of the source/drain strips from
# left to right and gates the nets of the fingers between them.
# sd_slots and gate_slots map nets to track heights above y0.
proc cdn::row {y0 islands sd_slots gate_slots} {
    variable sd
    variable poly_ext
    variable head
    variable contact_inset
    foreach island $islands {
        lassign $island x0 w l kind strips gates
        set contact [dict get {ndiff ndiffc pdiff pdiffc ntap nsc ptap psc} $kind]
        set fingers [llength $gates]
        set x1 [expr {$x0 + $fingers * ($sd + $l) + $sd}]
        rect $kind $x0 $y0 $x1 [expr {$y0 + $w}]

        # source and drain strips
        set index 0
        foreach net $strips {
            set xs [expr {$x0 + $index * ($sd + $l)}]
            set xc [expr {$xs + $sd / 2.0}]
            set ty [expr {$y0 + [dict get $sd_slots $net]}]
            rect $contact [expr {$xs + $contact_inset}] [expr {$y0 + $contact_inset}] \
                          [expr {$xs + $sd - $contact_inset}] [expr {$y0 + $w - $contact_inset}]
            rect m1 [expr {$xs + 0.1}] [expr {min($y0 + 0.1, $ty - 0.25)}] \
                    [expr {$xs + 0.5}] [expr {max($y0 + $w - 0.1, $ty + 0.25)}]
            via via1 $xc $ty
            reach m2 $net $ty $xc
            incr index
        }

        # gates with contacts on a head above the active
        set index 0
        foreach net $gates {
            set px [expr {$x0 + $sd + $index * ($sd + $l)}]
            set cx [expr {$px + $l / 2.0}]
            set top [expr {$y0 + $w}]
            set half [expr {min(1.0, max(0.15, $l / 2.0 - 0.25))}]
            rect poly $px [expr {$y0 - $poly_ext}] [expr {$px + $l}] [expr {$top + $head}]
            if {$l / 2.0 < $half + 0.07} {
                rect poly [expr {$cx - $half - 0.1}] [expr {$top + 0.3}] [expr {$cx + $half + 0.1}] [expr {$top + $head}]
            }
            rect pc [expr {$cx - $half}] [expr {$top + 0.45}] [expr {$cx + $half}] [expr {$top + 0.75}]
            rect m1 [expr {$cx - $half - 0.05}] [expr {$top + 0.4}] [expr {$cx + $half + 0.05}] [expr {$top + 0.8}]
            set gy [expr {$y0 + [dict get $gate_slots $net]}]
            rect m1 [expr {$cx - 0.2}] [expr {$top + 0.4}] [expr {$cx + 0.2}] [expr {$gy + 0.25}]
            via via1 $cx $gy
            reach m2 $net $gy $cx
            incr index
        }
    }
}

# the M2 tracks, each from its leftmost to its rightmost via
proc cdn::draw_tracks {} {
    variable tracks
    variable track_w
    set half [expr {$track_w / 2.0}]
    dict for {key span} $tracks {
        lassign $key owner layer net y
        lassign $span low high
        rect $layer [expr {$low - $half}] [expr {$y - $half}] [expr {$high + $half}] [expr {$y + $half}]
    }
}

# A vertical M3 spine at x that joins every M2 track of net on the given
# heights range; extra heights (straps) are added by the caller.
proc cdn::spine {net x {extra {}}} {
    variable tracks
    variable group
    variable track_w
    set half [expr {$track_w / 2.0}]
    set heights $extra
    dict for {key span} $tracks {
        lassign $key owner layer name y
        if {$owner eq $group && $layer eq "m2" && $name eq $net} {
            lappend heights $y
        }
    }
    if {[llength $heights] == 0} {
        error "spine $net has no track to join"
    }
    foreach y $heights {
        if {$y ni $extra} {
            reach m2 $net $y $x
        }
    }
    set heights [lsort -real $heights]
    set low [lindex $heights 0]
    set high [lindex $heights end]
    rect m3 [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]
    return [list $x $low $high]
}

proc cdn::spine_vias {net x} {
    variable tracks
    variable group
    dict for {key span} $tracks {
        lassign $key owner layer name y
        if {$owner eq $group && $layer eq "m2" && $name eq $net} {
            via via2 $x $y
        }
    }
}

# horizontal M4 strap between two spines of one net at height y
proc cdn::strap {x1 x2 y} {
    variable track_w
    set half [expr {$track_w / 2.0}]
    rect m4 [expr {min($x1,$x2) - $half}] [expr {$y - $half}] [expr {max($x1,$x2) + $half}] [expr {$y + $half}]
    via via3 $x1 $y
    via via3 $x2 $y
}

proc cdn::nwell {x1 y1 x2 y2} {
    rect nwell $x1 $y1 $x2 $y2
}

# closed substrate ring around everything drawn so far, at a clearance
proc cdn::ring {clearance} {
    variable bbox
    variable ring_w
    variable contact_inset
    lassign $bbox a b c d
    set x1 [expr {$a - $clearance - $ring_w}]
    set y1 [expr {$b - $clearance - $ring_w}]
    set x2 [expr {$c + $clearance + $ring_w}]
    set y2 [expr {$d + $clearance + $ring_w}]
    foreach {u1 v1 u2 v2} [list $x1 $y1 $x2 [expr {$y1 + $ring_w}] \
                               $x1 [expr {$y2 - $ring_w}] $x2 $y2 \
                               $x1 $y1 [expr {$x1 + $ring_w}] $y2 \
                               [expr {$x2 - $ring_w}] $y1 $x2 $y2] {
        rect psd $u1 $v1 $u2 $v2
        rect m1 $u1 $v1 $u2 $v2
    }
    foreach {u1 v1 u2 v2} [list $x1 $y1 $x2 [expr {$y1 + $ring_w}] \
                               $x1 [expr {$y2 - $ring_w}] $x2 $y2 \
                               $x1 $y1 [expr {$x1 + $ring_w}] $y2 \
                               [expr {$x2 - $ring_w}] $y1 $x2 $y2] {
        rect psc [expr {$u1 + $contact_inset}] [expr {$v1 + $contact_inset}] \
                 [expr {$u2 - $contact_inset}] [expr {$v2 - $contact_inset}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc cdn::pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}
