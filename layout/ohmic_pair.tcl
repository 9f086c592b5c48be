# ohmic_pair layout

# Device table: name type W L units drain gate source bulk
# A MIM holds its top plate in the drain column and its bottom plate in the source column
set device_table {
    {XM1  pfet 20   2    16 outp inp  vs   vtop}
    {XM2  pfet 20   2    16 outn inn  vs   vtop}
    {XMT  pfet 20   2    32 vs   vb   vtop vtop}
    {XMD  pfet 20   2    32 vb   vb   vtop vtop}
    {XMR  pfet 20   2    16 nd   vcm  vtop vtop}
    {XMV  pfet 20   0.25 10 vtop ng   vdd  vdd}
    {XMPD pfet 2    8    1  vbp  vbp  vdd  vdd}
    {XMPL pfet 2    8    1  ng   vbp  vdd  vdd}
    {XMPB pfet 2    8    1  vbn  vbp  vdd  vdd}
    {XMC  nfet 8    1    1  ng   vbn  nd   vss}
    {XMB  nfet 8    1    1  vbn  vbn  nx   vss}
    {XMX  nfet 8    1    1  nx   nx   vss  vss}
    {XMK  nfet 8    1    1  vbp  vbn  np   vss}
    {XMS  nfet 1    4    1  vdd  vbp  vbn  vss}
    {XMN0 nfet 2    8    4  iref iref vss  vss}
    {XMNP nfet 2    8    1  np   iref vss  vss}
    {XMNF nfet 2    8    9  nd   iref vss  vss}
    {XMNB nfet 2    8    33 vb   iref vss  vss}
    {XCM  mim  40   40   1  ng   -    vtop -}
}
set cell_name ohmic_pair
set gds_path build/layout/ohmic_pair.gds

foreach entry $device_table {
    lassign $entry name type w l units drain gate source bulk
    dict set dev $name [dict create type $type w $w l $l units $units \
            drain $drain gate $gate source $source bulk $bulk]
}
proc dev_get {name key} {
    global dev
    return [dict get $dev $name $key]
}

# Drawing helpers
proc on_grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc to_um {v} {
    return [format "%.3fum" [on_grid $v]]
}

proc draw_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [to_um $x1] [to_um $y1] [to_um $x2] [to_um $y2]
    paint $layer
}

