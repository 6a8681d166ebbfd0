# Flarix filter core, drawn from the kit's Magic device generators.
# Run in batch by `make layout`, which writes build/layout/flarix_core.gds.

# Capacitor units per side, 6.65 um cap_mim_m3_1 each
set ring_units {h 60 m 65 o 44}
set cs_units 4
# Rows of ring units above and below the centre strip
set rows 8

# Every length below is in um. Magic's internal grid is 5 nm.
set mim_size 6.65
# generator cell width, and the MIM spacing of 0.84 um (capm.2a)
set pitch_x 8.51
set pitch_y 7.49
set gate_pitch 2.0

# Places in rotation order, and each ring net's bus
set places {hp mp outp hn mn outn}
set nets {h {hp hn} m {mp mn} o {outp outn}}

proc u {x} { return [expr {round($x * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc place {cell x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
}

# Vias with their pads. Stacks put each cut beside the one below it.
proc via1 {x y} { rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1 [expr {$x-0.16}] [expr {$y-0.19}] [expr {$x+0.16}] [expr {$y+0.19}]
    rect m2 [expr {$x-0.19}] [expr {$y-0.16}] [expr {$x+0.19}] [expr {$y+0.16}] }
proc via2 {x y} { rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}] }
proc via3 {x y} { rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect m4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}] }
proc mcon {x y} { rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }
# m1 at (x, y) up to m2 and on to m3 a little to the right
proc m1_to_m3 {x y} { via1 $x $y; rect m2 [expr {$x-0.19}] [expr {$y-0.16}] [expr {$x+0.75}] [expr {$y+0.16}]
    via2 [expr {$x+0.6}] $y }
# m4 at (x, y) down to m2 a little to the right
proc m4_to_m2 {x y} { via3 $x $y; rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+1.1}] [expr {$y+0.3}]
    via2 [expr {$x+0.8}] $y }

# Unit cells from the generators
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $mim_size l $mim_size]
# Drain (left, unit side) and source (right, ring side) meet metal1 on opposite halves of the
# device, so that the two strips do not run side by side.
set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 3 l 0.15 nf 1 guard 0 \
    topc 0 botc 1 viadrn -50 viasrc +50]
set pfet [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 6 l 0.15 nf 1 guard 0 \
    topc 1 botc 0 viadrn +50 viasrc -50]

cellname create flarix_core
load flarix_core
snap internal

# MIM unit about its centre: m3 +-4.255 by +-3.525, top plate m4 from -3.86 to 2.40, bottom
# plate m4 stripe from 3.755 to 4.235
proc mim_unit {x y} { place $::mim $x $y }
# dummy: top plate tied to its own bottom plate stripe
proc dummy_top {x y} { rect m4 [expr {$x+2.3}] [expr {$y-0.5}] [expr {$x+3.8}] [expr {$y+0.5}] }

# Centre strip about y = 0
set y_unit -0.15
set y_pfet 3.6
set y_nfet -2.1
set y_ntap 7.85
set y_ptap -4.75
set y_vdd 9.1
set y_vss -5.8
# bus centres
foreach k {1 2 3 4 5 6} {
    set y_phb($k) [expr {9.7 + 0.8 * $k}]
    set y_ph($k) [expr {-6.4 - 0.8 * $k}]
}
# ring buses with a vss shield between neighbours
foreach p $places k {0 1 2 3 4 5} {
    set y_up($p) [expr {15.3 + 1.8 * $k}]
    set y_lo($p) [expr {-12.1 - 1.8 * $k}]
}
set shields {}
foreach k {0 1 2 3 4} { lappend shields [expr {16.2 + 1.8 * $k}] [expr {-13.0 - 1.8 * $k}] }
set y_sheet_top 25.8
set y_sheet_bot -22.6

