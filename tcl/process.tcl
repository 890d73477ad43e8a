# Process code arithmetic for the process command bench

namespace eval process {
    variable window_us 8.0
    variable sections {tt ss ff sf fs}
}

# Lines "name = number" into a dict, names in lower case. A value that is not a
# finite number is kept as text, so that figure can refuse it by name.
proc process::read_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures [string tolower $name] $value
        }
    }
    return $figures
}

proc process::figure {figures name} {
    set key [string tolower $name]
    if {![dict exists $figures $key]} {
        error "no line '$name = number' was found"
    }
    set value [dict get $figures $key]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$name is '$value', not a number"
    }
    return [expr {double($value)}]
}

# The counter counts whole ring periods in the window.
proc process::pcode {freq_mhz} {
    variable window_us
    if {![string is double -strict $freq_mhz] || $freq_mhz <= 0} {
        error "frequency '$freq_mhz' MHz is not a positive number"
    }
    return [expr {int(floor($window_us * $freq_mhz))}]
}

# Smaller of the two adjacent steps, in percent. A misordered section gives a
# negative step, which the limit then rejects.
proc process::step_pct {slow typical fast} {
    foreach value [list $slow $typical $fast] {
        if {![string is double -strict $value] || $value <= 0} {
            error "process code '$value' is not a positive number"
        }
    }
    set lower [expr {100.0 * ($typical - $slow) / double($slow)}]
    set upper [expr {100.0 * ($fast - $typical) / double($typical)}]
    return [expr {min($lower, $upper)}]
}

# Header with the transistor section swapped, passives nominal, 27 C and 1.8 V.
proc process::swap_header {text section} {
    variable sections
    if {$section ni $sections} {
        error "unknown process section '$section'"
    }
    set alternatives [join $sections |]
    set found [dict create fet 0 corner 0 cells 0 temp 0 vdd 0]
    set lines {}
    foreach line [split $text \n] {
        if {[regsub "parameters_fet_($alternatives)\\.spice" $line "parameters_fet_$section.spice" line]} {
            dict incr found fet
        } elseif {[regsub "corners/($alternatives)/specialized_cells\\.spice" $line "corners/$section/specialized_cells.spice" line]} {
            dict incr found cells
        } elseif {[regsub "corners/($alternatives)\\.spice" $line "corners/$section.spice" line]} {
            dict incr found corner
        } elseif {[regexp -nocase {^\s*\.temp\M} $line]} {
            set line ".temp 27"
            dict incr found temp
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=1.8"
            dict incr found vdd
        } else {
            regsub {parameters_res_(high|low)\.spice} $line parameters_res_nom.spice line
            regsub {parameters_cap_(high|low)\.spice} $line parameters_cap_nom.spice line
            regsub {rescap/res_(high|low)__cap_(high|low)} $line rescap/res_typical__cap_typical line
        }
        lappend lines $line
    }
    dict for {part count} $found {
        if {$count != 1} {
            error "the header has $count lines of kind '$part', where exactly one is needed"
        }
    }
    return [join $lines \n]
}