proc draw_square {layer x y half} {
    draw_rect $layer [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
}

proc draw_via1 {x y} {
    draw_square m1 $x $y 0.16
    draw_square m2 $x $y 0.16
    draw_square via1 $x $y 0.13
}

proc draw_via2 {x y} {
    draw_square m2 $x $y 0.185
    draw_square m3 $x $y 0.2
    draw_square via2 $x $y 0.14
}

proc draw_via12 {x y} {
    draw_via1 $x $y
    draw_via2 $x $y
}

proc draw_via3 {x y} {
    draw_square m3 $x $y 0.3
    draw_square m4 $x $y 0.3
    draw_square via3 $x $y 0.16
}

# Vertical m1 line from a terminal to a track, with the via on the track
proc draw_stub {x y_from y_to {half 0.115}} {
    set y_end [expr {$y_to > $y_from ? $y_to + 0.16 : $y_to - 0.16}]
    draw_rect m1 [expr {$x - $half}] $y_from [expr {$x + $half}] $y_end
    draw_via1 $x $y_to
}

# Tap bar with contacts and li/m1 along its long axis
proc tap_bar {diff contact x1 y1 x2 y2 {inset 0.3}} {
    draw_rect $diff $x1 $y1 $x2 $y2
    draw_rect li $x1 $y1 $x2 $y2
    draw_rect m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        set cx1 [expr {$x1 + $inset}]
        set cx2 [expr {$x2 - $inset}]
        draw_rect $contact $cx1 [expr {$yc - 0.085}] $cx2 [expr {$yc + 0.085}]
        draw_rect mcon $cx1 [expr {$yc - 0.085}] $cx2 [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        set cy1 [expr {$y1 + $inset}]
        set cy2 [expr {$y2 - $inset}]
        draw_rect $contact [expr {$xc - 0.085}] $cy1 [expr {$xc + 0.085}] $cy2
        draw_rect mcon [expr {$xc - 0.085}] $cy1 [expr {$xc + 0.085}] $cy2
    }
}

# Closed tap ring; x1..y2 is the outer edge
proc tap_ring {diff contact x1 y1 x2 y2 width} {
    set ix1 [expr {$x1 + $width}]
    set ix2 [expr {$x2 - $width}]
    set iy1 [expr {$y1 + $width}]
    set iy2 [expr {$y2 - $width}]
    tap_bar $diff $contact $x1 $y1 $ix1 $y2
    tap_bar $diff $contact $ix2 $y1 $x2 $y2
    tap_bar $diff $contact $x1 $y1 $x2 $iy1 [expr {$width + 0.3}]
    tap_bar $diff $contact $x1 $iy2 $x2 $y2 [expr {$width + 0.3}]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [to_um $x1] [to_um $y1] [to_um $x2] [to_um $y2]
    label $name c $layer
    port make $index
}

# Device cells from the kit generators
set rules [dict create pfet [dict create model sky130_fd_pr__pfet_01v8 \
        gtype pfet poly_cont 0.32] \
        nfet [dict create model sky130_fd_pr__nfet_01v8 \
        gtype nfet poly_cont 0.275]]

proc make_device {type w l nf args} {
    global rules cell_name
    set model [dict get $rules $type model]
    set params [dict create w $w l $l m 1 nf $nf guard 0 topc 1 botc 0 \
            full_metal 0]
    foreach {key value} $args {dict set params $key $value}
    box values 0 0 0 0
    set inst [magic::gencell_create $model sky130 $params]
    set cell [instance list celldef $inst]
    select cell $inst
    delete

    # Measure the gate area inside the new cell
    load $cell
    select top cell
    select area [dict get $rules $type gtype]
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    load $cell_name
    set scale 0.005
    return [dict create cell $cell type $type w $w l $l nf $nf \
            gx1 [expr {$gx1 * $scale}] gy1 [expr {$gy1 * $scale}] \
            gx2 [expr {$gx2 * $scale}] gy2 [expr {$gy2 * $scale}] \
            dx [expr {$l + 0.29}] sd [expr {$l / 2.0 + 0.145}] \
            poly_cont [dict get $rules $type poly_cont]]
}

# MIM capacitor cell from the kit generator, measured by its capm
proc make_capacitor {w l} {
    global cell_name
    # The generator clamps w and l to wmax and lmax, which default to 30 um
    set params [dict create w $w l $l wmax $w lmax $l nx 1 ny 1]
    box values 0 0 0 0
    set inst [magic::gencell_create sky130_fd_pr__cap_mim_m3_1 sky130 $params]
    set cell [instance list celldef $inst]
    select cell $inst
    delete
    load $cell
    select top cell
    select area mimcap
    lassign [select bbox] cx1 cy1 cx2 cy2
    select clear
    load $cell_name
    set scale 0.005
    return [dict create cell $cell cx1 [expr {$cx1 * $scale}] cy1 [expr {$cy1 * $scale}] \
            cx2 [expr {$cx2 * $scale}] cy2 [expr {$cy2 * $scale}]]
}

# Place a capacitor so that its capm top-left corner lands on x_left y_top;
# returns the capm box in the top cell
proc place_capacitor {info x_left y_top} {
    set ox [expr {$x_left - [dict get $info cx1]}]
    set oy [expr {$y_top - [dict get $info cy2]}]
    box values 0 0 0 0
    getcell [dict get $info cell] 0 child 0 0 parent [to_um $ox] [to_um $oy]
    return [list $x_left [expr {$oy + [dict get $info cy1]}] \
            [expr {$ox + [dict get $info cx2]}] $y_top]
}

# Place a device so that its diffusion top-left corner (orientation 0)
# lands on x_left y_top; returns the terminal geometry in the top cell
proc place_device {info x_left y_top {orient 0}} {
    set ox [expr {$x_left - [dict get $info gx1]}]
    set oy [expr {$y_top - [dict get $info gy2]}]
    box values 0 0 0 0
    getcell [dict get $info cell] $orient child 0 0 parent [to_um $ox] [to_um $oy]
    set l [dict get $info l]
    set dx [dict get $info dx]
    set nf [dict get $info nf]
    set fingers {}
    set strips {}
    for {set f 0} {$f < $nf} {incr f} {
        lappend fingers [expr {$x_left + $l / 2.0 + $f * $dx}]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [expr {$x_left - 0.145 + $j * $dx}]
    }
    set yb [expr {$y_top - [dict get $info w]}]
    set pc [expr {$y_top + [dict get $info poly_cont]}]
    return [dict create fingers $fingers strips $strips yt $y_top yb $yb \
            patch $pc patch_half [expr {$l / 2.0 - 0.02}]]
}

puts "ohmic_pair: creating cell"
cellname create $cell_name
load $cell_name
drc off
units internal
snap internal

# Core array pattern
foreach name {XM1 XM2 XMT XMD XMR} {
    if {[dev_get $name w] != [dev_get XM1 w] || [dev_get $name l] != [dev_get XM1 l]} {
        error "core devices must share one unit size"
    }
}
foreach name {XM1 XM2 XMT XMD XMR} {
    if {[dev_get $name units] % 4 != 0} {
        error "$name: core unit count must be a multiple of 4"
    }
}

# Spread the half-row units evenly (largest remainder first)
set core_names {XMT XMD XM1 XM2 XMR}
set half_counts [dict create]
set half_total 0
foreach name $core_names {
    dict set half_counts $name [expr {[dev_get $name units] / 4}]
    incr half_total [dict get $half_counts $name]
}
set placed [dict create]
foreach name $core_names {dict set placed $name 0}
set half_row {}
for {set p 0} {$p < $half_total} {incr p} {
    set best ""
    set best_lag -1e9
    foreach name $core_names {
        set target [expr {double([dict get $half_counts $name]) * ($p + 1) / $half_total}]
        set lag [expr {$target - [dict get $placed $name]}]
        if {$lag > $best_lag + 1e-9} {
            set best $name
            set best_lag $lag
        }
    }
    lappend half_row $best
    dict incr placed $best
}
set row0 [concat DUMMY $half_row [lreverse $half_row] DUMMY]
set row1 {}
foreach name $row0 {
    lappend row1 [string map {XM1 XM2 XM2 XM1} $name]
}
set columns [llength $row0]
puts "ohmic_pair: core rows of $columns columns"
puts "  row 1: [string map {XM1 A XM2 B XMT T XMD D XMR R DUMMY x} $row1]"
puts "  row 0: [string map {XM1 A XM2 B XMT T XMD D XMR R DUMMY x} $row0]"

# Core geometry
set unit [make_device pfet [dev_get XM1 w] [dev_get XM1 l] 1]
set core_w [dev_get XM1 w]
set core_l [dev_get XM1 l]
set pitch [on_grid [expr {$core_l + 0.58 + 0.32}]]
set sd [dict get $unit sd]
set ph [expr {$core_l / 2.0 - 0.02}]
if {$ph < 0.5} {
    error "core gate length too short for split gate stubs"
}
set channel_half 1.995
set yt0 [expr {-($channel_half + 0.32 + 0.115)}]
set yb0 [expr {$yt0 - $core_w}]
set patch0 [expr {$yt0 + 0.32}]
set x_first [expr {-($columns - 1) / 2.0 * $pitch}]

# Gate tracks in the centre channel
set gate_track0 [dict create inp -1.4 vb -0.6 vcm 0 inn 1.4]
set gate_track1 [dict create inp -1.4 vcm 0 vb 0.6 inn 1.4]

# Source and drain tracks over each row, bottom to top in row 0
set sd_nets {vtop vs outp outn vb nd}
set track0 [dict create]
set track1 [dict create]
set i 0
foreach net $sd_nets {
    set y [on_grid [expr {$yb0 + ($i + 0.5) * $core_w / [llength $sd_nets]}]]
    dict set track0 $net $y
    dict set track1 [string map {outp outn outn outp} $net] [expr {-$y}]
    incr i
}

# Core units and their vias
puts "ohmic_pair: placing core units"
set half_gap 0.16
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$x_first + $c * $pitch}]
    foreach row {0 1} {
        set name [lindex [set row$row] $c]
        if {$row == 0} {
            place_device $unit [expr {$x - $core_l / 2.0}] $yt0 0
            set drain_x [expr {$x - $sd}]
            set source_x [expr {$x + $sd}]
            set sign 1
            set tracks $track0
            set gates $gate_track0
        } else {
            # The 180 degree copy keeps the array point symmetric
            box values 0 0 0 0
            set ox [expr {$x + [dict get $unit gx1] + $core_l / 2.0}]
            set oy [expr {-$yt0 + [dict get $unit gy2]}]
            getcell [dict get $unit cell] 180 child 0 0 parent [to_um $ox] [to_um $oy]
            set drain_x [expr {$x + $sd}]
            set source_x [expr {$x - $sd}]
            set sign -1
            set tracks $track1
            set gates $gate_track1
        }
        set patch_low [expr {$sign * ($patch0 - 0.115)}]
        if {$name eq "DUMMY"} {
            draw_rect m1 [expr {$x - $sd - 0.115}] [expr {$sign * ($yt0 - 0.1)}] \
                    [expr {$x + $sd + 0.115}] [expr {$sign * ($patch0 + 0.115)}]
            draw_via1 $drain_x [dict get $tracks vtop]
            draw_via1 $source_x [dict get $tracks vtop]
            continue
        }
        draw_via1 $drain_x [dict get $tracks [dev_get $name drain]]
        draw_via1 $source_x [dict get $tracks [dev_get $name source]]
        set gate_net [dev_get $name gate]
        if {$row == 0} {
            set sx1 [expr {$x - $ph}]
            set sx2 [expr {$x - $ph + 0.32}]
        } else {
            set sx1 [expr {$x + $ph - 0.32}]
            set sx2 [expr {$x + $ph}]
        }
        set sx [expr {($sx1 + $sx2) / 2.0}]
        set ty [dict get $gates $gate_net]
        draw_rect m1 $sx1 $patch_low $sx2 [expr {$ty + $sign * 0.16}]
        draw_via1 $sx $ty
    }
}

