set out build/layout
file mkdir $out
cd $out
file delete -force {*}[glob -nocomplain *.mag *.gds]
drc off
load vieref_core -silent

# HELPERS
proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y {half 0.25}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.25}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc via1 {x y} {
    square metal1 $x $y 0.18
    square metal2 $x $y 0.18
    square via1 $x $y 0.15
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2 $x $y 0.15
}

# The generators place a cell by its FIXED_BBOX corner, so each instance is moved until its own origin sits at x y.
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    set corner {0 0}
    catch {set corner [lrange [cellname list property [instance list celldef $name] FIXED_BBOX] 0 1]}
    if {[llength $corner] != 2} {set corner {0 0}}
    set dx [expr {$x + [lindex $corner 0] * 0.005}]
    set dy [expr {$y + [lindex $corner 1] * 0.005}]
    select cell $name
    if {$dx >= 0} {move e [um $dx]} else {move w [um [expr {-$dx}]]}
    if {$dy >= 0} {move n [um $dy]} else {move s [um [expr {-$dy}]]}
    select clear
}

# RESISTOR ARRAY
# Two rows of 44 units are centred on the origin. Each row holds a dummy at either end, R2a (A) and
# R2b (B) interleaved and mirrored about the centre, and two R1 units in the middle columns.
# Pad and guard ring positions here and below are where the generators draw them at these sizes.
place resistors res_high_po_1p41 0 0 w 1.41 l 27.4 nx 44 m 2 guard 1 viagl 100 viagr 100

proc column {index} {expr {($index - 21.5) * 1.89}}

array set pad {
    0,bottom {-31.79 -29.685}  0,top {-2.395 -0.29}
    1,bottom {0.29 2.395}      1,top {29.685 31.79}
}

proc track {row side name} {
    lassign $::pad($row,$side) low high
    expr {$name eq "A" ? $high - 0.5 : $low + 0.5}
}

proc bridge {row side col1 col2} {
    lassign $::pad($row,$side) low high
    rect metal1 [column $col1] [expr {$low + 0.3}] [column $col2] [expr {$high - 0.3}]
}

proc jumper {row side name col1 col2} {
    set y [track $row $side $name]
    hwire metal2 [column $col1] [column $col2] $y
    via1 [column $col1] $y
    via1 [column $col2] $y
}

# Walks a series chain unit by unit. Neighbours in one row are joined on metal1, other pairs in
# the same row by a metal2 jumper on the chain's track, and a change of row by a strap across the gap.
proc chain {name units entry} {
    set exit ""
    foreach unit $units {
        lassign $unit row col
        if {$exit ne ""} {
            if {$row != $last_row} {
                set x [column $col]
                rect metal1 [expr {$x - 0.5}] -0.5 [expr {$x + 0.5}] 0.5
                set entry [expr {$row == 0 ? "top" : "bottom"}]
            } else {
                if {abs($col - $last_col) == 1} {
                    bridge $row $exit $last_col $col
                } else {
                    jumper $row $exit $name $last_col $col
                }
                set entry $exit
            }
        }
        set exit [expr {$entry eq "top" ? "bottom" : "top"}]
        set last_row $row
        set last_col $col
    }
}

set columns_a {}
set columns_b {}
for {set k 1} {$k <= 10} {incr k} {
    lappend columns_a [expr {2 * $k - 1}]
    lappend columns_b [expr {2 * $k}]
}
for {set k 11} {$k <= 20} {incr k} {
    lappend columns_a [expr {2 * $k + 2}]
    lappend columns_b [expr {2 * $k + 1}]
}

foreach name {A B} columns [list $columns_a $columns_b] {
    set units {}
    foreach col $columns {lappend units [list 1 $col]}
    foreach col [lreverse $columns] {lappend units [list 0 $col]}
    chain $name $units bottom
}
chain R1 {{0 22} {1 22} {1 21} {0 21}} bottom

# DUMMIES AND VSS ENDS
foreach col {0 43} edge {-41.9 41.9} {
    foreach zone [array names pad] {
        lassign $pad($zone) low high
        rect metal1 $edge [expr {$low + 0.3}] [column $col] [expr {$high - 0.3}]
    }
}
bridge 0 top 1 0
jumper 0 top B 2 0

# PMOS SOURCES
# ABBA between dummies. Bottom gate contacts are left off so that the sources reach the well tie on metal1.
set pmos_x -38.4
set pmos_y -50.98
set pmos_pitch 7.43
set roles {dummy va vb vb va dummy}
set drain_side {0 -1 -1 1 1 0}
for {set j 0} {$j < 6} {incr j} {
    set x [expr {$pmos_x + $j * $pmos_pitch}]
    place pmos$j pfet_01v8_lvt $x $pmos_y w 8 l 6 nf 1 guard 1 botc 0 viagb 100
    foreach side {-1 1} {
        set strip [expr {$x + $side * 3.145}]
        if {$side == [lindex $drain_side $j]} {
            via1 $strip [expr {$pmos_y + ([lindex $roles $j] eq "va" ? 0.0 : 1.25)}]
        } else {
            rect metal1 [expr {$strip - 0.115}] [expr {$pmos_y - 4.6}] [expr {$strip + 0.115}] [expr {$pmos_y - 4.1}]
        }
    }
    # dummy gates to their own sources
    if {[lindex $roles $j] eq "dummy"} {
        rect metal1 [expr {$x + 2.9}] [expr {$pmos_y + 3.6}] [expr {$x + 3.26}] [expr {$pmos_y + 4.255}]
    } else {
        rect metal1 [expr {$x - 1.0}] [expr {$pmos_y + 3.4}] [expr {$x + 1.0}] [expr {$pmos_y + 4.255}]
        via1 $x [expr {$pmos_y + 3.75}]
    }
}
set pmos_last [expr {$pmos_x + 5 * $pmos_pitch}]
rect metal1 [expr {$pmos_x - 3.69}] [expr {$pmos_y - 4.77}] [expr {$pmos_last + 3.69}] [expr {$pmos_y - 4.54}]