# Ring columns: pairs of columns, p side then n side, typed so that each type spreads
# across the width. A top column c and the bottom column C-1-c hold the same net.
set left {}
set middle {}
set count {}
foreach {t n} $ring_units {
    set np [expr {($n + 2 * $rows - 1) / (2 * $rows)}]
    dict set count $t $np
    if {$np % 2} { lappend middle $t }
}
set half {}
foreach {t n} $ring_units { dict set half $t [expr {[dict get $count $t] / 2}] }
set total_half [tcl::mathop::+ {*}[dict values $half]]
set placed [dict create h 0 m 0 o 0]
for {set i 0} {$i < $total_half} {incr i} {
    # the type furthest behind its share goes next
    set best ""
    set best_lag -1e9
    foreach t {h m o} {
        set share [dict get $half $t]
        if {[dict get $placed $t] >= $share} continue
        set lag [expr {($i + 0.5) * $share / double($total_half) - [dict get $placed $t]}]
        if {$lag > $best_lag} { set best $t; set best_lag $lag }
    }
    lappend left $best
    dict incr placed $best
}
set pairs [concat $left $middle [lreverse $left]]
set npairs [llength $pairs]
set ncols [expr {2 * $npairs}]

# Fill of each column: equal shares, the spare units on the pairs nearest the centre
for {set c 0} {$c < $ncols} {incr c} { set fill_top($c) 0; set fill_bot($c) 0 }
foreach {t n} $ring_units {
    set js {}
    for {set j 0} {$j < $npairs} {incr j} {
        if {[lindex $pairs $j] eq $t} { lappend js [list $j [expr {abs($j - ($npairs - 1) / 2.0)}]] }
    }
    set js [lsort -real -index 1 $js]
    set np [llength $js]
    set base [expr {$n / (2 * $np)}]
    set spare [expr {$n % (2 * $np)}]
    foreach jd $js {
        set j [lindex $jd 0]
        set top $base
        set bot $base
        if {$spare > 0} { incr top; incr spare -1 }
        if {$spare > 0} { incr bot; incr spare -1 }
        # p side on top column 2j, n side on 2j+1, each repeated opposite about the centre
        set fill_top([expr {2 * $j}]) $top
        set fill_top([expr {2 * $j + 1}]) $top
        set fill_bot([expr {$ncols - 1 - 2 * $j}]) $bot
        set fill_bot([expr {$ncols - 2 - 2 * $j}]) $bot
        set net_top([expr {2 * $j}]) [lindex [dict get $nets $t] 0]
        set net_top([expr {2 * $j + 1}]) [lindex [dict get $nets $t] 1]
        set net_bot([expr {$ncols - 1 - 2 * $j}]) [lindex [dict get $nets $t] 0]
        set net_bot([expr {$ncols - 2 - 2 * $j}]) [lindex [dict get $nets $t] 1]
    }
}

# Array columns from x = 0, dummies one column beyond on each side
set array_w [expr {$ncols * $pitch_x}]
proc col_x {c} { return [expr {($c + 0.5) * $::pitch_x}] }
proc top_y {r} { return [expr {$::y_sheet_top + 3.525 + $r * $::pitch_y}] }
proc bot_y {r} { return [expr {$::y_sheet_bot - 3.525 - $r * $::pitch_y}] }

for {set c -1} {$c <= $ncols} {incr c} {
    set x [col_x $c]
    for {set r 0} {$r <= $rows} {incr r} {
        foreach side {top bot} {
            set y [${side}_y $r]
            mim_unit $x $y
            set active 0
            if {$c >= 0 && $c < $ncols && $r < [set fill_${side}($c)]} { set active 1 }
            if {!$active} { dummy_top $x $y }
        }
    }
    # bottom plate stripes joined into the frame
    set y1 [expr {[top_y 0] - 3.465}]
    set y2 [expr {[top_y $rows] + 5.0}]
    rect m4 [expr {$x + 3.755}] $y1 [expr {$x + 4.235}] $y2
    set y1 [expr {[bot_y $rows] - 5.0}]
    set y2 [expr {[bot_y 0] + 3.465}]
    rect m4 [expr {$x + 3.755}] $y1 [expr {$x + 4.235}] $y2
}
# one bottom-plate sheet per half
set sx1 [expr {-$pitch_x}]
set sx2 [expr {$array_w + $pitch_x}]
rect m3 $sx1 $y_sheet_top $sx2 [expr {[top_y $rows] + 3.525}]
rect m3 $sx1 [expr {[bot_y $rows] - 3.525}] $sx2 $y_sheet_bot

