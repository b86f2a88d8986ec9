# layout/lib/geom.tcl -- Magic drawing primitives in microns.
#
# All coordinates are microns in the edit cell; they are rounded to the 5 nm grid
# (Magic internal unit after the kit's "scalegrid 1 2").  Layer names are Magic's
# sky130A names: li, m1, m2, m3, m4, mcon, via1, via2, via3, nwell, ...
#
#   layout::i um                  microns -> internal units (integer)
#   layout::setbox x1 y1 x2 y2    set the box (microns, any corner order)
#   layout::rect layer x1 y1 x2 y2
#   layout::hwire layer y x1 x2 w / vwire layer x y1 y2 w   centre-line wires
#   layout::via1h x y             via1 with both pads along x (tight track pitch)
#   layout::mcon x y / via1 x y / via2 x y / via3 x y      one minimum via, centred,
#                                 with the kit's metal enclosures (sky130::*_draw)
#   layout::textlabel text layer x1 y1 x2 y2          label on paint
#   layout::pin name layer x1 y1 x2 y2 ?class? ?use?   paint + label + port make
#   layout::mag_rects file        dict layer -> list {x1 y1 x2 y2} (microns) of a .mag
#   layout::cell_bbox cell        bounding box of a cell (microns)
namespace eval layout {
    variable unit 0.005         ;# microns per internal unit (checked in layout::init)
}

proc layout::init {} {
    variable unit
    set u [magic::i2u 1]
    if {abs($u - $unit) > 1e-9} { error "Magic internal unit is $u um, expected $unit" }
    units internal
    snap internal
}

proc layout::i {um} { variable unit; return [expr {int(round($um / $unit))}] }
proc layout::u {iu} { variable unit; return [expr {$iu * $unit}] }

proc layout::setbox {x1 y1 x2 y2} {
    set a [i [expr {min($x1, $x2)}]]
    set b [i [expr {min($y1, $y2)}]]
    set c [i [expr {max($x1, $x2)}]]
    set d [i [expr {max($y1, $y2)}]]
    box values $a $b $c $d
}

proc layout::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc layout::erase_rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    erase $layer
}

# Centre-line wires: width w (microns), square ends extended by w/2.
proc layout::hwire {layer y x1 x2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc layout::vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# Minimum vias centred at (x, y), drawn by the kit's own via procedures (which add
# the metal enclosure each rule asks for).  Sizes are Magic's contact sizes
# (cut + enclosure): mcon 0.17, via1 0.26, via2 0.28, via3 0.32.
proc layout::viabox {x y s} {
    set h [expr {$s / 2.0}]
    setbox [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# via1 whose m1 and m2 pads both run along x (0.36 x 0.26): for rows of vias on
# horizontal tracks closer than the kit pad's 0.36 height allows
proc layout::via1h {x y} {
    viabox $x $y 0.26; paint via1
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}
proc layout::mcon {x y} { viabox $x $y 0.17; sky130::mcon_draw }
proc layout::via1 {x y} { viabox $x $y 0.26; sky130::via1_draw }
proc layout::via2 {x y} { viabox $x $y 0.28; sky130::via2_draw }
proc layout::via3 {x y} { viabox $x $y 0.32; sky130::via3_draw }

# Extent of the metal pads a via leaves on each layer (half sizes x,y), for spacing
# arithmetic in the router: via1 leaves m1 0.36x0.26 and m2 0.26x0.36.
proc layout::via_pad {via layer} {
    switch -- $via/$layer {
        via1/m1 { return {0.18 0.13} }
        via1/m2 { return {0.13 0.18} }
        via2/m2 { return {0.14 0.19} }
        via2/m3 { return {0.19 0.165} }
        default { error "no pad for $via/$layer" }
    }
}

proc layout::textlabel {text layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    magic::label $text c $layer
}

# A pin: metal rectangle at the cell edge, labelled and made a port so ext2spice
# and LEF see it.  class: input output inout; use: signal power ground.
proc layout::pin {name layer x1 y1 x2 y2 {class inout} {use signal}} {
    rect $layer $x1 $y1 $x2 $y2
    setbox $x1 $y1 $x2 $y2
    magic::label $name c $layer
    select clear
    setbox $x1 $y1 $x2 $y2
    port make
    port class $class
    port use $use
}

# Read the paint of a .mag file: dict layer -> list of {x1 y1 x2 y2} in microns.
proc layout::mag_rects {file} {
    variable unit
    set f [open $file r]
    set lines [split [read $f] \n]
    close $f
    set scale $unit
    set layer ""
    set r [dict create]
    foreach line $lines {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> a b]} {
            # magscale a b: file units are (a/b) lambda; the kit's lambda is 0.01 um
            set scale [expr {0.01 * double($a) / double($b)}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend r $layer [list [expr {$x1*$scale}] [expr {$y1*$scale}] \
                                       [expr {$x2*$scale}] [expr {$y2*$scale}]]
        }
    }
    return $r
}

# Bounding box of a list of rectangles.
proc layout::bbox_of {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc layout::rect_center {r} {
    lassign $r a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}

proc layout::cell_bbox {cell} {
    set save [cellname list self]
    load $cell
    select top cell
    set b [box values]
    load $save
    return [lmap v $b {u $v}]
}