# Core tracks
set track_x2 [expr {-$x_first + $sd + 0.3}]
set track_x1 [expr {-$track_x2}]
set ring_width 0.8
set ring_gap 1.0
set ring_x2 [expr {-$x_first + $core_l / 2.0 + 0.29 + $ring_gap + $ring_width}]
set ring_y2 [expr {-$yb0 + $ring_gap + $ring_width}]
set ring_mid [expr {$ring_x2 - $ring_width / 2.0}]
foreach tracks [list $track0 $track1] {
    dict for {net y} $tracks {
        if {$net eq "vtop"} {
            draw_rect m2 [expr {-$ring_mid - 0.16}] [expr {$y - 0.25}] \
                    [expr {$ring_mid + 0.16}] [expr {$y + 0.25}]
            draw_via1 [expr {-$ring_mid}] $y
            draw_via1 $ring_mid $y
        } else {
            draw_rect m2 $track_x1 [expr {$y - 0.25}] $track_x2 [expr {$y + 0.25}]
        }
    }
}
foreach y [lsort -real -unique [concat [dict values $gate_track0] [dict values $gate_track1]]] {
    draw_rect m2 $track_x1 [expr {$y - 0.2}] $track_x2 [expr {$y + 0.2}]
}

# Core n-well and its vtop guard ring
puts "ohmic_pair: core guard ring"
draw_rect nwell [expr {-$ring_x2 - 0.4}] [expr {-$ring_y2 - 0.4}] \
        [expr {$ring_x2 + 0.4}] [expr {$ring_y2 + 0.4}]
