# figures.tcl: times the routed gsc_ctrl afresh at one Liberty corner, as sign-off does (one
# corner a session, the committed SDC, the flow's own extraction, clocks propagated), and writes
# what it measures as "name value" lines to $GSC_FIGURES. benches/flow.sh runs it through the
# flow's Makefile (make ... run RUN_SCRIPT=flow/figures.tcl GSC_CORNER=slow|fast|typ), which
# gives it the kit's variables; a figure it cannot measure is not written.
#   slow: setup and recovery slack (ns), max slew, capacitance and fanout violations
#   fast: hold and removal slack (ns), the same violations
#   typ : power (mW) at 250 MHz, OpenSTA's default activity (0.1 of the clock on the inputs,
#         propagated through the logic), and the check of the constraints

set corner $::env(GSC_CORNER)
switch -- $corner {
    slow    { set libs $::env(WC_NLDM_LIB_FILES) }
    fast    { set libs $::env(BC_NLDM_LIB_FILES) }
    typ     { set libs $::env(TC_NLDM_LIB_FILES) }
    default { error "GSC_CORNER is slow, fast or typ, not $corner" }
}

source $::env(PLATFORM_TCL)
foreach lib $libs { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(GSC_SDC)
set_propagated_clock [all_clocks]

set out [open $::env(GSC_FIGURES) a]
proc figure {name value} {
    global out corner
    if {![string is double -strict $value] || abs($value) > 1e20} {
        puts "figures.tcl: $name at $corner is not a number: $value"
        return
    }
    puts $out "$name $value"
    puts "figures.tcl: $corner $name = $value"
}

# Slack in the SDC's unit (ps) to ns; no path at all leaves it infinite, and unwritten.
proc slack_ns {min_max} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $min_max]]
    return [expr {$slack / 1000.0}]
}

report_units
switch -- $corner {
    slow {
        report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
        figure setup_slack_ns [slack_ns max]
    }
    fast {
        report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
        figure hold_slack_ns [slack_ns min]
    }
    typ {
        # Every register clocked, every endpoint constrained, no loop: else the slack figures
        # would leave paths out. (div16 and refo have no input delay by design.)
        set clean [check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
                       -no_output_delay -loops -generated_clocks]
        figure constraints_clean [expr {$clean ? 1 : 0}]
        report_power
        lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
        figure power_mw [expr {$total * 1e3}]
    }
}
if {$corner ne "typ"} {
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    figure max_slew_violations [sta::max_slew_violation_count]
    figure max_cap_violations [sta::max_capacitance_violation_count]
    figure max_fanout_violations [sta::max_fanout_violation_count]
}
close $out
