# Slow-input guard: a late cell derate holds only while each arc's input slew stays within its fresh delay.

# Source this after the fresh Liberty, the design, its constraints and the derates are read.
# OpenSTA derates delays when it adds them to arrivals and keeps the Liberty table value on
# the timing graph, so the arc delay read here is the fresh one even with the derates set.

proc arbti_slow_input_arcs {count} {
    set ends [find_timing_paths -path_delay max -group_path_count $count -endpoint_path_count $count]
    if {$ends eq {}} {
        error "slow_inputs.tcl: no timed path to inspect; the constraints time nothing"
    }
    set scene [sta::cmd_scene]
    set found {}
    foreach end $ends {
        set points [get_property $end points]
        set start "[get_full_name [get_property $end startpoint]] [arbti_edge_word [[lindex $points 0] edge]]"
        set finish "[get_full_name [get_property $end endpoint]] [arbti_edge_word [[lindex $points end] edge]]"
        set before {}
        foreach point $points {
            if {$before ne {}} {
                set finding [arbti_slow_input_arc $before $point $scene]
                if {$finding ne {}} {
                    lappend found "path $start -> $finish: $finding"
                }
            }
            set before $point
        }
    }
    return $found
}

# One step of a path: empty for a net or a cell arc within its fresh delay
proc arbti_slow_input_arc {before point scene} {
    set from [$before pin]
    set to [$point pin]
    set from_edge [$before edge]
    set to_edge [$point edge]

    # Fresh delay of the arc the path takes
    set cell_edges 0
    set fresh {}
    foreach edge [get_timing_edges -from $from -to $to] {
        if {[$edge role] eq "wire"} {
            continue
        }
        incr cell_edges
        foreach arc [$edge timing_arcs] {
            if {[$arc from_edge] eq $from_edge && [$arc to_edge] eq $to_edge} {
                set delay [sta::time_sta_ui [$edge arc_delay $arc $scene max]]
                if {$fresh eq {} || $delay > $fresh} {
                    set fresh $delay
                }
            }
        }
    }
    if {$cell_edges == 0} {
        return {}
    }
    set arc_name "[get_full_name $from] [arbti_edge_word $from_edge] to [get_full_name $to] [arbti_edge_word $to_edge]"
    if {$fresh eq {}} {
        error "slow_inputs.tcl: no timing arc of $arc_name carries the path"
    }

    # Input slew against the fresh delay
    set slew [get_property $from slew_max_[arbti_edge_word $from_edge]]
    if {$slew <= $fresh} {
        return {}
    }
    set derated [expr {[get_property $point arrival] - [get_property $before arrival]}]
    set instance [$from instance]
    return [format "%s (%s) %s %s to %s %s, input slew %.4f ns over fresh delay %.4f ns (%.4f ns derated)" \
                [get_full_name $instance] [get_name [$instance cell]] \
                [get_property $from lib_pin_name] [arbti_edge_word $from_edge] \
                [get_property $to lib_pin_name] [arbti_edge_word $to_edge] $slew $fresh $derated]
}

proc arbti_edge_word {edge} {
    return [dict get {^ rise v fall} $edge]
}

# The guard: quiet when every arc holds, else a failure naming each path for the aged Liberty
proc arbti_slow_inputs {count} {
    set found [arbti_slow_input_arcs $count]
    if {$found ne {}} {
        error "slow_inputs.tcl: time these paths with the aged Liberty, their input slews exceed fresh delays:\n[join $found \n]"
    }
}