# Straps from each column's units to its bus
for {set c 0} {$c < $ncols} {incr c} {
    set x [col_x $c]
    set sx [expr {$x - 0.73}]
    if {$fill_top($c) > 0} {
        set net $net_top($c)
        rect m4 [expr {$sx - 0.5}] [expr {$y_up($net) - 0.3}] [expr {$sx + 0.5}] [expr {[top_y [expr {$fill_top($c) - 1}]] + 3.0}]
        via3 $sx $y_up($net)
    }
    if {$fill_bot($c) > 0} {
        set net $net_bot($c)
        rect m4 [expr {$sx - 0.5}] [expr {[bot_y [expr {$fill_bot($c) - 1}]] - 3.0}] [expr {$sx + 0.5}] [expr {$y_lo($net) + 0.3}]
        via3 $sx $y_lo($net)
    }
}

# Sampling slices spread along the strip: CS block, stack, six gates
set cs_cols [expr {($cs_units + 1) / 2}]
set cs_w [expr {$cs_cols * $pitch_x}]
set slice_w [expr {$cs_w + 2.6 + 5 * $gate_pitch + 3.0}]
set slice_pitch [expr {max($slice_w + 1.5, $array_w / 6.0)}]
set strip_x0 [expr {($array_w - 6 * $slice_pitch) / 2.0 + ($slice_pitch - $slice_w) / 2.0}]

