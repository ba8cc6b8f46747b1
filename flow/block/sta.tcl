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
# The worst path of each kind: its end points, arrivals and slack, for plankstack.sta.
foreach kind {max min} {
    set path_end [lindex [find_timing_paths -path_delay $kind] 0]
    set points [get_property $path_end points]
    set first [lindex $points 0]
    set last [lindex $points end]
    puts "STA_PATH: $kind [get_full_name [get_property $first pin]] [get_property $first arrival]\
          [get_full_name [get_property $last pin]] [get_property $last arrival]\
          [get_property $path_end slack] [llength $points]"
}
