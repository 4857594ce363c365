# sta -no_init -exit tools/ctrl_timing.tcl, from the project's root, with CTRL_CORNER,
# CTRL_LIBERTY and CTRL_RESULTS set: the routed ctrl at one corner, derates on
set corner $::env(CTRL_CORNER)
set results $::env(CTRL_RESULTS)
set sta_recovery_removal_checks_enabled 1

read_liberty $::env(CTRL_LIBERTY)
read_verilog $results/6_final.v
link_design ctrl
read_spef $results/6_final.spef

set ::clock_tree_built 1
source flow/ctrl/ctrl.sdc

# set_load in the constraints is timed wrongly until the parasitics are read again
read_spef $results/6_final.spef

proc captured {command} {
    sta::redirect_string_begin
    uplevel 1 $command
    return [sta::redirect_string_end]
}

proc line_count {text} {
    return [llength [lsearch -all -inline -not [split $text "\n"] {}]]
}

# a clock-tree dummy load drives no net, so only drivers with a load count
proc unannotated_drivers {} {
    set count 0
    foreach line [split [captured {report_parasitic_annotation -report_unannotated}] "\n"] {
        set name [string trim $line]
        if {$name eq "" || [string match "Found *" $name]} continue
        set pin [get_pins -quiet $name]
        if {$pin eq ""} {
            incr count
            continue
        }
        set net [$pin net]
        if {$net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} {
            incr count
        }
    }
    return $count
}

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner = $corner"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"
puts "check_setup_issues = [line_count [captured {check_setup -verbose}]]"
puts "unannotated_drivers = [unannotated_drivers]"
