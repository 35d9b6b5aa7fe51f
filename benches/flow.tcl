#!/usr/bin/env tclsh

namespace eval ::intrim::flow {}

# The lines 'flow corner NAME setup S hold H', 'flow unrouted N' and
# 'flow antenna N' of flow/report.tcl, as a dict. Both corners and both
# counts must be there exactly once.
proc ::intrim::flow::read_report {text} {
    set found {}
    foreach line [split $text \n] {
        if {![string match "flow *" $line]} {
            continue
        }
        if {[regexp {^flow corner (slow|fast) setup (\S+) hold (\S+)$} $line -> corner setup hold]} {
            foreach value [list $setup $hold] {
                if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                    error "slack '$value' at corner $corner is not a number"
                }
            }
            set key corner.$corner
            set value [list $setup $hold]
        } elseif {[regexp {^flow (unrouted|antenna) (\d+)$} $line -> key value]} {
        } else {
            error "line not understood: $line"
        }
        if {[dict exists $found $key]} {
            error "$key reported twice"
        }
        dict set found $key $value
    }
    foreach key {corner.slow corner.fast unrouted antenna} {
        if {![dict exists $found $key]} {
            error "the report has no $key"
        }
    }
    return $found
}

# detailed-routing errors from the flow's metrics of the route stage
proc ::intrim::flow::read_drc {text} {
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(-?\d+)\s*[,\}]} $text -> count]} {
        error "the route metrics have no detailedroute__route__drc_errors"
    }
    if {$count < 0} {
        error "negative drc count $count"
    }
    return $count
}

# worst setup and hold slack over both corners, and all violations
proc ::intrim::flow::figures {report drc} {
    lassign [dict get $report corner.slow] slow_setup slow_hold
    lassign [dict get $report corner.fast] fast_setup fast_hold
    return [dict create \
        setup_slack_ns [expr {min($slow_setup, $fast_setup)}] \
        hold_slack_ns [expr {min($slow_hold, $fast_hold)}] \
        violations [expr {$drc + [dict get $report unrouted] + [dict get $report antenna]}]]
}

proc ::intrim::flow::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc ::intrim::flow::main {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        puts stderr "flow: FLOW_HOME does not name the flow's folder"
        exit 1
    }
    set flow $::env(FLOW_HOME)
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work

    # The flow runs inside build/flow. Its tools keep history and runtime
    # files under HOME, XDG_RUNTIME_DIR and TMPDIR, so those point there too.
    foreach folder {home runtime tmp} {
        file mkdir [file join $work $folder]
    }
    file attributes [file join $work runtime] -permissions 0700
    set log [file join $work make.log]
    if {[catch {exec env HOME=$work/home XDG_RUNTIME_DIR=$work/runtime TMPDIR=$work/tmp \
            make -C $work -f $flow/Makefile DESIGN_CONFIG=$root/flow/config.mk \
            PROJECT_ROOT=$root WORK_HOME=$work NUM_CORES=1 finish > $log 2>@1}]} {
        puts stderr "flow: make failed, last lines of $log:"
        puts stderr [join [lrange [split [read_file $log] \n] end-20 end] \n]
        exit 1
    }

    set results [file join $work results ihp-sg13g2 trim_reg base]
    set platform [file join $flow platforms ihp-sg13g2]
    set report_log [file join $work report.log]
    if {[catch {exec env HOME=$work/home XDG_RUNTIME_DIR=$work/runtime TMPDIR=$work/tmp \
            RESULTS_DIR=$results PLATFORM_DIR=$platform \
            openroad -exit -no_init -threads 1 $root/flow/report.tcl > $report_log 2>@1}]} {
        puts stderr "flow: the timing report failed, see $report_log"
        exit 1
    }
    if {[catch {
        set report [read_report [read_file $report_log]]
        set drc [read_drc [read_file [file join $work logs ihp-sg13g2 trim_reg base 5_2_route.json]]]
    } message]} {
        puts stderr "flow: $message"
        exit 1
    }

    foreach corner {slow fast} {
        lassign [dict get $report corner.$corner] setup hold
        puts "corner $corner: setup slack $setup ns, hold slack $hold ns"
    }
    puts "routing: $drc drc errors, [dict get $report unrouted] unrouted nets, [dict get $report antenna] antenna violations"
    dict for {name value} [figures $report $drc] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::intrim::flow::main
}