tap_ring nsd nsc [expr {-$ring_x2}] [expr {-$ring_y2}] $ring_x2 $ring_y2 $ring_width
set core_ring_low [expr {-$ring_y2 + $ring_width / 2.0}]

# Add a well tap along the centre channel; rows are too tall for the ring alone (LU.3)
set ring_inner [expr {$ring_x2 - $ring_width}]
draw_rect nsd [expr {-$ring_inner}] -0.205 $ring_inner 0.205
draw_rect nsc [expr {-$ring_inner + 0.3}] -0.085 [expr {$ring_inner - 0.3}] 0.085
draw_rect li [expr {-$ring_mid}] -0.1 $ring_mid 0.1

# Outer p-tap ring limits
set outer_x1 [expr {-$ring_x2 - 0.4 - 0.4 - $ring_width}]
set outer_x2 [expr {-$outer_x1}]
set outer_y2 [expr {$ring_y2 + 0.4 + 0.5 + $ring_width}]
set inner_x1 [expr {$outer_x1 + $ring_width}]
set inner_x2 [expr {$outer_x2 - $ring_width}]

# Substrate tap bar under the core
set bar1_y2 [expr {-$ring_y2 - 0.4 - 0.7}]
set bar1_y1 [expr {$bar1_y2 - $ring_width}]
tap_bar psd psc $inner_x1 $bar1_y1 $inner_x2 $bar1_y2

# Bias channel tracks
set bias_nets {np nd nx vbp vbn ng}
set bias_track [dict create]
set y [expr {$bar1_y1 - 0.9}]
foreach net $bias_nets {
    dict set bias_track $net [on_grid $y]
    set y [expr {$y - 0.8}]
}
set bias_span [dict create]
proc bias_pin {net x} {
    global bias_span
    if {[dict exists $bias_span $net]} {
        lassign [dict get $bias_span $net] x1 x2
        if {$x < $x1} {set x1 $x}
        if {$x > $x2} {set x2 $x}
        dict set bias_span $net [list $x1 $x2]
    } else {
        dict set bias_span $net [list $x $x]
    }
}
set bias_top [expr {[dict get $bias_track ng] - 0.5}]
set row_a_top [on_grid [expr {$bias_top - 0.5}]]

# Trunk columns of the mirror nets
set iref_x [expr {2.5 * $pitch}]
set vb_x [expr {4.5 * $pitch}]
set nd_x [expr {0.5 * $pitch}]

# Rail driver XMV, rotated so that its width runs along x
puts "ohmic_pair: rail driver and pFET bias"
set mv_w [dev_get XMV w]
set mv_l [dev_get XMV l]
set mv_nf [dev_get XMV units]
set mv [make_device pfet $mv_w $mv_l $mv_nf botc 1]
set mv_dx [dict get $mv dx]
set mv_half_h [expr {(($mv_nf - 1) * $mv_dx + $mv_l + 0.58) / 2.0}]
set mv_cx [expr {$inner_x1 + 0.4 + 0.6 + 0.485 + $mv_w / 2.0}]
set mv_cy [expr {$row_a_top - 0.1 - $mv_half_h}]
set mv_oy [expr {-([dict get $mv gy1] + [dict get $mv gy2]) / 2.0}]
box values 0 0 0 0
getcell [dict get $mv cell] 90 child 0 0 parent [to_um [expr {$mv_cx + $mv_oy}]] [to_um $mv_cy]
set mv_strips {}
for {set j 0} {$j <= $mv_nf} {incr j} {
    lappend mv_strips [expr {$mv_cy + ($j - $mv_nf / 2.0) * $mv_dx}]
}
set mv_x1 [expr {$mv_cx - $mv_w / 2.0}]
set mv_x2 [expr {$mv_cx + $mv_w / 2.0}]
set mv_y1 [expr {[lindex $mv_strips 0] - 0.3}]
set mv_y2 [expr {[lindex $mv_strips end] + 0.3}]

# Gate bars at both ends of the rotated fingers
foreach bx [list [expr {$mv_x1 - 0.32}] [expr {$mv_x2 + 0.32}]] {
    draw_rect m1 [expr {$bx - 0.115}] [expr {$mv_y1 + 0.1}] [expr {$bx + 0.115}] \
            [expr {[dict get $bias_track ng] + 0.16}]
    draw_via1 $bx [dict get $bias_track ng]
    bias_pin ng $bx
}

# Supply well with its vdd tap
set well_x1 [expr {$inner_x1 + 0.4}]
set ntap_y2 [expr {$mv_y1 - 0.45}]
set ntap_y1 [expr {$ntap_y2 - $ring_width}]

