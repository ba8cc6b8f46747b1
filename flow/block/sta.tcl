# Static timing of the routed block at one corner: every Liberty file of the
# corner, the block netlist, the project SDC and derates as they are, and the
# corner's SPEF. Run: sta -no_init -exit sta.tcl   (inputs via env; times in ns)
foreach lib [split [string trim $::env(STA_LIBS)] " "] { read_liberty $lib }
read_verilog $::env(STA_NETLIST)
link_design $::env(STA_TOP)
read_sdc $::env(STA_SDC)
source $::env(STA_DERATE)
read_spef $::env(STA_SPEF)
report_parasitic_annotation -report_unannotated
foreach clock [all_clocks] { puts "STA_CLOCK: [get_property $clock name] [get_property $clock period]" }
report_checks -path_delay max -fields {slew cap input_pins} -digits 4 > $::env(STA_REPORT)
report_checks -path_delay min -fields {slew cap input_pins} -digits 4 >> $::env(STA_REPORT)
# The worst path of each kind: its end points, arrivals and slack, then every point
# of it (pin, edge, instance, lib cell and pin, direction, net) and the loads of every net a cell on it
# drives, for plankstack.sta's independent figure from the Liberty tables and SPEF.
proc sta_edge {point} {
    set e [$point edge]
    if {$e in {^ rise r}} { return rise }
    if {$e in {v fall f}} { return fall }
    error "sta.tcl: unknown transition '$e' at [get_full_name [get_property $point pin]]"
}
proc sta_net {pin} {
    if {[get_property $pin is_port]} { return "" }
    return [get_nets -quiet -of_objects $pin]
}
# One path: its end points, arrivals and slack, every point, the loads of every net a
# cell on it drives, and the logic value OpenSTA holds on every input pin of each cell
# on it (0, 1, or X: no constant; the independent figure picks a cell's arc by its
# related pin and, where several arcs share a pin pair, by the `when` these allow).
proc sta_report_path {kind path_end} {
    set points [get_property $path_end points]
    set first [lindex $points 0]
    set last [lindex $points end]
    puts "STA_PATH: $kind [get_full_name [get_property $first pin]] [get_property $first arrival]\
          [get_full_name [get_property $last pin]] [get_property $last arrival]\
          [get_property $path_end slack] [llength $points]"
    set k 0
    set nets {}
    set insts {}
    foreach point $points {
        set pin [get_property $point pin]
        set net [sta_net $pin]
        set net_name [expr {$net eq "" ? "-" : [get_full_name $net]}]
        if {[get_property $pin is_port]} {
            set what "port - - [get_full_name $pin]"
        } else {
            set inst [$pin instance]
            set what "cell [get_full_name $inst] [get_property $inst ref_name] [get_property $pin lib_pin_name]"
            if {[lsearch -exact $insts [get_full_name $inst]] < 0} { lappend insts [get_full_name $inst] }
        }
        puts "STA_POINT: $kind $k [get_full_name $pin] [sta_edge $point] $what\
              [get_property $pin direction] $net_name"
        if {$net ne "" && [get_property $pin direction] eq "output"} { lappend nets $net }
        incr k
    }
    foreach net $nets {
        set net_name [get_full_name $net]
        foreach pin [get_pins -quiet -of_objects $net] {
            if {[get_property $pin direction] eq "input"} {
                puts "STA_LOAD: $kind $net_name cell [get_full_name $pin] [get_property [$pin instance] ref_name]\
                      [get_property $pin lib_pin_name]"
            }
        }
        foreach port [get_ports -quiet -of_objects $net] {
            if {[get_property $port direction] eq "output"} {
                puts "STA_LOAD: $kind $net_name port [get_full_name $port] - -"
            }
        }
    }
    foreach inst $insts {
        foreach pin [get_pins -quiet -of_objects [get_cells $inst]] {
            if {[get_property $pin direction] eq "input"} {
                puts "STA_PIN_VALUE: $kind $inst [get_property $pin lib_pin_name] [sta::pin_sim_logic_value $pin]"
            }
        }
    }
}
# The worst max and min paths of the block, and the worst max path from each input
# port (kind from:<port>): whatever port the worst path starts at, each is checked.
# find_timing_paths gives the worst path of each path group (the clock's, and e.g. the
# asynchronous recovery/removal checks of a reset pin); sorted by slack, the first is
# the worst of them all. STA_FROM_PORTS=0 leaves out the paths from each input port.
foreach kind {max min} {
    sta_report_path $kind [lindex [find_timing_paths -path_delay $kind -sort_by_slack] 0]
}
if {![info exists ::env(STA_FROM_PORTS)] || $::env(STA_FROM_PORTS)} {
    set input_names {}
    foreach port [all_inputs] { lappend input_names [get_full_name $port] }
    foreach port [lsort $input_names] {
        set ends [find_timing_paths -path_delay max -from [get_ports $port] -sort_by_slack]
        if {[llength $ends]} { sta_report_path "from:$port" [lindex $ends 0] }
    }
}
# The worst setup and hold checks at the clocked cells' data pins (the latches): the
# data path, then the check: the required time, the library's setup or hold value
# (margin) and the clock's arrival at the check pin (through the pulse generator).
set data_pins [all_registers -data_pins]
foreach {kind delay} {setup max hold min} {
    if {![llength $data_pins]} { break }
    set ends [find_timing_paths -path_delay $delay -to $data_pins -sort_by_slack]
    if {![llength $ends]} { continue }
    set pe [lindex $ends 0]
    sta_report_path $kind $pe
    set clk_path [$pe target_clk_path]
    puts "STA_CHECK: $kind [get_full_name [$pe pin]] [sta::format_time [$pe data_required_time] 6]\
          [sta::format_time [$pe margin] 6] [sta::format_time [$pe target_clk_delay] 6]\
          [$pe is_latch_check] [$pe check_role]\
          [get_full_name [get_property $clk_path pin]] [sta_edge $clk_path]"
}
# Design-rule checks (the SDC's set_max_transition and set_max_fanout, the Liberty's
# max_capacitance): violations, worst slack and its limit of each (a slack below 0 is
# a violation; a limit of 1e30 or more: none set).
puts "STA_DRV: slew [sta::max_slew_violation_count] [sta::max_slew_check_slack] [sta::max_slew_check_limit]"
puts "STA_DRV: capacitance [sta::max_capacitance_violation_count] [sta::max_capacitance_check_slack]\
      [sta::max_capacitance_check_limit]"
# (sta::max_fanout_violation_count crashes OpenSTA 3.1: the fanout violators are
# counted in report_check_types' list instead.)
with_output_to_variable fanout_violators { report_check_types -max_fanout -violators }
puts "STA_DRV: fanout [regexp -all {VIOLATED} $fanout_violators] [sta::max_fanout_check_slack]\
      [sta::max_fanout_check_limit]"
