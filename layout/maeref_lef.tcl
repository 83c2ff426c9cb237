drc off
units internal
snap internal

# the kit locks the fill and obstruction types against painting
foreach type {m1fill m2fill m3fill m4fill obsm5} {
    tech unlock $type
}

# name, direction, use and layer of each pin, in the schematic's order
set pins {
    vdda  inout  power   metal4
    vccd  inout  power   metal4
    vss   inout  ground  metal4
    en    input  signal  metal3
    trim3 input  signal  metal3
    trim2 input  signal  metal3
    trim1 input  signal  metal3
    trim0 input  signal  metal3
    vref  output analog  metal3
}

proc fail {message} {
    puts stderr "maeref_lef: $message"
    file delete maeref.lef maeref_keepout.lef
    exit 1
}

# bounding box of the paint of the given types under the box, or an empty list
proc paint_bbox {area types} {
    box values {*}$area
    select clear
    select area $types
    if {[lindex [what -list] 0] eq ""} {
        return {}
    }
    return [select bbox]
}

proc bloat {area distance} {
    lassign $area x1 y1 x2 y2
    list [expr {$x1 - $distance}] [expr {$y1 - $distance}] [expr {$x2 + $distance}] [expr {$y2 + $distance}]
}

proc clip {area outline} {
    lassign $area x1 y1 x2 y2
    lassign $outline left bottom right top
    list [expr {max($x1, $left)}] [expr {max($y1, $bottom)}] [expr {min($x2, $right)}] [expr {min($y2, $top)}]
}

proc um {value} {
    expr {round($value / [cif scale out])}
}

# lines between OBS and its END
proc obstruction_lines {text} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[string trim $line] eq "OBS"} {
            set inside 1
        } elseif {$inside && [string trim $line] eq "END"} {
            break
        } elseif {$inside} {
            lappend lines $line
        }
    }
    return $lines
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

gds read maeref.gds
load maeref
select top cell

# outline
if {[catch {property FIXED_BBOX} outline] || [llength $outline] != 4} {
    set outline [box values]
}
property FIXED_BBOX $outline

# core over the placed pnp and resistor arrays
set core {}
set placed {}
foreach use [instance list children] {
    set cell [instance list celldef $use]
    if {$cell ni {maeref_pnp_array maeref_resistors}} {
        continue
    }
    lappend placed $cell
    select clear
    select cell $use
    lassign [select bbox] x1 y1 x2 y2
    if {$core eq ""} {
        set core [list $x1 $y1 $x2 $y2]
    } else {
        lassign $core left bottom right top
        set core [list [expr {min($x1, $left)}] [expr {min($y1, $bottom)}] [expr {max($x2, $right)}] [expr {max($y2, $top)}]]
    }
}
foreach cell {maeref_pnp_array maeref_resistors} {
    if {$cell ni $placed} {
        fail "no $cell placed in maeref"
    }
}

# MIM capacitors, from the capm shapes of a flattened copy
# The mimcap ring of a capacitor surrounds its contact, so the ring's region spans the whole capm.
# Each one found is erased from the copy before the next search.
flatten maeref_flat
load maeref_flat
select top cell
set everywhere [box values]
set capacitors {}
while {[set found [paint_bbox $everywhere mimcap]] ne ""} {
    lassign $found x1 y1 x2 y2
    lassign [paint_bbox [list $x1 $y1 $x2 [expr {$y1 + 1}]] mimcap] x1 y1
    box values $x1 $y1 [expr {$x1 + 1}] [expr {$y1 + 1}]
    select clear
    select region mimcap
    set capacitor [select bbox]
    lassign $capacitor left bottom right top
    if {$x1 < $left || $x1 >= $right || $y1 < $bottom || $y1 >= $top} {
        fail "no capm region found at $x1 $y1"
    }
    lappend capacitors $capacitor
    box values {*}$capacitor
    erase mimcap,mimcc
}
if {$capacitors eq ""} {
    fail "no MIM capacitor found"
}

# metal5 keep-out in a cell of its own
# lef write -hide covers each layer with one bounding box of its paint, which over the MIMs and the
# core would also close the channel between them, so the met5 rectangles are written from this cell
# and added to the macro's OBS below.
# The margin of 2 um around capm covers the plates and the bottom plate's contact strip.
set keepout [list $core]
foreach capacitor $capacitors {
    lappend keepout [bloat $capacitor [um 2.0]]
}
cellname create maeref_keepout
load maeref_keepout
foreach area $keepout {
    box values {*}[clip $area $outline]
    paint obsm5
}
lef write maeref_keepout.lef

# ports in the schematic's order
load maeref
select top cell
set index 0
foreach {name direction use layer} $pins {
    if {[port $name index -quiet] eq ""} {
        findlabel $name
        port make
        if {[port $name index -quiet] eq ""} {
            fail "no label $name to make a port of"
        }
    }
    port $name index [incr index]
    port $name class $direction
    port $name use $use
}
property LEFclass BLOCK

# metal1 to metal4 closed over the whole outline
# lef write -hide obstructs the bounding box of each layer's paint, clipped to the outline, and cuts
# the pins out with their spacing. A speck of fill beyond two opposite corners stretches that box to
# the whole outline, and fill itself is left out of the LEF.
lassign $outline left bottom right top
box values [expr {$left - 1}] [expr {$bottom - 1}] $left $bottom
paint m1fill,m2fill,m3fill,m4fill
box values $right $top [expr {$right + 1}] [expr {$top + 1}]
paint m1fill,m2fill,m3fill,m4fill
lef write maeref.lef -hide -nomaster

# met5 keep-out added to the abstract
set text [read_text maeref.lef]
set added [join [obstruction_lines [read_text maeref_keepout.lef]] \n]
file delete maeref_keepout.lef
if {[string first "\n  OBS\n" $text] >= 0} {
    set end [string first "\n  END\nEND maeref" $text]
    if {$end < 0} {
        fail "maeref.lef has no end of OBS before END maeref"
    }
    set text "[string range $text 0 $end]$added[string range $text $end end]"
} else {
    regsub {\nEND maeref} $text "\n  OBS\n$added\n  END\nEND maeref" text
}
write_text maeref.lef $text

# abstract as intended
set written {}
foreach {match pin body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1\n} $text] {
    lappend written $pin
}
set wanted {}
foreach {name direction use layer} $pins {
    lappend wanted $name
    set lef_layer [string map {metal met} $layer]
    if {![regexp "PIN $name\n(.*?)END $name\n" $text match body]
            || ![string match "*DIRECTION [string toupper $direction] ;*" $body]
            || ![string match "*USE [string toupper $use] ;*" $body]
            || ![string match "*LAYER $lef_layer ;*" $body]} {
        fail "PIN $name is not $direction $use on $lef_layer"
    }
}
if {$written ne $wanted} {
    fail "pins are $written, not $wanted"
}
set obstructions [join [obstruction_lines $text] \n]
foreach layer {met1 met2 met3 met4 met5} {
    if {![regexp "LAYER $layer ;" $obstructions]} {
        fail "no $layer obstruction"
    }
}
if {![regexp {CLASS BLOCK ;} $text]} {
    fail "maeref is not CLASS BLOCK"
}
puts "maeref.lef: [llength $written] pins, m5 keep-out over the core and [llength $capacitors] MIM capacitors"

quit -noprompt