# Vertical m2 lines over the driver: vdd and vtop in turn
set line_count 8
set line_pitch [expr {$mv_w / $line_count}]
set vtop_bar_y [expr {[lindex $mv_strips end] + 0.5}]
for {set i 0} {$i < $line_count} {incr i} {
    set lx [expr {$mv_x1 + ($i + 0.5) * $line_pitch}]
    if {$i % 2 == 0} {
        draw_rect m2 [expr {$lx - 0.2}] [expr {($ntap_y1 + $ntap_y2) / 2.0 - 0.16}] \
                [expr {$lx + 0.2}] [expr {[lindex $mv_strips end] + 0.16}]
        draw_via1 $lx [expr {($ntap_y1 + $ntap_y2) / 2.0}]
        set parity 0
    } else {
        draw_rect m2 [expr {$lx - 0.2}] [expr {[lindex $mv_strips 1] - 0.16}] \
                [expr {$lx + 0.2}] [expr {$vtop_bar_y + 0.185}]
        draw_via2 $lx $vtop_bar_y
        set parity 1
    }
    for {set j $parity} {$j <= $mv_nf} {incr j 2} {
        draw_via1 $lx [lindex $mv_strips $j]
    }
}
set vtop_x1 [expr {$mv_x1 + 1.5 * $line_pitch}]
set vtop_x2 [expr {$mv_x1 + ($line_count - 0.5) * $line_pitch}]
draw_rect m3 [expr {$vtop_x1 - 0.3}] [expr {$vtop_bar_y - 0.3}] \
        [expr {$vtop_x2 + 0.3}] [expr {$vtop_bar_y + 0.3}]

# Risers from the driver to the core ring
for {set i 1} {$i < $line_count} {incr i 4} {
    set lx [expr {$mv_x1 + ($i + 0.5) * $line_pitch}]
    draw_rect m3 [expr {$lx - 0.3}] $vtop_bar_y [expr {$lx + 0.3}] [expr {$core_ring_low + 0.2}]
    draw_via12 $lx $core_ring_low
}

# pFET bias row: dummy, XMPL, XMPD, XMPB, dummy
set pb_w [dev_get XMPD w]
set pb_l [dev_get XMPD l]
set pbias [make_device pfet $pb_w $pb_l 1 polycov 50 viagate 50]
set pb_pitch [expr {$pb_l + 0.58 + 0.3}]
set pb_x [expr {$mv_x2 + 0.32 + 0.165 + 0.6}]
set pb_row {DUMMY XMPL XMPD XMPB DUMMY}
foreach name $pb_row {
    set t [place_device $pbias $pb_x $row_a_top]
    set fx [lindex [dict get $t fingers] 0]
    lassign [dict get $t strips] west east
    set yt [dict get $t yt]
    set yb [dict get $t yb]
    if {$name eq "DUMMY"} {
        draw_rect m1 [expr {$west - 0.115}] [expr {$yt - 0.1}] [expr {$east + 0.115}] \
                [expr {[dict get $t patch] + 0.115}]
        draw_rect m1 [expr {$west - 0.115}] $ntap_y2 [expr {$west + 0.115}] $yb
    } else {
        foreach {net x} [list [dev_get $name drain] $west [dev_get $name gate] $fx] {
            draw_stub $x $yt [dict get $bias_track $net] [expr {$x == $fx ? 0.16 : 0.115}]
            bias_pin $net $x
        }
    }
    draw_rect m1 [expr {$east - 0.115}] $ntap_y2 [expr {$east + 0.115}] $yb
    set pb_x [expr {$pb_x + $pb_pitch}]
}
set well_x2 [expr {$pb_x - 0.3 + 0.4}]
draw_rect nwell $well_x1 [expr {$ntap_y1 - 0.4}] $well_x2 [expr {$bias_top + 0.2}]
tap_bar nsd nsc [expr {$well_x1 + 0.4}] $ntap_y1 [expr {$well_x2 - 0.4}] $ntap_y2
set vdd_tap [list [expr {$well_x1 + 0.4}] $ntap_y1 [expr {$well_x2 - 0.4}] $ntap_y2]

# Folded stage nFETs
puts "ohmic_pair: folded stage and compensation"
set stage_row {XMS XMC XMB XMK XMX}
set stage_w 0
foreach name $stage_row {
    set stage_w [expr {max($stage_w, [dev_get $name w])}]
}
set bar2_y2 [expr {$row_a_top - $stage_w - 1.0}]
set bar2_y1 [expr {$bar2_y2 - $ring_width}]
set nx_x [expr {$well_x2 + 1.2}]
foreach name $stage_row {
    set info [make_device nfet [dev_get $name w] [dev_get $name l] 1 polycov 50 viagate 50]
    set t [place_device $info [expr {$nx_x + 0.29}] $row_a_top]
    lassign [dict get $t strips] west east
    set fx [lindex [dict get $t fingers] 0]
    foreach {net x} [list [dev_get $name drain] $west [dev_get $name gate] $fx \
            [dev_get $name source] $east] {
        if {$net eq "vss"} {
            draw_rect m1 [expr {$x - 0.115}] $bar2_y2 [expr {$x + 0.115}] [dict get $t yb]
        } elseif {$net eq "vdd"} {
            # Only the first device of the row can reach the supply tap on m1
            if {$name ne [lindex $stage_row 0]} {
                error "$name: a vdd terminal must be on the first stage device"
            }
            lassign $vdd_tap tap_x1 tap_y1 tap_x2 tap_y2
            draw_rect m1 [expr {$tap_x2 - 0.3}] $tap_y1 [expr {$x + 0.115}] $tap_y2
            draw_rect m1 [expr {$x - 0.115}] $tap_y1 [expr {$x + 0.115}] [dict get $t yb]
        } else {
            draw_stub $x [dict get $t yt] [dict get $bias_track $net] [expr {$x == $fx ? 0.16 : 0.115}]
            bias_pin $net $x
        }
    }
    set nx_x [expr {$nx_x + [dev_get $name l] + 0.58 + 1.4}]
}

