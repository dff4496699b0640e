# Read a fresh Liberty and the SDC of its late cell derates; every line must derate a cell of it.

namespace eval arbti {
    variable applied 0
}

proc arbti_read_liberty {liberty} {
    if {![file isfile $liberty]} {
        error "read_sdc.tcl: the Liberty $liberty is missing"
    }
    read_liberty $liberty
}

# Each derate line is checked before OpenSTA reads the file, because OpenSTA only warns of a
# pattern that matches no cell and then goes on without the derate.
proc arbti_derate_lines {sdc} {
    if {![file isfile $sdc]} {
        error "read_sdc.tcl: the SDC $sdc is missing"
    }
    set channel [open $sdc]
    set lines [split [read $channel] "\n"]
    close $channel

    set derates {}
    set seen [dict create]
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set where "[file tail $sdc] line $number"
        if {![regexp {^set_timing_derate -late -cell_delay -(rise|fall) (\S+) \[get_lib_cells ([^][[:space:];$\\]+)\]$} \
                  $text -> edge value pattern]} {
            error "$where is not a late cell derate of one library cell: $text"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "$where has no positive derate: $text"
        }
        set cells [get_lib_cells -quiet $pattern]
        if {$cells eq {}} {
            error "$where matches no cell of the libraries read: $text"
        }

        # OpenSTA keeps one derate per cell and edge, so a second one would silently replace the first
        foreach cell $cells {
            set key "[get_full_name $cell] $edge"
            if {[dict exists $seen $key]} {
                error "$where derates $key again after [dict get $seen $key]: $text"
            }
            dict set seen $key $where
        }
        lappend derates $text
    }
    if {$derates eq {}} {
        error "read_sdc.tcl: [file tail $sdc] holds no derate"
    }
    return $derates
}

# Count the derates OpenSTA applies by wrapping its command while the file is read.
# In a timing session call this after link_design, because link_design drops the derates
# read before it without a word.
proc arbti_read_derates {sdc} {
    set derates [arbti_derate_lines $sdc]
    set arbti::applied 0
    rename ::set_timing_derate ::arbti::sta_set_timing_derate
    proc ::set_timing_derate {args} {
        incr arbti::applied
        ::arbti::sta_set_timing_derate {*}$args
    }
    try {
        read_sdc $sdc
    } finally {
        rename ::set_timing_derate {}
        rename ::arbti::sta_set_timing_derate ::set_timing_derate
    }
    if {$arbti::applied != [llength $derates]} {
        error "read_sdc.tcl: OpenSTA applied $arbti::applied of the [llength $derates] derates of [file tail $sdc]"
    }
    return $arbti::applied
}
