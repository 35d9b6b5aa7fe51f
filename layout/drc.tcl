# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/drc.tcl

if {[catch {
    if {![file exists build/layout/input_stage.gds]} {
        error "build/layout/input_stage.gds is missing"
    }
    gds readonly true
    gds read build/layout/input_stage.gds
    load input_stage
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    foreach {why boxes} [drc listall why] {
        puts "input_stage: [llength $boxes] x $why"
    }
} problem]} {
    puts "input_stage: magic drc did not run: $problem"
    exit 1
}

puts "input_stage: $errors magic drc errors"
if {$errors != 0} {
    exit 1
}
quit -noprompt