# Compensation capacitor XCM under the core ring, right of the vb trunk
if {[dev_get XCM source] ne "vtop"} {
    error "XCM: the bottom plate is drawn on the vtop ring"
}
set capacitor [make_capacitor [dev_get XCM w] [dev_get XCM l]]
lassign [place_capacitor $capacitor [expr {$vb_x + 4.0}] [expr {$core_ring_low - 1.0}]] \
        capacitor_x1 capacitor_y1 capacitor_x2 capacitor_y2

# Tie the bottom plate to the core ring
draw_rect m3 [expr {$capacitor_x1 - 0.2}] [expr {$capacitor_y2 + 0.1}] \
        [expr {$capacitor_x2 + 0.2}] [expr {$core_ring_low + 0.3}]
for {set x [expr {$capacitor_x1 + 1.0}]} {$x < $capacitor_x2} {set x [expr {$x + 2.0}]} {
    draw_via12 $x $core_ring_low
}

# Bring the top plate to its bias track
set capacitor_net [dev_get XCM drain]
set capacitor_tap_x [expr {$capacitor_x1 - 2.5}]
set capacitor_tap_y [dict get $bias_track $capacitor_net]
draw_rect m4 [expr {$capacitor_tap_x - 0.3}] [expr {$capacitor_tap_y - 0.5}] \
        [expr {$capacitor_x1 + 2.0}] [expr {$capacitor_tap_y + 0.5}]
draw_via3 $capacitor_tap_x $capacitor_tap_y
draw_via2 $capacitor_tap_x $capacitor_tap_y
bias_pin $capacitor_net $capacitor_tap_x

tap_bar psd psc $inner_x1 $bar2_y1 $inner_x2 $bar2_y2

# nFET mirror pattern
puts "ohmic_pair: nFET mirror"
if {[dev_get XMN0 units] % 2 != 0} {
    error "XMN0: mirror units come in pairs on a shared drain"
}
if {[dev_get XMNP units] != 1} {
    error "XMNP: drawn as one finger at a row end"
}
set pairs_per_row 6
set n0_pairs [expr {[dev_get XMN0 units] / 2}]
set nf_pairs [expr {[dev_get XMNF units] / 2}]
set nb_pairs [expr {[dev_get XMNB units] / 2}]
set total_pairs [expr {$n0_pairs + $nf_pairs + $nb_pairs}]
set single_count [expr {1 + [dev_get XMNF units] % 2 + [dev_get XMNB units] % 2}]
set row_fingers [expr {2 * $pairs_per_row}]
set mirror_rows [expr {(2 * $total_pairs + $single_count + $row_fingers - 1) / $row_fingers}]
if {$mirror_rows < 2} {
    error "mirror: the singles need a first and a last row"
}
set last [expr {$mirror_rows - 1}]
set row_sizes [lrepeat $last $pairs_per_row]
lappend row_sizes [expr {$total_pairs - $last * $pairs_per_row}]
if {[lindex $row_sizes end] < $nf_pairs} {
    error "mirror: the last row has no room for XMNF"
}

# Singles at row ends: XMNB on the first row, XMNP and XMNF on the last
set row_ends [lrepeat $mirror_rows {{} {}}]
if {[dev_get XMNB units] % 2 != 0} {
    lset row_ends 0 0 XMNB
}
lset row_ends $last 0 XMNP
if {[dev_get XMNF units] % 2 != 0} {
    lset row_ends $last 1 XMNF
}

# Reference pairs go to the centre of the middle rows, XMNF to the last row;
# an even row has two centre pairs, and the rows take them in turn
set grid {}
for {set r 0} {$r < $mirror_rows} {incr r} {
    lappend grid [lrepeat [lindex $row_sizes $r] XMNB]
}
set order {}
set mid [expr {($mirror_rows - 1) / 2}]
for {set k 0} {$k < $mirror_rows} {incr k} {
    set r [expr {$mid + (($k % 2) ? ($k + 1) / 2 : -$k / 2)}]
    if {$r >= 0 && $r < $last} {lappend order $r}
}
set k 0
foreach r $order {
    if {$k >= $n0_pairs} break
    lset grid $r [expr {([lindex $row_sizes $r] - 1 + $k % 2) / 2}] XMN0
    incr k
}
if {$k < $n0_pairs} {
    error "XMN0: no room at the mirror centre"
}
set nf_pairs_start [expr {([lindex $row_sizes $last] - $nf_pairs) / 2}]
for {set k 0} {$k < $nf_pairs} {incr k} {
    lset grid $last [expr {$nf_pairs_start + $k}] XMNF
}

# Mirror rows: shared dummies at the row ends that are sources
set mirror_pitch 6.0
set mirror_yt [expr {$bar2_y1 - 1.0}]
set mirror_track_nets [dict create vb 0.5 iref 1.3 nd 1.3 np 1.3]
set mirror_trunks [dict create vb [list [expr {-$vb_x}] $vb_x] \
        iref [list [expr {-$iref_x}] $iref_x] nd [list [expr {-$nd_x}] $nd_x]]
