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

# mos units
# a matched device is split into equal units, so that both sides of a pair can share one centroid
# name  model  w(finger)  l  nf  drain  gate  source
set mos_units {
    mclampn  nmos  2  1    1  vdd   tp0    dn
    mclampp  nmos  2  1    1  vdd   tn0    dp
    mbn      nmos  2  20   1  cn    nbias  vss
    mbp      nmos  2  20   1  cp    nbias  vss
    mcn      nmos  2  0.5  1  dn    gate   cn
    mcp      nmos  2  0.5  1  dp    gate   cp
    mtail1   nmos  2  2    1  tail  nbias  vss
    mtail2   nmos  2  2    1  tail  nbias  vss
    mtailrep nmos  2  2    1  tail  nbias  vss
    mrep     nmos  2  0.5  5  gate  gate   replica
    mboot    pmos  4  2    2  gate  pbias  vdd
}

# mos rows, bottom to top, all centered on one line
# dn runs above the cascodes and dp below them, so that both load nodes have the same neighbours
# row  center y  pitch  tracks above and below the devices, nearest first  gate line side and net
set mos_rows {
    bleed      13.0  22.2  {cn cp}           {}                       top     nbias
    tail_low   24.0  3.6   {tail gate vdd}   {}                       bottom  nbias
    cascode    36.0  2.4   {dn cp vdd gate}  {dp cn replica tp0 tn0}  top     gate
    tail_high  48.0  3.6   {tail}            {}                       bottom  nbias
}

# slots of every unit in pitches from the center line
# Both sides of a pair have the same slot sum. The 13 cascode units a side cannot mirror each other
# one for one, so side p takes -k wherever side n takes k, and side n's slots sum to zero.
# The upper tail row repeats the lower one negated, so the 12 fingers of the tail and its replica
# sink, which LVS merges into one device, are centered on the cascodes.
set mos_slots {
    bleed      {mbn {-1.5 1.5} mbp {-0.5 0.5}}
    tail_low   {mtail1 {-3 -1 3} mtail2 {-2 1} mtailrep {2} mboot {-10}}
    tail_high  {mtail1 {-1 2} mtail2 {-3 1 3} mtailrep {-2}}
    cascode    {
        mrep    {0}
        mcn     {2 4 6 7 9 11 13 -3 -5 -8 -10 -12 -14}
        mcp     {-2 -4 -6 -7 -9 -11 -13 3 5 8 10 12 14}
        mclampp {-15.5 15.5}
        mclampn {-17 17}
    }
}
set matched {mcn mcp mbn mbp mclampn mclampp}
set centered {{mtail1 mtail2 mtailrep} {mcn mcp}}

# trim strings, segment k of either side is rppd 20 um wide
# Each top resistor is two halves in series, 77.115 um each, as in the schematic, so that the
# halves with their four contact ends make 20 kOhm; the midpoints are labelled tn_mid and tp_mid.
set top_resistor_l 77.115
set top_resistor_w 2
set segment_w 20
set segment_l {
    6.150 6.175 6.205 6.230 6.260 6.285 6.310 6.340 6.365 6.395 6.425
    6.450 6.480 6.505 6.535 6.565 6.590 6.620 6.650 6.680 6.705 6.735
    6.765 6.795 6.825 6.855 6.885 6.915 6.945 6.975 7.005
}
set rising_segments 16

# buses of the channel below the array, bottom to top
set buses {tail replica cp cn vss}
set ports {vdd vss inp inn nbias pbias dn dp}

# pitches
set npn_pitch_x 7.6
set npn_pitch_y 7.8
set track_pitch 0.8
set track_w 0.36
set bus_pitch 1.4
set bus_w 0.8
set segment_gap 0.64
set column_pitch 21.0
set top_resistor_pitch 4.0