for {set unit 0} {$unit < 6} {incr unit} {
    set xs [expr {$strip_x0 + $unit * $slice_pitch}]
    # CS block, two rows 8.3 um apart, so that a bar passes between the bottom plate stripes
    # and over no bottom plate
    set n 0
    for {set i 0} {$i < $cs_cols} {incr i} {
        set x [expr {$xs + ($i + 0.5) * $pitch_x}]
        foreach y {-4.15 4.15} {
            mim_unit $x $y
            if {$n < $cs_units} {
                # from the top plate to the bar only, since an odd count leaves a dummy above
                set reach [expr {$y < 0 ? -1.45 : 1.45}]
                rect m4 [expr {$x - 1.73}] [expr {min($reach, -0.25)}] [expr {$x + 0.27}] [expr {max($reach, 0.25)}]
            } else {
                dummy_top $x $y
            }
            incr n
        }
        # bottom plates to the vss bus, clear of the top plate
        via2 [expr {$x + 3.25}] $y_vss
    }
    rect m3 $xs -0.7 [expr {$xs + 1.0}] 0.7
    set xr [expr {$xs + $cs_w}]
    rect m4 [expr {$xs + 0.5 * $pitch_x - 1.73}] -0.25 [expr {$xr + 1.0}] 0.25
    m4_to_m2 [expr {$xr + 0.7}] $y_unit
    rect m2 [expr {$xr + 1.3}] [expr {$y_unit - 0.16}] [expr {$xr + 2.39}] [expr {$y_unit + 0.16}]
    via1 [expr {$xr + 2.2}] $y_unit
    set g0 [expr {$xr + 3.6}]
    set g5 [expr {$g0 + 5 * $gate_pitch}]
    rect m1 [expr {$xr + 2.04}] [expr {$y_unit - 0.15}] [expr {$g5 - 0.105}] [expr {$y_unit + 0.15}]

    # gates: unit side on the left, ring side on the right
    for {set g 0} {$g < 6} {incr g} {
        set x [expr {$g0 + $g * $gate_pitch}]
        set place [lindex $places $g]
        set k [expr {(($g - $unit) % 6 + 6) % 6 + 1}]
        # with one gate contact the generator moves the diffusion off the origin
        place $nfet $x [expr {$y_nfet - 0.155}]
        place $pfet $x [expr {$y_pfet + 0.18}]
        rect m1 [expr {$x - 0.335}] -0.75 [expr {$x - 0.105}] 0.75
        # pfet ring side up to the upper bus, gate to its complement line
        rect m1 [expr {$x + 0.105}] 6.25 [expr {$x + 0.97}] 6.6
        rect m1 [expr {$x + 0.65}] 6.25 [expr {$x + 0.97}] [expr {$y_up($place) + 0.2}]
        m1_to_m3 [expr {$x + 0.81}] $y_up($place)
        rect m1 [expr {$x - 0.16}] 6.85 [expr {$x + 0.16}] [expr {$y_phb($k) + 0.2}]
        via1 $x $y_phb($k)
        # nfet ring side down to the lower bus, gate to its phase line
        rect m1 [expr {$x + 0.105}] -3.6 [expr {$x + 0.97}] -3.25
        rect m1 [expr {$x + 0.65}] [expr {$y_lo($place) - 0.2}] [expr {$x + 0.97}] -3.25
        m1_to_m3 [expr {$x + 0.81}] $y_lo($place)
        rect m1 [expr {$x - 0.16}] [expr {$y_ph($k) - 0.2}] [expr {$x + 0.16}] -3.8
        via1 $x $y_ph($k)
    }

    # wells and taps, tied at both ends of the gate row
    set t1 [expr {$g0 - 1.5}]
    set t2 [expr {$g5 + 2.1}]
    rect nwell [expr {$t1 - 0.2}] 0.25 [expr {$t2 + 0.2}] 8.5
    rect nsd $t1 [expr {$y_ntap - 0.3}] $t2 [expr {$y_ntap + 0.3}]
    rect nsc [expr {$t1 + 0.2}] [expr {$y_ntap - 0.085}] [expr {$t2 - 0.2}] [expr {$y_ntap + 0.085}]
    rect li $t1 [expr {$y_ntap - 0.25}] $t2 [expr {$y_ntap + 0.25}]
    rect psd $t1 [expr {$y_ptap - 0.3}] $t2 [expr {$y_ptap + 0.3}]
    rect psc [expr {$t1 + 0.2}] [expr {$y_ptap - 0.085}] [expr {$t2 - 0.2}] [expr {$y_ptap + 0.085}]
    rect li $t1 [expr {$y_ptap - 0.25}] $t2 [expr {$y_ptap + 0.25}]
    foreach x [list [expr {$g0 - 1.2}] [expr {$g5 + 1.8}]] {
        mcon $x $y_ntap
        rect m1 [expr {$x - 0.16}] $y_ntap [expr {$x + 0.16}] $y_vdd
        via1 $x $y_vdd
        mcon $x $y_ptap
        rect m1 [expr {$x - 0.16}] $y_vss [expr {$x + 0.16}] $y_ptap
        via1 $x $y_vss
    }
}