set mirror_w [dev_get XMNB w]
set mirror_l [dev_get XMNB l]
set mirror_dx [expr {$mirror_l + 0.29}]
set mirror_track_ys [dict create vb {} iref {} nd {} np {}]
set bus_ys {}
set dummy [make_device nfet $mirror_w $mirror_l 1]
for {set r 0} {$r < $mirror_rows} {incr r} {
    lassign [lindex $row_ends $r] left_single right_single
    if {$left_single eq ""} {
        set strip_nets {vss vss}
        set gate_nets {vss}
    } else {
        set strip_nets [list [dev_get $left_single drain] vss]
        set gate_nets [list [dev_get $left_single gate]]
    }
    foreach name [lindex $grid $r] {
        lappend gate_nets [dev_get $name gate] [dev_get $name gate]
        lappend strip_nets [dev_get $name drain] vss
    }
    if {$right_single eq ""} {
        lappend gate_nets vss
        lappend strip_nets vss
    } else {
        lappend gate_nets [dev_get $right_single gate]
        lappend strip_nets [dev_get $right_single drain]
    }
    set nf [llength $gate_nets]
    if {[llength $strip_nets] != $nf + 1} {
        error "mirror row $r: strip and finger counts disagree"
    }
    set info [make_device nfet $mirror_w $mirror_l $nf]
    set row_width [expr {($nf - 1) * $mirror_dx + $mirror_l + 0.58}]
    set dummy_width [expr {$mirror_l + 0.58 + 0.3}]
    set dummy_offsets {}
    set left_width 0
    if {$left_single ne ""} {
        lappend dummy_offsets [expr {-$dummy_width}]
        set left_width $dummy_width
    }
    if {$right_single ne ""} {
        lappend dummy_offsets [expr {$row_width + 0.3}]
    }
    set full_width [expr {$row_width + [llength $dummy_offsets] * $dummy_width}]
    set x_left [expr {-$full_width / 2.0 + $left_width + 0.29}]
    set yt [expr {$mirror_yt - $r * $mirror_pitch}]
    set t [place_device $info $x_left $yt]
    set strips [dict get $t strips]
    set fingers [dict get $t fingers]
    set yb [dict get $t yb]
    set pc [dict get $t patch]
    set mph [dict get $t patch_half]
    set tap_y2 [expr {$yb - 1.8}]
    set tap_y1 [expr {$tap_y2 - $ring_width}]

    # Separate dummies where a row end is a drain
    foreach offset $dummy_offsets {
        set d [place_device $dummy [expr {$x_left + $offset}] $yt]
        lassign [dict get $d strips] west east
        draw_rect m1 [expr {$west - 0.115}] [expr {$yt - 0.1}] [expr {$east + 0.115}] [expr {$pc + 0.115}]
        foreach s [list $west $east] {
            draw_rect m1 [expr {$s - 0.115}] $tap_y2 [expr {$s + 0.115}] $yb
        }
    }

    # Gate bus over the mirror fingers, dummy gates tied to their outer strip
    set first [lsearch -not -exact $gate_nets vss]
    set final [expr {[llength $gate_nets] - 1 - [lsearch -not -exact [lreverse $gate_nets] vss]}]
    if {[lsearch -exact [lrange $gate_nets $first $final] vss] >= 0} {
        error "mirror row $r: dummy inside the row"
    }
    draw_rect m1 [expr {[lindex $fingers $first] - $mph}] [expr {$pc - 0.115}] \
            [expr {[lindex $fingers $final] + $mph}] [expr {$pc + 0.285}]
    foreach {f s} [list 0 0 [expr {$nf - 1}] $nf] {
        if {[lindex $gate_nets $f] ne "vss"} continue
        set sx [lindex $strips $s]
        set fx [lindex $fingers $f]
        draw_rect m1 [expr {$sx - 0.115}] [expr {$yt - 0.1}] [expr {$sx + 0.115}] [expr {$pc + 0.115}]
        draw_rect m1 [expr {min($sx, $fx - $mph)}] [expr {$pc - 0.115}] \
                [expr {max($sx, $fx + $mph)}] [expr {$pc + 0.115}]
    }
    foreach x [dict get $mirror_trunks iref] {
        draw_via12 $x [expr {$pc + 0.085}]
    }
    lappend bus_ys [expr {$pc + 0.085}]

    # Strips: sources to the tap bar, drains to their tracks
    set row_nets {}
    for {set j 0} {$j <= $nf} {incr j} {
        set s [lindex $strips $j]
        set net [lindex $strip_nets $j]
        if {$net eq "vss"} {
            draw_rect m1 [expr {$s - 0.115}] $tap_y2 [expr {$s + 0.115}] $yb
        } else {
            draw_stub $s $yb [expr {$yb - [dict get $mirror_track_nets $net]}]
            dict lappend row_nets $net $s
        }
    }
    set used {}
    dict for {net xs} $row_nets {
        set ty [expr {$yb - [dict get $mirror_track_nets $net]}]
        if {$net eq "np"} {
            set np_x [expr {[tcl::mathfunc::max {*}$xs] + 1.6}]
            dict set mirror_trunks np [list $np_x]
        }
        set trunks [dict get $mirror_trunks $net]
        set x1 [expr {min([tcl::mathfunc::min {*}$xs], [tcl::mathfunc::min {*}$trunks]) - 0.3}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs], [tcl::mathfunc::max {*}$trunks]) + 0.3}]
        foreach span $used {
            lassign $span uy ux1 ux2
            if {$uy == $ty && $x1 < $ux2 + 0.3 && $x2 > $ux1 - 0.3} {
                error "mirror row $r: $net track overlaps another"
            }
        }
        lappend used [list $ty $x1 $x2]
        draw_rect m2 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
        foreach x $trunks {draw_via2 $x $ty}
        dict lappend mirror_track_ys $net $ty
    }
    if {$r < $last} {
        tap_bar psd psc $inner_x1 $tap_y1 $inner_x2 $tap_y2
    } else {
        set outer_y1 $tap_y1
    }
}