# floorplan
set mos_center 44.5
set bus_y0 52.0
set ring_y1 83.0
set east_x 90.0
set rail_y 7.5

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
# The center is snapped first: a cut that rounds to 0.195 um is left out of the GDS by Magic.
proc via {x y from to {size 0.4}} {
    set x [snap $x]
    set y [snap $y]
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

proc tie_strip {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    rect psc [expr {$x1 + 0.2}] [expr {$y - 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.2}]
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

# the generator draws an rppd body to 10 nm
proc body_half {l} {
    return [expr {round($l * 100.0 + 1e-6) / 200.0}]
}

proc marker_name {w half} {
    return [string map {. p} extblock_${w}_[format %.2f [expr {2 * $half}]]]
}

# kit cells

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# magic writes rppd without EXTBlock, so every resistor gets a marker cell of its own size
set marker_sizes {}
foreach l [concat $top_resistor_l $segment_l] w [concat $top_resistor_w [lrepeat [llength $segment_l] $segment_w]] {
    set half [body_half $l]
    set name [marker_name $w $half]
    if {[lsearch -exact $marker_sizes $name] < 0} {
        lappend marker_sizes $name [expr {$w + 0.44}] [expr {2 * $half + 1.26}]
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

# m4 verticals, checked against each other because they cross the rows and the bus channel
set verticals {}

proc m4_stub {net x y1 y2} {
    global verticals
    set lo [expr {min($y1,$y2)}]
    set hi [expr {max($y1,$y2)}]
    foreach {other ox olo ohi} $verticals {
        if {$other ne $net && [snap [expr {abs($ox - $x)}]] < 0.8 && $lo < $ohi + 0.5 && $ohi > $lo - 0.5 && $hi > $olo - 0.5} {
            error "metal4 $net at x $x runs into $other"
        }
    }
    lappend verticals $net $x $lo $hi
    vwire metal4 $x $lo $hi 0.36
}

# bus channel
set bus_y {}
foreach net $buses {
    dict set bus_y $net [expr {$bus_y0 + [dict size $bus_y] * $bus_pitch}]
}
set bus_ends {}

proc to_bus {net x y} {
    global bus_y bus_ends
    set yb [dict get $bus_y $net]
    m4_stub $net $x $y $yb
    via $x $yb 4 5
    dict lappend bus_ends $net $x
}

# npn array, one ring of dummies around the core

set rows [expr {$core_rows + 2}]
set cols [expr {$core_cols + 2}]
if {$core_rows * $core_cols != 2 * $pair_per_side || $core_rows % 2 || $core_cols % 2} {
    error "a checkerboard of $core_rows x $core_cols has no common centroid for $pair_per_side a side"
}

set array_x0 13.1
set array_y0 [expr {$ring_y1 + 1.2 - 0.85 + $npn_pitch_y}]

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

# risers down to their buses, those of the inputs only to below the array, where they are named
foreach net $risers {
    set xr [riser_x $net]
    if {[dict exists $bus_y $net]} {
        to_bus $net $xr [dict get $riser_top $net]
    } else {
        m4_stub $net $xr [expr {$ring_y1 - 1.0}] [dict get $riser_top $net]
        name_net $net metal4 $xr [expr {$ring_y1 - 0.8}] [expr {[lsearch $ports $net] + 1}]
    }
}

# mos rows

set row_y {}
set row_tracks {}
set track_points {}
set line_points {}
set unit_centers {}
set unit_left {}

foreach {name model w l nf drain gate source} $mos_units {
    dict set unit_spec $name [list $model $w $l $nf $drain $gate $source]
}

proc track_of {row net} {
    global row_tracks
    return [dict get $row_tracks $row $net]
}

foreach {row yc pitch above below line_side line_net} $mos_rows {
    dict set row_y $row $yc
    dict set row_y $row,pitch $pitch
    foreach net $above k [lsearch -all $above *] {
        dict set row_tracks $row $net [expr {$yc + 2.0 + $k * $track_pitch}]
    }
    foreach net $below k [lsearch -all $below *] {
        dict set row_tracks $row $net [expr {$yc - 2.0 - $k * $track_pitch}]
    }
    set tie_y [expr {$yc - 2.4 - [llength $below] * $track_pitch}]
    dict set row_y $row,tie $tie_y
    set line_y [expr {$line_side eq "top" ? $yc + 1.22 : $yc - 1.22}]
    dict set row_y $row,line $line_y

    dict for {name slots} [dict get $mos_slots $row] {
        lassign [dict get $unit_spec $name] model w l nf drain gate source
        foreach slot $slots {
            set x [snap [expr {$mos_center + $slot * $pitch}]]
            dict lappend unit_centers $name [list $x $yc]
            set b [place_centered $x $yc [list magic::gencell sg13g2::sg13_hv_$model ${name}_[llength [dict get $unit_centers $name]] \
                w $w l $l nf $nf m 1 guard 0 conn_gates 1 viagate 0]]
            if {$model eq "nmos"} {
                dict lappend unit_left $row [lindex $b 0]
            }

            # contact columns at the kit generator's finger pitch, drains on even columns
            set finger_pitch [expr {$l + 0.38}]
            set top [expr {$yc + $w / 2.0 - 0.03}]
            set bottom [expr {$yc - $w / 2.0 + 0.03}]
            for {set k 0} {$k <= $nf} {incr k} {
                set xk [expr {$x + ($k - $nf / 2.0) * $finger_pitch}]
                set net [expr {$k % 2 ? $source : $drain}]
                if {$net eq "vss"} {
                    vwire metal2 $xk $tie_y $bottom 0.2
                    via $xk $tie_y 1 2
                } elseif {$net eq $line_net && $line_side eq "top" && $gate eq $line_net} {
                    # diode: the drain's metal1 joined to the gate strip above it
                    rect metal1 [expr {$xk - 0.15}] [expr {$top - 0.1}] [expr {$xk + 0.15}] $line_y
                } else {
                    set yt [track_of $row $net]
                    vwire metal2 $xk $yt [expr {$yt > $yc ? $top : $bottom}] 0.2
                    via $xk $yt 2 3
                    dict lappend track_points $row,$net $xk
                }
            }

            # gate, on the row's line, to a track of its own or to a named stub
            set strip [expr {$yc - $w / 2.0 - 0.22}]
            if {[dict exists $row_tracks $row $gate] && [track_of $row $gate] > $yc} {
                set strip [expr {$yc + $w / 2.0 + 0.22}]
            }
            set xg [expr {$nf % 2 ? $x : $x - $finger_pitch / 2.0}]
            if {$gate eq $line_net} {
                dict lappend line_points $row $x
            } elseif {[dict exists $row_tracks $row $gate]} {
                via $xg $strip 1 2 0.3
                set yt [track_of $row $gate]
                vwire metal2 $xg $yt $strip 0.2
                via $xg $yt 2 3
                dict lappend track_points $row,$gate $xg
            } else {
                via $xg $strip 1 2 0.3
                vwire metal2 $xg [expr {$strip - 0.8}] $strip 0.3
                name_net $gate metal2 $xg [expr {$strip - 0.5}] [expr {[lsearch $ports $gate] + 1}]
            }

            # pmos well tap below the device, up to the source's track in metal2
            if {$model eq "pmos"} {
                rect nwell [lindex $b 0] [expr {[lindex $b 1] - 2.4}] [lindex $b 2] [expr {[lindex $b 1] + 0.5}]
                set yt [expr {[lindex $b 1] - 1.3}]
                rect hvnsd [expr {$x - 1.5}] [expr {$yt - 0.4}] [expr {$x + 1.5}] [expr {$yt + 0.4}]
                rect hvnsc [expr {$x - 1.3}] [expr {$yt - 0.2}] [expr {$x + 1.3}] [expr {$yt + 0.2}]
                set xt [expr {$x + $finger_pitch / 2.0}]
                via $xt $yt 1 2
                set ys [track_of $row $source]
                vwire metal2 $xt $yt $ys 0.2
                via $xt $ys 2 3
                dict lappend track_points $row,$source $xt
            }
        }
    }
}

# the two sides of every matched pair share their centroid, and the tail is centered on the cascodes
proc centroid {names} {
    global unit_centers
    set points {}
    foreach name $names {
        lappend points {*}[dict get $unit_centers $name]
    }
    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    return [list [expr {$sx / [llength $points]}] [expr {$sy / [llength $points]}]]
}
foreach {a b} [concat $matched $centered] {
    lassign [centroid $a] xa ya
    lassign [centroid $b] xb yb
    if {abs($xa - $xb) > 0.001 || abs($ya - $yb) > 0.001} {
        error "$a and $b do not share their centroid: $xa $ya against $xb $yb"
    }
}

# metal4 rises from the row tracks, as net and offset from the center line
set rises {cn -20.0 cp 20.0 tail -8.0 replica 8.0 gate -30.0}
foreach {net offset} $rises {
    set x [expr {$mos_center + $offset}]
    set ys {}
    foreach row [dict keys $row_tracks] {
        if {[dict exists $row_tracks $row $net]} {
            set y [track_of $row $net]
            via $x $y 3 4
            dict lappend track_points $row,$net $x
            lappend ys $y
        }
    }
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    if {[dict exists $bus_y $net]} {
        to_bus $net $x $lo
    } else {
        m4_stub $net $x $lo $hi
    }
}

# gate of the cascodes up to its track, between two units
set x [expr {$mos_center + 7.5 * [dict get $row_y cascode,pitch]}]
set yl [dict get $row_y cascode,line]
set yt [track_of cascode gate]
via $x $yl 1 2 0.3
vwire metal2 $x $yl $yt 0.2
via $x $yt 2 3
dict lappend track_points cascode,gate $x
dict lappend line_points cascode $x

# nbias joins the gate lines of the tail and bleed rows over the outer right bleed
set x_nbias [expr {$mos_center + 1.5 * [dict get $row_y bleed,pitch]}]
set ys {}
foreach {row yc pitch above below line_side line_net} $mos_rows {
    if {$line_net eq "nbias"} {
        set yl [dict get $row_y $row,line]
        via $x_nbias $yl 1 2 0.3
        via $x_nbias $yl 2 4
        dict lappend line_points $row $x_nbias
        lappend ys $yl
    }
}
m4_stub nbias $x_nbias [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
name_net nbias metal4 $x_nbias [dict get $row_y bleed,line] [expr {[lsearch $ports nbias] + 1}]

# supplies and the top taps come in from the east
set east {tp0 tn0 vdd vss}
proc east_x {net} {
    global east east_x
    return [expr {$east_x + [lsearch $east $net] * 0.8}]
}
foreach {row net} {cascode tp0 cascode tn0 cascode vdd tail_low vdd} {
    set x [east_x $net]
    via $x [track_of $row $net] 3 4
    dict lappend track_points $row,$net $x
}

# gate lines
foreach {row yc pitch above below line_side line_net} $mos_rows {
    set xs [dict get $line_points $row]
    hwire metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] \
        [dict get $row_y $row,line] 0.16
}

# tracks
dict for {key xs} $track_points {
    lassign [split $key ,] row net
    hwire metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] \
        [track_of $row $net] $track_w
}
foreach net {dn dp vdd} {
    set xs [dict get $track_points cascode,$net]
    name_net $net metal3 [expr {[tcl::mathfunc::min {*}$xs] + 0.1}] [track_of cascode $net] \
        [expr {[lsearch $ports $net] + 1}]
}
name_net gate metal3 [tcl::mathfunc::min {*}[dict get $track_points cascode,gate]] [track_of cascode gate]

# substrate ties below the rows, joined to vss in the east
foreach row [dict keys $mos_slots] {
    set y [dict get $row_y $row,tie]
    tie_strip [expr {[tcl::mathfunc::min {*}[dict get $unit_left $row]] - 0.2}] [expr {[east_x vss] + 0.5}] $y
    via [east_x vss] $y 1 4
}

# top resistors: dummy, n, p, p, n, dummy
# the halves of one side lie at equal distances from the middle, and their currents run one up, one down

set resistor_count 0
proc place_rppd {x y w l} {
    global resistor_count
    set name r[incr resistor_count]
    set b [place_centered $x $y [list magic::gencell sg13g2::rppd $name w $w l $l m 1 nx 1 bar 0 guard 0]]
    set half [body_half $l]
    if {abs(([lindex $b 3] - [lindex $b 1]) / 2.0 - $half - 0.43) > 0.001} {
        error "rppd $name of $l um drawn [expr {[lindex $b 3] - [lindex $b 1] - 0.86}] um long"
    }
    box 0um 0um 0um 0um
    set mw [expr {$w + 0.44}]
    set mh [expr {2 * $half + 1.26}]
    box [snap [expr {$x - $mw / 2.0}]]um [snap [expr {$y - $mh / 2.0}]]um [snap [expr {$x - $mw / 2.0}]]um [snap [expr {$y - $mh / 2.0}]]um
    getcell [marker_name $w $half]
    return $b
}

# metal1 bar over the contacts of a head, from the resistor's box, which magic gives as its poly
proc head_bar {b end} {
    lassign $b x1 y1 x2 y2
    if {$end eq "top"} {
        return [list [expr {$x1 + 0.02}] [expr {$y2 - 0.335}] [expr {$x2 - 0.02}] [expr {$y2 - 0.045}]]
    }
    return [list [expr {$x1 + 0.02}] [expr {$y1 + 0.045}] [expr {$x2 - 0.02}] [expr {$y1 + 0.335}]]
}

# The generator puts a row of via1 cuts on each head. Cuts of the joins keep 0.22 um from that row,
# so they lie beyond this level, outside the resistor.
proc cut_edge {b end} {
    lassign $b x1 y1 x2 y2
    return [expr {$end eq "top" ? $y2 + 0.13 : $y1 - 0.13}]
}

# pSD edge of a resistor, which sets the spacing of neighbours
proc implant_edge {b end} {
    return [expr {$end eq "top" ? [lindex $b 3] + 0.18 : [lindex $b 1] - 0.18}]
}

# metal1 up to metal$top over a box
proc plate {x1 y1 x2 y2 top} {
    for {set m 1} {$m <= $top} {incr m} {
        rect metal$m $x1 $y1 $x2 $y2
    }
}

# cut arrays from metal$from to metal$to over a box, which magic fills with as many cuts as fit
proc cuts {x1 y1 x2 y2 from to} {
    for {set m $from} {$m < $to} {incr m} {
        rect via$m $x1 $y1 $x2 $y2
    }
}

# a port on metal3 over a metal2 plate, through a 2 x 2 via2 array
proc port_pad {net x y port} {
    rect metal3 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    cuts [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}] 2 3
    name_net $net metal3 $x $y $port
}

# a dummy is shorted across its body in metal2
proc dummy_tie {x b} {
    vwire metal2 $x [expr {[lindex $b 1] + 0.19}] [expr {[lindex $b 3] - 0.19}] 0.4
}

proc port_of {net} {
    global ports segments
    if {[regexp {^t([np])(\d+)$} $net -> side k]} {
        return [expr {[llength $ports] + 1 + ($side eq "p" ? $segments + 1 : 0) + $k}]
    }
    return [expr {[lsearch $ports $net] + 1}]
}

set rt_x0 [expr {[east_x vss] + 2.6}]
set rt_bottom 3.03
set rt_y [snap [expr {$rt_bottom + 0.43 + [body_half $top_resistor_l]}]]
set rt_x {}
set rt_box {}
foreach role {dummy n p p n dummy} j {0 1 2 3 4 5} {
    set x [expr {$rt_x0 + $j * $top_resistor_pitch}]
    set b [place_rppd $x $rt_y $top_resistor_w $top_resistor_l]
    if {$role eq "dummy"} {
        dummy_tie $x $b
        via $x $rail_y 2 5
    } else {
        dict lappend rt_x $role $x
        dict lappend rt_box $role $b
    }
}
lassign [dict get $rt_x n] n_left n_right
lassign [dict get $rt_x p] p_left p_right
set n_left_box [lindex [dict get $rt_box n] 0]
set rt_top [lindex $n_left_box 3]
set rt_foot [lindex $n_left_box 1]

# The halves of a side join at their tops through straps of metal1 to metal3 with cut arrays, drawn
# alike on both sides. Side p's strap runs across its heads; side n's rises over its own heads and
# crosses above side p's, up to the substrate ring of the pair array.
set join_low [expr {$rt_top - 0.335}]
set join_cuts [expr {$rt_top + 0.13}]
set p_join [expr {$rt_top + 0.75}]
set n_join [expr {$p_join + 0.3}]
set join_top [dict create 1 [expr {$ring_y1 - 0.1}] 2 [expr {$ring_y1 + 0.7}] 3 [expr {$ring_y1 + 1.6}]]

set x1 [expr {$p_left - 1.0}]
set x2 [expr {$p_right + 1.0}]
plate $x1 $join_low $x2 $p_join 3
cuts [expr {$x1 + 0.1}] $join_cuts [expr {$x2 - 0.1}] [expr {$p_join - 0.1}] 1 3
name_net tp_mid metal3 [expr {($p_left + $p_right) / 2.0}] [expr {($join_low + $p_join) / 2.0}]

foreach x [list $n_left $n_right] {
    foreach m {1 2 3} {
        rect metal$m [expr {$x - 1.0}] $join_low [expr {$x + 1.0}] [dict get $join_top $m]
    }
    cuts [expr {$x - 0.9}] $join_cuts [expr {$x + 0.9}] [expr {$n_join - 0.12}] 1 3
}
set x1 [expr {$n_left - 1.0}]
set x2 [expr {$n_right + 1.0}]
foreach m {1 2 3} {
    rect metal$m $x1 $n_join $x2 [dict get $join_top $m]
}
cuts [expr {$x1 + 0.1}] [expr {$n_join + 0.1}] [expr {$x2 - 0.1}] [expr {[dict get $join_top 1] - 0.1}] 1 2
cuts [expr {$x1 + 0.1}] [expr {$n_join + 0.1}] [expr {$x2 - 0.1}] [expr {[dict get $join_top 2] - 0.1}] 2 3
name_net tn_mid metal3 [expr {($n_left + $n_right) / 2.0}] [expr {($n_join + [dict get $join_top 3]) / 2.0}]

# vdd enters both left halves at their feet from one strap, fed at its middle from the east riser
set feed_low 1.9
set feed_high [expr {$rt_foot + 0.335}]
set x1 [expr {$n_left - 1.0}]
set x2 [expr {$p_left + 1.0}]
plate $x1 $feed_low $x2 $feed_high 2
cuts [expr {$x1 + 0.1}] [expr {$feed_low + 0.1}] [expr {$x2 - 0.1}] [expr {$rt_foot - 0.13}] 1 2
set x0 [east_x vdd]
rect metal3 [expr {$x0 - 0.4}] $feed_low $x2 [expr {$feed_high - 0.05}]
cuts [expr {($n_left + $p_left) / 2.0 - 1.5}] [expr {$feed_low + 0.1}] [expr {($n_left + $p_left) / 2.0 + 1.5}] [expr {$rt_foot - 0.13}] 2 3
set y0 [expr {($feed_low + $feed_high - 0.05) / 2.0}]
rect metal4 [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x0 + 0.4}] [expr {$y0 + 0.4}]
cuts [expr {$x0 - 0.31}] [expr {$y0 - 0.31}] [expr {$x0 + 0.31}] [expr {$y0 + 0.31}] 3 4
m4_stub vdd $x0 $y0 [track_of cascode vdd]
set yt [track_of cascode vdd]
rect metal3 [expr {$x0 - 0.4}] [expr {$yt - 0.4}] [expr {$x0 + 0.4}] [expr {$yt + 0.4}]
rect metal4 [expr {$x0 - 0.4}] [expr {$yt - 0.4}] [expr {$x0 + 0.4}] [expr {$yt + 0.4}]
cuts [expr {$x0 - 0.31}] [expr {$yt - 0.31}] [expr {$x0 + 0.31}] [expr {$yt + 0.31}] 3 4

# vss: the east riser joins the row ties, the bus and the rail under the resistors
to_bus vss [east_x vss] $rail_y
via [east_x vss] $rail_y 4 5

# segment strings

# Same-side segments stand head to head in columns, joined across the gap by metal1 and metal2
# plates as wide as the heads. The columns are n, p, p, n: segments 0 to 15 rise in the first two,
# 16 to 30 fall in the last two from the same top, so segment k of side n lies beside segment k of
# side p and the two strings share their centroid.
set column_x0 [expr {$rt_x0 + 5 * $top_resistor_pitch + ($top_resistor_w + 0.44) / 2.0 + 1.3 + ($segment_w + 0.44) / 2.0}]
proc column_x {c} {global column_x0 column_pitch; return [expr {$column_x0 + $c * $column_pitch}]}
set segments [llength $segment_l]
set segment_box {}

proc stack {columns ks start direction} {
    global segment_l segment_w segment_gap segment_box
    set edge $start
    foreach k $ks {
        set l [lindex $segment_l $k]
        set half [expr {[body_half $l] + 0.61}]
        set y [snap [expr {$edge + $direction * $half}]]
        foreach {c side} $columns {
            dict set segment_box $side$k [place_rppd [column_x $c] $y $segment_w $l]
        }
        set edge [expr {$y + $direction * ($half + $segment_gap)}]
    }
}
set rising {}
for {set k 0} {$k < $rising_segments} {incr k} {
    lappend rising $k
}
set falling {}
for {set k $rising_segments} {$k < $segments} {incr k} {
    lappend falling $k
}
stack {0 n 1 p} $rising [implant_edge $n_left_box bottom] 1
set string_top [lindex [dict get $segment_box n[lindex $rising end]] 3]
stack {3 n 2 p} $falling [implant_edge [dict get $segment_box n[lindex $rising end]] top] -1

# joins inside a column, each with a port at its middle
foreach side {n p} {
    for {set k 1} {$k < $segments} {incr k} {
        if {$k == $rising_segments} {
            continue
        }
        set lower [dict get $segment_box $side[expr {$k - 1}]]
        set upper [dict get $segment_box $side$k]
        if {$k > $rising_segments} {
            lassign [list $upper $lower] lower upper
        }
        lassign [head_bar $lower top] x1 y1 x2
        set y2 [lindex [head_bar $upper bottom] 3]
        plate $x1 $y1 $x2 $y2 2
        cuts [expr {$x1 + 0.1}] [cut_edge $lower top] [expr {$x2 - 0.1}] [cut_edge $upper bottom] 1 2
        port_pad t$side$k [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [port_of t$side$k]
    }
}

# the top resistors feed t0 at the foot of the first two columns; side n's strap passes under the
# east dummy, side p's runs below it and takes metal3 as well once past the clamp gate line
set n0_bar [head_bar [dict get $segment_box n0] bottom]
set p0_bar [head_bar [dict get $segment_box p0] bottom]
set foot_high [expr {$rt_foot + 0.335}]
set foot_cuts [expr {$rt_foot - 0.13}]
set n_low 1.9
set n_high [expr {$rt_foot - 0.28}]
set p_low 0.2
set p_high 1.6
set gate_y {tp0 0.2 tn0 1.0}
set gate_x [expr {$n_right + 2.0}]

set x1 [expr {$n_right - 1.0}]
set x2 [lindex $n0_bar 2]
plate $x1 $n_low [expr {$n_right + 1.0}] $foot_high 3
plate [lindex $n0_bar 0] $n_low $x2 $foot_high 3
plate $x1 $n_low $x2 $n_high 3
cuts [expr {$x1 + 0.1}] [expr {$n_low + 0.1}] [expr {$x2 - 0.1}] [expr {$n_high - 0.1}] 1 3
name_net tn0 metal3 [column_x 0] [expr {($n_low + $foot_high) / 2.0}] [port_of tn0]

set x1 [expr {$p_right - 1.0}]
set x2 [lindex $p0_bar 2]
set x3 [expr {$gate_x + 0.6}]
plate $x1 $p_low [expr {$p_right + 1.0}] $foot_high 2
plate $x1 $p_low $x2 $p_high 2
plate [lindex $p0_bar 0] $p_low $x2 $foot_high 3
rect metal3 $x3 $p_low $x2 $p_high
cuts [expr {$x1 + 0.1}] [expr {$p_high + 0.12}] [expr {$p_right + 0.9}] $foot_cuts 1 2
cuts [expr {$x1 + 0.1}] [expr {$p_low + 0.1}] [expr {$x3 - 0.12}] [expr {$p_high - 0.1}] 1 2
cuts [expr {$x3 + 0.1}] [expr {$p_low + 0.1}] [expr {$x2 - 0.1}] [expr {$p_high - 0.1}] 1 3
cuts [expr {[lindex $p0_bar 0] + 0.1}] [expr {$p_high + 0.12}] [expr {$x2 - 0.1}] $foot_cuts 1 3
name_net tp0 metal3 [column_x 1] [expr {($n_low + $foot_high) / 2.0}] [port_of tp0]

# clamp gates from the east risers to the top taps, gate current only
foreach net {tp0 tn0} {
    set y [dict get $gate_y $net]
    via [east_x $net] $y 3 4
    m4_stub $net [east_x $net] $y [track_of cascode $net]
}
set y [dict get $gate_y tp0]
hwire metal3 [east_x tp0] [expr {$p_right - 0.6}] $y $track_w
via [expr {$p_right - 0.6}] [expr {$y + 0.2}] 2 3
set y [dict get $gate_y tn0]
hwire metal3 [east_x tn0] $gate_x $y $track_w
vwire metal3 $gate_x [expr {$y - $track_w / 2.0}] [expr {$n_low + 0.2}] $track_w

# Sense ends at the foot of the last two columns. At code 31 the collector current leaves through
# the same port that the second stage senses, so this port is a plate with cut arrays as well.
foreach side {n p} {
    set b [dict get $segment_box $side[expr {$segments - 1}]]
    lassign [head_bar $b bottom] x1 y1 x2 y2
    set y0 [expr {[lindex $b 1] - 1.1}]
    plate $x1 $y0 $x2 $y2 3
    cuts [expr {$x1 + 0.1}] [expr {$y0 + 0.1}] [expr {$x2 - 0.1}] [cut_edge $b bottom] 1 3
    name_net t$side$segments metal3 [expr {($x1 + $x2) / 2.0}] [expr {($y0 + [cut_edge $b bottom]) / 2.0}] [port_of t$side$segments]
}

# turns at the top: side p joins its two inner columns straight across, side n rises in its
# outer columns and crosses above side p's plate
set k $rising_segments
set top_bar [expr {$string_top - 0.335}]
set top_cuts [expr {$string_top + 0.13}]
set p_plate [expr {$string_top + 2.6}]
set n_band [expr {$p_plate + 0.4}]
set n_plate [expr {$n_band + 3.6}]

set x1 [lindex [head_bar [dict get $segment_box p[expr {$k - 1}]] top] 0]
set x2 [lindex [head_bar [dict get $segment_box p$k] top] 2]
plate $x1 $top_bar $x2 $p_plate 3
cuts [expr {$x1 + 0.1}] $top_cuts [expr {$x2 - 0.1}] [expr {$p_plate - 0.1}] 1 3
name_net tp$k metal3 [expr {($x1 + $x2) / 2.0}] [expr {($top_cuts + $p_plate) / 2.0}] [port_of tp$k]

set rise_left [head_bar [dict get $segment_box n[expr {$k - 1}]] top]
set rise_right [head_bar [dict get $segment_box n$k] top]
foreach bar [list $rise_left $rise_right] {
    set x1 [lindex $bar 0]
    set x2 [lindex $bar 2]
    plate $x1 $top_bar $x2 $n_plate 3
    cuts [expr {$x1 + 0.1}] $top_cuts [expr {$x2 - 0.1}] [expr {$n_band - 0.12}] 1 3
}
set x1 [lindex $rise_left 0]
set x2 [lindex $rise_right 2]
plate $x1 $n_band $x2 $n_plate 3
cuts [expr {$x1 + 0.1}] [expr {$n_band + 0.1}] [expr {$x2 - 0.1}] [expr {$n_plate - 0.1}] 1 3
name_net tn$k metal3 [expr {($x1 + $x2) / 2.0}] [expr {($n_band + $n_plate) / 2.0}] [port_of tn$k]

# vss rail under the top resistors, named at the east edge
set x_right [expr {[column_x 3] + 12.2}]
hwire metal5 0.0 $x_right $rail_y $bus_w
name_net vss metal5 [expr {$x_right - 0.5}] $rail_y [port_of vss]

# buses, each only as long as its ends
foreach net $buses {
    set xs [dict get $bus_ends $net]
    set y [dict get $bus_y $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    hwire metal5 $x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] $y $bus_w
    if {$net ne "vss"} {
        name_net $net metal5 [expr {$x1 + 0.5}] $y
    }
}

# write

select top cell
puts "input_stage: [box values]"
gds write $out_gds
quit -noprompt
