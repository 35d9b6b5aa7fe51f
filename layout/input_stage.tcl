# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/input_stage.tcl
# every length is in um, and every device center is placed on the 5 nm grid

set out_dir build/layout
set out_gds $out_dir/input_stage.gds
file delete -force $out_gds

# input pair array
# the core is two-dimensional common centroid (checkerboard), one ring of dummies around it
set pair_per_side 48
set core_rows 8
set core_cols 12
set replica_count 20

# mos row, left to right and mirrored about the middle
# name  model  w(finger)  l  nf  drain  gate  source
set mos_table {
    mclampn  nmos  4  1    1  vdd     tp0    dn
    mbn      nmos  4  20   1  cn      nbias  vss
    mcn      nmos  2  0.5 13  dn      gate   cn
    mtail1   nmos  2  2    5  tail    nbias  vss
    mrep     nmos  2  0.5  5  gate    gate   replica
    mboot    pmos  4  2    2  gate    pbias  vdd
    mtailrep nmos  2  2    2  tail    nbias  vss
    mtail2   nmos  2  2    5  tail    nbias  vss
    mcp      nmos  2  0.5 13  dp      gate   cp
    mbp      nmos  4  20   1  cp      nbias  vss
    mclampp  nmos  4  1    1  vdd     tn0    dp
}

# trim strings, segment k of either side is rppd 20 um wide
set top_resistor_l 154.5
set top_resistor_w 2
set segment_w 20
set segment_l {
    6.150 6.175 6.205 6.230 6.260 6.285 6.310 6.340 6.365 6.395 6.425
    6.450 6.480 6.505 6.535 6.565 6.590 6.620 6.650 6.680 6.705 6.735
    6.765 6.795 6.825 6.855 6.885 6.915 6.945 6.975 7.005
}
set pairs_per_column 8

# horizontal buses, bottom to top, and the nets named on them
set buses {nbias cn inn tail inp cp replica gate dn dp pbias tp0 tn0 vdd vss}
set ports {vdd vss inp inn nbias pbias dn dp}
set probed {cn cp tail gate replica}

# pitches
set npn_pitch_x 7.6
set npn_pitch_y 7.8
set track_pitch 0.8
set track_w 0.36
set bus_pitch 1.4
set bus_w 0.8
set slot_pitch 9.0
set column_pitch 26.0

# drawing helpers

proc snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1,$x2)}]]um [snap [expr {min($y1,$y2)}]]um \
        [snap [expr {max($x1,$x2)}]]um [snap [expr {max($y1,$y2)}]]um
    paint $layer
}