# Strip ends: links between the two ring bus groups, the frame, and pin stubs
set strip_l [expr {min($strip_x0 - 1.0, -$pitch_x)}]
set strip_r [expr {max($strip_x0 + 5 * $slice_pitch + $slice_w + 1.0, $array_w + $pitch_x)}]
foreach p $places k {0 1 2 3 4 5} {
    foreach x [list [expr {$strip_l - 1.0 - 1.2 * $k}] [expr {$strip_r + 1.0 + 1.2 * $k}]] {
        rect m4 [expr {$x - 0.3}] $y_lo($p) [expr {$x + 0.3}] $y_up($p)
        via3 $x $y_up($p)
        via3 $x $y_lo($p)
    }
}
set frame_l [expr {$strip_l - 9.0}]
set frame_r [expr {$strip_r + 9.0}]
set frame_t [expr {[top_y $rows] + 5.0}]
set frame_b [expr {[bot_y $rows] - 5.0}]
rect m4 [expr {$frame_l - 2.0}] [expr {$frame_t - 2.0}] [expr {$frame_r + 2.0}] $frame_t
rect m4 [expr {$frame_l - 2.0}] $frame_b [expr {$frame_r + 2.0}] [expr {$frame_b + 2.0}]
rect m4 [expr {$frame_l - 2.0}] $frame_b $frame_l $frame_t
rect m4 $frame_r $frame_b [expr {$frame_r + 2.0}] $frame_t
m4_to_m2 [expr {$frame_l - 1.0}] $y_vss
m4_to_m2 [expr {$frame_r + 1.0}] $y_vss
foreach y $shields {
    rect m3 [expr {$frame_l - 2.0}] [expr {$y - 0.15}] [expr {$frame_r + 2.0}] [expr {$y + 0.15}]
    foreach x [list [expr {$frame_l - 1.0}] [expr {$frame_r + 1.0}]] {
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    }
}

set pin_l [expr {$frame_l - 5.0}]
set pin_r [expr {$frame_r + 5.0}]
foreach p $places {
    rect m3 $pin_l [expr {$y_up($p) - 0.3}] $pin_r [expr {$y_up($p) + 0.3}]
    rect m3 $pin_l [expr {$y_lo($p) - 0.3}] $pin_r [expr {$y_lo($p) + 0.3}]
}
foreach k {1 2 3 4 5 6} {
    rect m2 $pin_l [expr {$y_phb($k) - 0.2}] $pin_r [expr {$y_phb($k) + 0.2}]
    rect m2 $pin_l [expr {$y_ph($k) - 0.2}] $pin_r [expr {$y_ph($k) + 0.2}]
}
rect m2 $pin_l [expr {$y_vdd - 0.4}] $pin_r [expr {$y_vdd + 0.4}]
rect m2 $pin_l [expr {$y_vss - 0.4}] $pin_r [expr {$y_vss + 0.4}]

# Ports in the schematic's order, labelled on the left stubs
set ports {}
foreach p {hp hn outp outn} { lappend ports [list $p m3 $y_up($p)] }
foreach k {1 2 3 4 5 6} { lappend ports [list ph$k m2 $y_ph($k)] }
foreach k {1 2 3 4 5 6} { lappend ports [list ph${k}b m2 $y_phb($k)] }
lappend ports [list vdd m2 $y_vdd] [list vss m2 $y_vss]
set index 1
foreach port $ports {
    lassign $port name layer y
    box values [u $pin_l] [u [expr {$y - 0.1}]] [u [expr {$pin_l + 1.0}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
    incr index
}

# Report the placement
puts "columns $ncols, pairs [join $pairs {}], rows $rows"
foreach {side arr} {top fill_top bottom fill_bot} {
    set line "$side"
    for {set c 0} {$c < $ncols} {incr c} {
        append line " [set ${arr}($c)][set net_[string range $side 0 2]($c)]"
    }
    puts $line
}
# centroid of each ring net from the array's centre
set xc [expr {$array_w / 2.0}]
set yc [expr {([top_y 0] + [bot_y 0]) / 2.0}]
foreach net {hp mp outp hn mn outn} {
    set n 0; set sx 0.0; set sy 0.0
    for {set c 0} {$c < $ncols} {incr c} {
        foreach side {top bot} {
            if {[set net_${side}($c)] ne $net} continue
            for {set r 0} {$r < [set fill_${side}($c)]} {incr r} {
                incr n
                set sx [expr {$sx + [col_x $c] - $xc}]
                set sy [expr {$sy + [${side}_y $r] - $yc}]
            }
        }
    }
    puts [format "%-5s %3d units, centroid %+.2f %+.2f um" $net $n [expr {$sx / $n}] [expr {$sy / $n}]]
}
select top cell
set bb [box values]
puts [format "size %.2f by %.2f um" [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]]

file mkdir build/layout

gds write build/layout/flarix_core.gds
quit -noprompt