# PNP ARRAY
# 5 x 5 at the generator's own pitch, where neighbouring collector rings merge.
set pnp_x 8.0
set pnp_y -68.26
set pnp_pitch 6.44
array set pnp_track {vss 2.3 ve 3.35 va 4.4}
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        set x [expr {$pnp_x + $c * $pnp_pitch}]
        set y [expr {$pnp_y + $r * $pnp_pitch}]
        place q$r$c pnp_05v5_W3p40L3p40 $x $y
        if {$r == 2 && $c == 2} {
            set role va
        } elseif {$r >= 1 && $r <= 3 && $c >= 1 && $c <= 3} {
            set role ve
        } else {
            set role vss
        }
        via1 [expr {$x + 3.35}] [expr {$y + $pnp_track($role)}]
        # base ring to collector ring
        rect locali [expr {$x + 0.5}] [expr {$y + 3.0}] [expr {$x + 1.0}] [expr {$y + 3.7}]
    }
}

set vss_x [expr {$pnp_x + 4 * $pnp_pitch + 6.32}]
set ve_x [expr {$pnp_x + 2 * $pnp_pitch + 6.32}]
set q1_x [expr {$pnp_x + 2 * $pnp_pitch + 3.35}]
rect metal1 [expr {$vss_x - 0.22}] $pnp_y [expr {$vss_x + 0.22}] [expr {$pnp_y + 32.46}]
for {set r 0} {$r < 5} {incr r} {
    set y [expr {$pnp_y + $r * $pnp_pitch}]
    square mcon $vss_x [expr {$y + 3.35}] 0.085
    hwire metal2 [expr {$pnp_x + 3.35}] $vss_x [expr {$y + $pnp_track(vss)}]
    via1 $vss_x [expr {$y + $pnp_track(vss)}]
    if {$r >= 1 && $r <= 3} {
        hwire metal2 [expr {$pnp_x + $pnp_pitch + 3.35}] [expr {$pnp_x + 3 * $pnp_pitch + 3.35}] [expr {$y + $pnp_track(ve)}]
        via2 $ve_x [expr {$y + $pnp_track(ve)}]
    }
}

# ROUTES
set va_x -44.1
set vb_x -43.1
set channel_y -34.3

# va: R2a end, M1 drains and Q1
hwire metal2 $va_x [column 1] [track 1 bottom A]
via1 [column 1] [track 1 bottom A]
vwire metal2 $va_x [expr {$pmos_y - 0.25}] [expr {[track 1 bottom A] + 0.25}]
hwire metal2 $va_x $q1_x $pmos_y
via1 $q1_x $pmos_y

# vb: R2b end, R1 end and M2 drains
hwire metal2 $vb_x [column 2] [track 1 bottom B]
via1 [column 2] [track 1 bottom B]
vwire metal2 $vb_x [expr {$pmos_y + 1.0}] [expr {[track 1 bottom B] + 0.25}]
hwire metal2 $vb_x [expr {$pmos_x + 3 * $pmos_pitch + 3.145}] [expr {$pmos_y + 1.25}]
vwire metal1 [column 21] [expr {$channel_y - 0.3}] -30.3 0.3
via1 [column 21] $channel_y
hwire metal2 $vb_x [column 21] $channel_y

# ve: R1 end to the eight Q2 emitters
vwire metal1 [column 22] [expr {$channel_y - 0.3}] -30.3 0.3
via1 [column 22] $channel_y
hwire metal2 [column 22] $ve_x $channel_y
via2 $ve_x $channel_y
vwire metal3 $ve_x [expr {$pnp_y + $pnp_pitch + $pnp_track(ve) - 0.25}] [expr {$channel_y + 0.25}]

# pg
hwire metal2 [expr {$pmos_x + $pmos_pitch}] [expr {$pmos_x + 4 * $pmos_pitch}] [expr {$pmos_y + 3.75}]

# vss: pnp collectors to the resistor guard ring
square mcon $vss_x -32.385 0.085
rect metal1 [expr {$vss_x - 0.22}] -33.4 [expr {$vss_x + 0.22}] -32.27
via1 $vss_x -33.1
vwire metal2 $vss_x [expr {$pnp_y + $pnp_track(vss) - 0.25}] -32.85

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
port_label vdd metal1 [expr {$pmos_x - 3.0}] [expr {$pmos_y - 4.77}] [expr {$pmos_x - 2.0}] [expr {$pmos_y - 4.54}]
port_label vss metal2 [expr {$vss_x - 0.25}] -35.8 [expr {$vss_x + 0.25}] -34.8
port_label pg metal2 [expr {$pmos_x + 9.0}] [expr {$pmos_y + 3.5}] [expr {$pmos_x + 10.0}] [expr {$pmos_y + 4.0}]
port_label va metal2 [expr {$va_x - 0.25}] -20.0 [expr {$va_x + 0.25}] -19.0
port_label vb metal2 [expr {$vb_x - 0.25}] -20.0 [expr {$vb_x + 0.25}] -19.0

# OUTPUT
# Only the top and the generated cells are written. writeall alone would also rewrite the kit's own
# pnp cell in place, since the kit's folders are writable here.
select top cell
writeall force vieref_core [instance list celldef resistors] [instance list celldef pmos0]
gds write vieref_core
quit -noprompt