# a via of any depth between two metals, centered on (x, y)
proc via {x y from to {size 0.4}} {
    set h [expr {$size / 2.0}]
    for {set m $from} {$m <= $to} {incr m} {
        rect metal$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set m $from} {$m < $to} {incr m} {
        rect via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc hwire {layer x1 x2 y w} {
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc name_net {name layer x y {port -1}} {
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    if {$port >= 0} {
        port make $port
    }
}

# place an instance with its bounding box centered on (x, y), return its box
proc place_centered {x y command} {
    box 0um 0um 0um 0um
    uplevel #0 $command
    set b [box values]
    set dx [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set dy [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]
    move e [snap $dx]um
    move n [snap $dy]um
    return [box values]
}

# cells written verbatim into the gds, for the layers that magic leaves out
proc gds_record {chan type data} {
    puts -nonewline $chan [binary format SS [expr {4 + [string length $data]}] $type]
    puts -nonewline $chan $data
}

proc gds_string {s} {
    if {[string length $s] % 2} {append s "\0"}
    return $s
}

# one cell per size, each a single rectangle of layer/datatype from (0, 0)
proc write_marker_gds {file layer datatype sizes} {
    set chan [open $file wb]
    set stamp [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    gds_record $chan 0x0002 [binary format S 600]
    gds_record $chan 0x0102 $stamp
    gds_record $chan 0x0206 [gds_string markers]
    gds_record $chan 0x0305 [gds_real8 0.001][gds_real8 1e-9]
    foreach {name w h} $sizes {
        gds_record $chan 0x0502 $stamp
        gds_record $chan 0x0606 [gds_string $name]
        gds_record $chan 0x0800 ""
        gds_record $chan 0x0D02 [binary format S $layer]
        gds_record $chan 0x0E02 [binary format S $datatype]
        set x [expr {round($w * 1000)}]
        set y [expr {round($h * 1000)}]
        gds_record $chan 0x1003 [binary format I10 [list 0 0 $x 0 $x $y 0 $y 0 0]]
        gds_record $chan 0x1100 ""
        gds_record $chan 0x0700 ""
    }
    gds_record $chan 0x0400 ""
    close $chan
}

# gds real8, excess-64 base-16 exponent and 56-bit mantissa
proc gds_real8 {value} {
    set exponent 64
    while {$value >= 1.0} {set value [expr {$value / 16.0}]; incr exponent}
    while {$value < 0.0625} {set value [expr {$value * 16.0}]; incr exponent -1}
    set mantissa [expr {wide($value * pow(2, 56))}]
    return [binary format W [expr {($exponent << 56) | $mantissa}]]
}

# kit cells

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# magic writes rppd without EXTBlock, so every resistor gets a marker cell of its own size
set marker_sizes {}
foreach l [concat $top_resistor_l $segment_l] w [concat $top_resistor_w [lrepeat [llength $segment_l] $segment_w]] {
    set name [string map {. p} extblock_${w}_$l]
    if {[lsearch -exact $marker_sizes $name] < 0} {
        lappend marker_sizes $name [expr {$w + 0.44}] [expr {$l + 1.26}]
    }
}
file mkdir $out_dir/work
write_marker_gds $out_dir/work/extblock.gds 111 0 $marker_sizes
gds read $out_dir/work/extblock.gds
gds readonly false

# a fresh cell, whatever input_stage.mag lies in the working directory
load input_stage -silent
cellname delete input_stage
load input_stage -silent

# m4 verticals, checked against each other because stubs from above and below share the bus channel
set verticals {}

proc m4_stub {net x y1 y2} {
    global verticals
    set lo [expr {min($y1,$y2)}]
    set hi [expr {max($y1,$y2)}]
    foreach {other ox olo ohi} $verticals {
        if {$other ne $net && abs($ox - $x) < 0.8 && $lo < $ohi + 0.5 && $ohi > $lo - 0.5 && $hi > $olo - 0.5} {
            error "metal4 $net at x $x runs into $other"
        }
    }
    lappend verticals $net $x $lo $hi
    vwire metal4 $x $lo $hi 0.36
}

# bus channel
# the lowest rail of the mos row lands on y = 0
set mos_y [expr {10.4 + $bus_w / 2.0}]
set bus_y {}
foreach net $buses {
    dict set bus_y $net [expr {$mos_y + 12.0 + [llength [dict keys $bus_y]] * $bus_pitch}]
}
set channel_top [expr {$mos_y + 12.0 + [llength $buses] * $bus_pitch}]

proc to_bus {net x y} {
    global bus_y
    set yb [dict get $bus_y $net]
    m4_stub $net $x $y $yb
    via $x $yb 4 5
}

# supplies of the mos row go down to rails of their own, so no stub from below crosses the supply buses
proc to_rail {net x y} {
    global rail_y
    if {$net ni {vdd vss}} {
        to_bus $net $x $y
        return
    }
    set yr [dict get $rail_y $net]
    m4_stub $net $x $y $yr
    via $x $yr 4 5
}

# npn array, one ring of dummies around the core

set rows [expr {$core_rows + 2}]
set cols [expr {$core_cols + 2}]
if {$core_rows * $core_cols != 2 * $pair_per_side || $core_rows % 2 || $core_cols % 2} {
    error "a checkerboard of $core_rows x $core_cols has no common centroid for $pair_per_side a side"
}

set array_x0 15.5
set array_y0 [expr {$channel_top + 12.0}]

proc npn_x {c} {global array_x0 npn_pitch_x; return [expr {$array_x0 + $c * $npn_pitch_x}]}
proc npn_y {r} {global array_y0 npn_pitch_y; return [expr {$array_y0 + $r * $npn_pitch_y}]}

# replicas split between the top and bottom ring rows, point-symmetric about the center
set ring_x1 [expr {[npn_x 0] - 4.6}]
set ring_x2 [expr {[npn_x [expr {$cols - 1}]] + 4.6}]

set replica_top [expr {($replica_count + 1) / 2}]
set replica_bottom [expr {$replica_count - $replica_top}]
if {$replica_top > $cols - 2} {
    error "$replica_count replicas do not fit the top and bottom rows of the ring"
}
set top_start [expr {($cols - $replica_top) / 2}]
set bottom_start [expr {$cols - $replica_bottom - $top_start}]

# channel k lies below row k; the sides swap tracks from one channel to the next, so each side sees the same wiring
set tracks {vss cn inn inp cp replica}
proc track_y {k net} {
    global tracks track_pitch
    set order [expr {$k % 2 ? [string map {cn cp cp cn inn inp inp inn} $tracks] : $tracks}]
    return [expr {[npn_y [expr {$k - 1}]] + 1.85 + [lsearch $order $net] * $track_pitch}]
}

set npn_nets {
    n       {cn inn tail}
    p       {cp inp tail}
    replica {replica replica tail}
    dummy   {vss vss vss}
}
set count {n 0 p 0 replica 0 dummy 0}
set used_tracks {}
set tail_columns {}

for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        set x [npn_x $c]
        set y [npn_y $r]
        if {$r > 0 && $r < $rows - 1 && $c > 0 && $c < $cols - 1} {
            set role [expr {($r + $c) % 2 ? "p" : "n"}]
        } elseif {$r == $rows - 1 && $c >= $top_start && $c < $top_start + $replica_top} {
            set role replica
        } elseif {$r == 0 && $c >= $bottom_start && $c < $bottom_start + $replica_bottom} {
            set role replica
        } else {
            set role dummy
        }
        dict incr count $role

        # the kit cell has its emitter at the origin, the collector bar above and the base bar below
        box [snap [expr {$x - 3.28}]]um [snap [expr {$y - 3.26}]]um [snap [expr {$x - 3.28}]]um [snap [expr {$y - 3.26}]]um
        getcell npn13G2

        lassign [dict get $npn_nets $role] collector base emitter

        # metal1 grown over the collector and base contact bars, which the kit cell encloses by 0.04 only
        rect metal1 [expr {$x - 0.975}] [expr {$y + 0.99}] [expr {$x + 0.975}] [expr {$y + 1.3}]
        rect metal1 [expr {$x - 0.925}] [expr {$y - 1.3}] [expr {$x + 0.925}] [expr {$y - 0.98}]

        # the kit cell's substrate ring gets contacts on its sides, bridged to the next device in metal1
        foreach side {-1 1} {
            set xs [expr {$x + $side * 2.9}]
            rect psc [expr {$xs - 0.15}] [expr {$y - 2.5}] [expr {$xs + 0.15}] [expr {$y + 2.95}]
        }
        set xl [expr {$c == 0 ? $ring_x1 + 0.3 : $x - $npn_pitch_x / 2.0}]
        set xr [expr {$c == $cols - 1 ? $ring_x2 - 0.3 : $x + $npn_pitch_x / 2.0}]
        rect metal1 $xl [expr {$y - 1.5}] [expr {$x - 2.75}] [expr {$y + 1.5}]
        rect metal1 [expr {$x + 2.75}] [expr {$y - 1.5}] $xr [expr {$y + 1.5}]

        # collector stub up, base stub down, each to its track
        set yc [track_y [expr {$r + 1}] $collector]
        vwire metal1 [expr {$x - 0.7}] [expr {$y + 1.02}] [expr {$yc + 0.18}] 0.4
        via [expr {$x - 0.7}] $yc 1 3 0.4
        dict set used_tracks [expr {$r + 1}] $collector 1
        set yb [track_y $r $base]
        vwire metal1 [expr {$x + 0.7}] [expr {$y - 1.02}] [expr {$yb - 0.18}] 0.4
        via [expr {$x + 0.7}] $yb 1 3 0.4
        dict set used_tracks $r $base 1

        if {$role eq "dummy"} {
            # collector, base and emitter shorted in metal1
            rect metal1 [expr {$x - 0.9}] [expr {$y - 1.25}] [expr {$x + 0.9}] [expr {$y + 1.26}]
        } else {
            rect metal2 [expr {$x - $npn_pitch_x / 2.0 - 0.2}] [expr {$y - 0.3}] [expr {$x - 0.5}] [expr {$y + 0.3}]
            dict set tail_columns $c 1
        }
    }
}
if {[dict get $count n] != $pair_per_side || [dict get $count p] != $pair_per_side} {
    error "pair placement gives $count"
}

# channel tracks and the risers at the left
set strap_bottom [expr {[npn_y -1] + 0.85}]
set strap_top [expr {[npn_y [expr {$rows - 1}]] + 6.85}]
set ring_y1 [expr {$strap_bottom - 1.2}]
set ring_y2 [expr {$strap_top + 1.2}]

set risers [concat $tracks tail]
proc riser_x {net} {
    global risers ring_x1
    return [expr {$ring_x1 - 1.5 - [lsearch $risers $net] * 1.0}]
}

set riser_top {}
dict for {k nets} $used_tracks {
    foreach net [dict keys $nets] {
        set y [track_y $k $net]
        set xr [riser_x $net]
        hwire metal3 [expr {[riser_x [lindex $risers end]] - 0.18}] [expr {[npn_x [expr {$cols - 1}]] + 1.2}] $y $track_w
        via $xr $y 3 4
        if {![dict exists $riser_top $net] || [dict get $riser_top $net] < $y} {
            dict set riser_top $net $y
        }
    }
}

# emitters: metal2 columns between device columns, joined above and below the array
set xr [riser_x tail]
foreach y [list $strap_bottom $strap_top] {
    hwire metal2 [expr {$xr - 0.2}] [expr {[npn_x [expr {$cols - 1}]]}] $y 0.4
    via $xr $y 2 4
}
dict set riser_top tail $strap_top
foreach c [dict keys $tail_columns] {
    vwire metal2 [expr {[npn_x $c] - $npn_pitch_x / 2.0}] $strap_bottom $strap_top 0.4
}

# substrate ring, joined to the vss riser
rect psd $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.6}]
rect psd $ring_x1 [expr {$ring_y2 - 0.6}] $ring_x2 $ring_y2
rect psd $ring_x1 $ring_y1 [expr {$ring_x1 + 0.6}] $ring_y2
rect psd [expr {$ring_x2 - 0.6}] $ring_y1 $ring_x2 $ring_y2
rect psc [expr {$ring_x1 + 0.15}] [expr {$ring_y1 + 0.15}] [expr {$ring_x2 - 0.15}] [expr {$ring_y1 + 0.45}]
rect psc [expr {$ring_x1 + 0.15}] [expr {$ring_y2 - 0.45}] [expr {$ring_x2 - 0.15}] [expr {$ring_y2 - 0.15}]
rect psc [expr {$ring_x1 + 0.15}] [expr {$ring_y1 + 0.15}] [expr {$ring_x1 + 0.45}] [expr {$ring_y2 - 0.15}]
rect psc [expr {$ring_x2 - 0.45}] [expr {$ring_y1 + 0.15}] [expr {$ring_x2 - 0.15}] [expr {$ring_y2 - 0.15}]
set xr [riser_x vss]
hwire metal1 $xr [expr {$ring_x1 + 0.45}] [expr {$ring_y1 + 0.3}] 0.3
via $xr [expr {$ring_y1 + 0.3}] 1 4
dict set riser_top vss [expr {max([dict get $riser_top vss], $ring_y1 + 0.3)}]

foreach net $risers {
    to_bus $net [riser_x $net] [dict get $riser_top $net]
}

# mos row below the bus channel

set rail_y [dict create vss [expr {$mos_y - 9.0}] vdd [expr {$mos_y - 10.4}]]
set x [expr {$ring_x1 + 2.0}]
set row_x1 $x
set middle [expr {[llength $mos_table] / 16}]
set index 0
foreach {name model w l nf drain gate source} $mos_table {
    set mirror [expr {$index > $middle}]
    incr index
    set command [list magic::gencell sg13g2::sg13_hv_$model $name w $w l $l nf $nf m 1 \
        guard 0 conn_gates 1 viagate 0]
    box 0um 0um 0um 0um
    uplevel #0 $command
    set b [box values]
    set width [expr {[lindex $b 2] - [lindex $b 0]}]
    set cx [snap [expr {$x + $width / 2.0 + ($mirror ? 1.5 : 0.0)}]]
    move e [snap [expr {$cx - ([lindex $b 0] + [lindex $b 2]) / 2.0}]]um
    move n [snap [expr {$mos_y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]]um
    set b [box values]
    set cy $mos_y

    # finger pitch of the kit's generator
    # the right half is mirrored, so its drains and gate pad sit on the far side
    set pitch [expr {$l + 0.38}]
    set direction [expr {$mirror ? -1 : 1}]
    set fingers {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend fingers [expr {$cx + $direction * ($k - $nf / 2.0) * $pitch}]
    }

    # drain strap above the middle, source strap below, both metal3 over the finger vias
    foreach {parity net y} [list 0 $drain [expr {$cy + $w / 4.0}] 1 $source [expr {$cy - $w / 4.0}]] {
        set xs {}
        foreach xf $fingers k [lsearch -all $fingers *] {
            if {$k % 2 == $parity} {
                rect metal2 [expr {$xf - 0.1}] [expr {$y - 0.4}] [expr {$xf + 0.1}] [expr {$y + 0.4}]
                rect via2 [expr {$xf - 0.1}] [expr {$y - 0.1}] [expr {$xf + 0.1}] [expr {$y + 0.1}]
                lappend xs $xf
            }
        }
        hwire metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y 0.36
        via [lindex $xs 0] $y 3 4
        to_rail $net [lindex $xs 0] $y
    }

    # gate strap carried out past the last finger
    set yg [expr {$cy + $w / 2.0 + 0.22}]
    set xg [expr {[lindex $fingers end] + $direction * 1.0}]
    hwire metal1 [lindex $fingers end] $xg $yg 0.16
    via $xg $yg 1 4
    to_rail $gate $xg $yg

    # pmos well tap below the device
    if {$model eq "pmos"} {
        rect nwell [lindex $b 0] [expr {[lindex $b 1] - 2.4}] [lindex $b 2] [expr {[lindex $b 1] + 0.5}]
        set yt [expr {[lindex $b 1] - 1.3}]
        rect hvnsd [expr {$cx - 1.5}] [expr {$yt - 0.4}] [expr {$cx + 1.5}] [expr {$yt + 0.4}]
        rect hvnsc [expr {$cx - 1.3}] [expr {$yt - 0.2}] [expr {$cx + 1.3}] [expr {$yt + 0.2}]
        via [expr {$cx + $pitch / 2.0}] $yt 1 4
        to_rail vdd [expr {$cx + $pitch / 2.0}] $yt
    }

    set x [expr {max($xg, [lindex $b 2]) + 3.0}]
}
set row_x2 $x

# substrate ties under the row, joined to vss at both ends
set yt [expr {$mos_y - 7.0}]
rect psd [expr {$row_x1 - 1.5}] [expr {$yt - 0.4}] [expr {$row_x2 + 1.5}] [expr {$yt + 0.4}]
rect psc [expr {$row_x1 - 1.3}] [expr {$yt - 0.2}] [expr {$row_x2 + 1.3}] [expr {$yt + 0.2}]
foreach xt [list [expr {$row_x1 - 1.0}] [expr {$row_x2 + 1.0}]] {
    via $xt $yt 1 4
    to_rail vss $xt $yt
}

# resistors: top resistors beside four columns of interleaved segments

set block_x0 [expr {$ring_x2 + 6.0}]
set block_bottom [expr {$channel_top + 4.0}]
set slots [expr {2 * $pairs_per_column + 2}]
set block_top [expr {$block_bottom + $slots * $slot_pitch}]

set resistor_count 0
proc place_rppd {x y w l} {
    global resistor_count
    set name r[incr resistor_count]
    set b [place_centered $x $y [list magic::gencell sg13g2::rppd $name w $w l $l m 1 nx 1 bar 0 guard 0]]
    box 0um 0um 0um 0um
    set name [string map {. p} extblock_${w}_$l]
    set mw [expr {$w + 0.44}]
    set mh [expr {$l + 1.26}]
    box [snap [expr {$x - $mw / 2.0}]]um [snap [expr {$y - $mh / 2.0}]]um [snap [expr {$x - $mw / 2.0}]]um [snap [expr {$y - $mh / 2.0}]]um
    getcell $name
    return $b
}

# contact centers of an rppd centered on y
proc contact_y {y l end} {
    return [expr {$end eq "top" ? $y + $l / 2.0 + 0.24 : $y - $l / 2.0 - 0.24}]
}

# a dummy is shorted across its body in metal2 and held at vss from above
proc dummy_tie {x y l} {
    vwire metal2 $x [contact_y $y $l bottom] [contact_y $y $l top] 0.4
    via $x $y 2 4
}

# top resistors, dummy, p, n, dummy
set rt_y [expr {$block_top - 2.0 - $top_resistor_l / 2.0 - 0.24}]
set rt_x {}
foreach role {dummy p n dummy} j {0 1 2 3} {
    set xr [expr {$block_x0 + 1.2 + $j * 4.0}]
    place_rppd $xr $rt_y $top_resistor_w $top_resistor_l
    if {$role eq "dummy"} {
        dummy_tie $xr $rt_y $top_resistor_l
        to_bus vss $xr $rt_y
    } else {
        set yb [contact_y $rt_y $top_resistor_l bottom]
        via $xr $yb 2 4
        to_bus vdd $xr $yb
        dict set rt_x $role $xr
    }
}
set rt_top [contact_y $rt_y $top_resistor_l top]

# segment columns, serpentine: even columns run down, odd columns up
proc column_x {c} {global block_x0 column_pitch; return [expr {$block_x0 + 28.5 + $c * $column_pitch}]}
proc slot_y {s} {global block_top slot_pitch; return [expr {$block_top - ($s + 0.5) * $slot_pitch}]}

# contacts of every tap net as column and y
set taps {}
set segments [llength $segment_l]
set columns [expr {($segments + $pairs_per_column - 1) / $pairs_per_column}]
for {set c 0} {$c < $columns} {incr c} {
    set xc [column_x $c]
    set down [expr {$c % 2 == 0}]
    for {set s 0} {$s < $slots} {incr s} {
        set position [expr {$down ? $s : $slots - 1 - $s}]
        set k [expr {$c * $pairs_per_column + ($position - 1) / 2}]
        if {$position == 0 || $position > 2 * $pairs_per_column || $k >= $segments} {
            set l [lindex $segment_l end]
            place_rppd $xc [slot_y $s] $segment_w $l
            dummy_tie $xc [slot_y $s] $l
            to_bus vss $xc [slot_y $s]
            continue
        }
        set side [expr {($position - 1) % 2 ? "p" : "n"}]
        set l [lindex $segment_l $k]
        place_rppd $xc [slot_y $s] $segment_w $l
        set first [expr {$down ? "top" : "bottom"}]
        set last [expr {$down ? "bottom" : "top"}]
        dict lappend taps t$side$k [list $c [contact_y [slot_y $s] $l $first]]
        dict lappend taps t$side[expr {$k + 1}] [list $c [contact_y [slot_y $s] $l $last]]
    }
}

proc side_x {c side} {
    set xc [column_x $c]
    return [expr {$side eq "n" ? $xc - 11.4 : $xc + 11.4}]
}

# metal2 stub from a contact's end out to the side line
proc tap_stub {c side y} {
    set xc [column_x $c]
    set xe [expr {$side eq "n" ? $xc - 9.9 : $xc + 9.9}]
    hwire metal2 $xe [side_x $c $side] $y 0.4
}

# top resistors join t0 above the first column
set xs [side_x 0 n]
set y0 [lindex [dict get $taps tn0] 0 1]
via [dict get $rt_x n] $rt_top 2 3
hwire metal3 [dict get $rt_x n] $xs $rt_top 0.36
via $xs $rt_top 2 3
vwire metal2 $xs $y0 $rt_top 0.4
tap_stub 0 n $y0
set xs [side_x 0 p]
set y0 [lindex [dict get $taps tp0] 0 1]
set yj [expr {$rt_top + 1.0}]
via [dict get $rt_x p] $rt_top 2 3
vwire metal3 [dict get $rt_x p] $rt_top $yj 0.36
hwire metal3 [dict get $rt_x p] $xs $yj 0.36
via $xs $yj 2 3
vwire metal2 $xs $y0 $yj 0.4
tap_stub 0 p $y0

# top taps down to their buses for the drain clamps
foreach side {n p} {
    set points [dict get $taps t${side}0]
    set xs [side_x 0 $side]
    set ys [expr {[lindex $points 0 1] + 3.0}]
    via $xs $ys 2 4
    to_bus t${side}0 $xs $ys
}

# tap nets: a side line within a column, a metal3 jog at the column turns
set port 9
foreach side {n p} {
    for {set k 0} {$k <= $segments} {incr k} {
        set net t$side$k
        set points [dict get $taps $net]
        foreach point $points {
            lassign $point c y
            tap_stub $c $side $y
        }
        if {[llength $points] == 2} {
            lassign [lindex $points 0] c1 y1
            lassign [lindex $points 1] c2 y2
            if {$c1 == $c2} {
                vwire metal2 [side_x $c1 $side] $y1 $y2 0.4
            } else {
                set turn_at_bottom [expr {$c1 % 2 == 0}]
                set offset [expr {$side eq "n" ? 1.0 : 2.0}]
                set yj [expr {$turn_at_bottom ? $block_bottom - $offset : $block_top + $offset}]
                foreach {c y} [list $c1 $y1 $c2 $y2] {
                    vwire metal2 [side_x $c $side] $y $yj 0.4
                    via [side_x $c $side] $yj 2 3
                }
                hwire metal3 [side_x $c1 $side] [side_x $c2 $side] $yj 0.36
            }
        }
        lassign [lindex $points 0] c y
        set xl [expr {([column_x $c] + [side_x $c $side]) / 2.0}]
        name_net $net metal2 $xl $y [expr {$port + $k}]
    }
    incr port [expr {$segments + 1}]
}

# bus ends and the names of ports and probed nets
set bus_x1 [expr {[riser_x [lindex $risers end]] - 1.0}]
set bus_x2 [expr {max($row_x2 + 2.0, [column_x [expr {$columns - 1}]] + 12.0)}]
foreach net {vss vdd} offset {1.0 2.0} {
    set yr [dict get $rail_y $net]
    set yb [dict get $bus_y $net]
    hwire metal5 [expr {$bus_x1 - $offset}] [expr {$bus_x2 + $offset}] $yr $bus_w
    foreach x [list [expr {$bus_x1 - $offset}] [expr {$bus_x2 + $offset}]] {
        m4_stub $net $x $yr $yb
        via $x $yr 4 5 0.8
        via $x $yb 4 5 0.8
    }
}
foreach net $buses {
    set y [dict get $bus_y $net]
    set extra [expr {$net in {vdd vss} ? ($net eq "vss" ? 1.0 : 2.0) : 0.0}]
    hwire metal5 [expr {$bus_x1 - $extra}] [expr {$bus_x2 + $extra}] $y $bus_w
    if {$net in $ports} {
        name_net $net metal5 [expr {$bus_x1 + 0.5}] $y [expr {[lsearch $ports $net] + 1}]
    } elseif {$net in $probed} {
        name_net $net metal5 [expr {$bus_x1 + 0.5}] $y
    }
}

# write

select top cell
puts "input_stage: [box values]"
gds write $out_gds
quit -noprompt
