# Sign-off timing of the routed logic at one library corner (openroad -exit flow/sta.tcl)

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "sta.tcl: $name is not set"
    }
    return $::env($name)
}

proc require_file {path} {
    if {![file isfile $path]} {
        error "sta.tcl: missing file $path"
    }
    return $path
}

set corner [require_env STA_CORNER]
set results [require_env STA_RESULTS]
set libraries [require_env STA_LIBERTY]

# corner and its Liberty
# A library of the other corner in the list would time a mixed design, so every file must carry
# the corner's own process tag.
switch -- $corner {
    slow { set tag _SS_ }
    fast { set tag _FF_ }
    default { error "sta.tcl: STA_CORNER must be slow or fast, not '$corner'" }
}
set loaded {}
foreach library $libraries {
    require_file $library
    if {[string first $tag [file tail $library]] < 0} {
        error "sta.tcl: $library is not a $corner-corner library"
    }
    if {[lsearch -exact $loaded $library] >= 0} {
        continue
    }
    read_liberty $library
    lappend loaded $library
}
puts "corner: $corner"
foreach library $loaded {
    puts "liberty: $library"
}

# OpenSTA reports in the Liberty's time unit (ps on asap7), so scale to ns ourselves.
set scale [expr {[sta::unit_scale time] / 1e-9}]
puts "time unit: [sta::unit_scale_abbreviation time]s"

# routed design and constraints
read_db [require_file [file join $results 6_final.odb]]
read_sdc [require_file [file join $results 6_final.sdc]]
set_propagated_clock [all_clocks]
set clocks {}
foreach clock [all_clocks] {
    lappend clocks [format "%s %.3f ns" [get_name $clock] [expr {[get_property $clock period] * $scale}]]
}
puts "clocks: [join $clocks {, }]"

# parasitics
set spef [file join $results 6_final.spef]
if {[file isfile $spef]} {
    read_spef $spef
    puts "parasitics: extracted, $spef"
} else {
    source [require_file [file join [require_env FLOW_HOME] platforms asap7 setRC.tcl]]
    estimate_parasitics -placement
    puts "parasitics: placement estimate, no SPEF in $results"
}

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Every instance with signal pins needs a Liberty cell of this corner, or its arcs are silently untimed.
set missing 0
foreach instance [get_cells *] {
    set master [get_property $instance ref_name]
    if {[get_lib_cells -quiet */$master] eq "" && [llength [get_pins -quiet -of_objects $instance]] > 0} {
        puts "no liberty cell: [get_full_name $instance] ($master)"
        incr missing
    }
}
if {$missing > 0} {
    error "sta.tcl: $missing instances have no $corner-corner Liberty cell"
}

check_setup -verbose

# A register with no clock drops out of every path, so the worst slack would leave it out unseen.
set unclocked 0
set registers [all_registers -clock_pins]
foreach pin $registers {
    if {[llength [get_property $pin clocks]] == 0} {
        incr unclocked
    }
}
puts "unclocked register pins: $unclocked of [llength $registers]"
if {$unclocked > 0} {
    error "sta.tcl: $unclocked register clock pins have no clock, so their paths are untimed"
}

foreach {check limit} {setup max hold min} {
    set slack [worst_slack -$limit]
    if {abs($slack) > 1e12} {
        error "sta.tcl: no constrained $check path at the $corner corner"
    }
    puts [format "worst %s slack: %.4f ns" $check [expr {$slack * $scale}]]
}

puts "worst setup path:"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "worst hold path:"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "sta done"