# Outer p-tap ring
puts "ohmic_pair: outer guard ring"
if {$capacitor_y1 - 0.2 < $outer_y1} {
    error "XCM: the capacitor runs past the outer ring"
}
tap_ring psd psc $outer_x1 $outer_y1 $outer_x2 $outer_y2 $ring_width

# Bias channel tracks
dict for {net span} $bias_span {
    lassign $span x1 x2
    if {[dict exists $mirror_trunks $net]} {
        set trunks [dict get $mirror_trunks $net]
        set x1 [expr {min($x1, [tcl::mathfunc::min {*}$trunks])}]
        set x2 [expr {max($x2, [tcl::mathfunc::max {*}$trunks])}]
    }
    set y [dict get $bias_track $net]
    draw_rect m2 [expr {$x1 - 0.3}] [expr {$y - 0.2}] [expr {$x2 + 0.3}] [expr {$y + 0.2}]
}

# Vertical m3 trunks
puts "ohmic_pair: trunks"
set port_y [expr {$outer_y2 + 1.0}]
set port_low [expr {$outer_y1 - 1.0}]
proc draw_trunk {x y1 y2 vias} {
    draw_rect m3 [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.3}] \
            [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.3}]
    foreach y $vias {draw_via2 $x $y}
}
set x_outp [expr {-1.5 * $pitch}]
set x_inp [expr {-2.5 * $pitch}]
draw_trunk $x_outp [dict get $track0 outp] $port_y [list [dict get $track0 outp] [dict get $track1 outp]]
draw_trunk [expr {-$x_outp}] [dict get $track0 outn] $port_y [list [dict get $track0 outn] [dict get $track1 outn]]
draw_trunk $x_inp [dict get $gate_track0 inp] $port_y [list [dict get $gate_track0 inp]]
draw_trunk [expr {-$x_inp}] [dict get $gate_track0 inn] $port_y [list [dict get $gate_track0 inn]]
draw_trunk 0 [dict get $gate_track0 vcm] $port_y [list [dict get $gate_track0 vcm]]
set vb_ys [dict get $mirror_track_ys vb]
set nd_ys [dict get $mirror_track_ys nd]
foreach sign {-1 1} {
    set x [expr {$sign * 3.5 * $pitch}]
    draw_trunk $x [dict get $track0 vs] [dict get $track1 vs] [list [dict get $track0 vs] [dict get $track1 vs]]
    set x [expr {$sign * $nd_x}]
    draw_trunk $x [dict get $track1 nd] [lindex $nd_ys end] [concat [list [dict get $track1 nd] \
            [dict get $track0 nd] [dict get $bias_track nd]] $nd_ys]
    set x [expr {$sign * $vb_x}]
    draw_trunk $x [dict get $track1 vb] [lindex $vb_ys end] [concat [list [dict get $track1 vb] \
            [dict get $gate_track1 vb] [dict get $gate_track0 vb] [dict get $track0 vb]] $vb_ys]
    set x [expr {$sign * $iref_x}]
    set low [expr {$sign < 0 ? $port_low : [lindex $bus_ys end]}]
    draw_trunk $x [lindex $bus_ys 0] $low [dict get $mirror_track_ys iref]
}
draw_trunk $np_x [dict get $bias_track np] [lindex [dict get $mirror_track_ys np] end] \
        [list [dict get $bias_track np] [lindex [dict get $mirror_track_ys np] end]]

# Supply pin from the vdd tap to the lower edge
lassign $vdd_tap x1 y1 x2 y2
set vdd_x [expr {$mv_x1 + 0.5 * $line_pitch}]
draw_trunk $vdd_x [expr {($y1 + $y2) / 2.0}] $port_low [list [expr {($y1 + $y2) / 2.0}]]

# Ports
puts "ohmic_pair: ports"
set index 1
foreach {name x y} [list vdd $vdd_x $port_low vss {} {} inp $x_inp $port_y inn [expr {-$x_inp}] $port_y \
        vcm 0 $port_y outp $x_outp $port_y outn [expr {-$x_outp}] $port_y iref [expr {-$iref_x}] $port_low] {
    if {$name eq "vss"} {
        port_label vss metal1 [expr {$outer_x1 + 2.0}] $outer_y1 [expr {$outer_x1 + 3.0}] \
                [expr {$outer_y1 + $ring_width}] $index
    } else {
        port_label $name metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] $index
    }
    incr index
}

# Write GDS
puts "ohmic_pair: writing $gds_path"
select top cell
puts "ohmic_pair: cell size [format %.2f [expr {[box width] * 0.005}]] x [format %.2f [expr {[box height] * 0.005}]] um"
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "ohmic_pair: done"
quit -noprompt
