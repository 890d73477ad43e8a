# Real-number model arithmetic: block-run records, fits and the agreement figure

namespace eval model {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable window 4096
    variable area_ratio 8.0
    variable ptat_copy 1.86

    # fields after the tag of each record that the decks print
    variable fields {
        core     {index temp supply ip_ring is_ring vbe}
        ring     {index temp supply current freq}
        procring {index temp supply freq}
        wake     {index temp supply wake_ns}
        analog   {sum_ns ptat_ns drift_pct}
    }
}

proc model::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$what is '$value', not a number"
    }
    return [expr {double($value)}]
}

# Records "TAG field field ..." of one kind from a deck's log, as a list of
# dicts. A record with the wrong field count or a field that is not a number
# is refused, and so is a log without any record of that kind.
proc model::records {text tag} {
    variable fields
    if {![dict exists $fields $tag]} {
        error "unknown record kind '$tag'"
    }
    set names [dict get $fields $tag]
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} continue
        set values [lrange $words 1 end]
        if {[llength $values] != [llength $names]} {
            error "garbled $tag record '[string trim $line]'"
        }
        set record [dict create]
        foreach name $names value $values {
            dict set record $name [number $value "$tag field $name"]
        }
        lappend found $record
    }
    if {![llength $found]} {
        error "no $tag record was found"
    }
    return $found
}

# The one record at a temperature and supply, within 1 mC and 0.1 mV.
proc model::at {records temp supply} {
    set match {}
    foreach record $records {
        if {abs([dict get $record temp] - $temp) < 1e-3 && abs([dict get $record supply] - $supply) < 1e-4} {
            lappend match $record
        }
    }
    if {[llength $match] != 1} {
        error "[llength $match] records at $temp C and $supply V, where exactly one is needed"
    }
    return [lindex $match 0]
}

proc model::thermal_voltage {temp_c} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp_c + 273.15) / $charge}]
}

# Least-squares fit of y = y0 + a (x - x0) + b (x - x0)^2 that passes exactly
# through the anchor (x0, y0), so that the model is exact where the code is
# compared. Two points besides the anchor give an exact fit.
proc model::anchored_quadratic {xs ys x0 y0} {
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] abscissas against [llength $ys] values"
    }
    set s11 0.0; set s12 0.0; set s22 0.0; set r1 0.0; set r2 0.0
    set used 0
    foreach x $xs y $ys {
        set u [expr {double($x) - $x0}]
        if {abs($u) < 1e-9} continue
        set v [expr {double($y) - $y0}]
        set s11 [expr {$s11 + $u * $u}]
        set s12 [expr {$s12 + $u * $u * $u}]
        set s22 [expr {$s22 + $u * $u * $u * $u}]
        set r1 [expr {$r1 + $u * $v}]
        set r2 [expr {$r2 + $u * $u * $v}]
        incr used
    }
    set determinant [expr {$s11 * $s22 - $s12 * $s12}]
    if {$used < 2 || abs($determinant) <= 1e-12 * $s22 * $s11} {
        error "a quadratic needs two distinct points besides the anchor, got $used"
    }
    set a [expr {($r1 * $s22 - $r2 * $s12) / $determinant}]
    set b [expr {($s11 * $r2 - $s12 * $r1) / $determinant}]
    return [list $a $b]
}

# Power law f = F (I / reference)^exponent through two points of one ring.
proc model::power_law {current_low freq_low current_high freq_high reference} {
    foreach value [list $current_low $freq_low $current_high $freq_high $reference] {
        if {![string is double -strict $value] || $value <= 0} {
            error "ring law point '$value' is not a positive number"
        }
    }
    if {abs($current_high / $current_low - 1.0) < 1e-3} {
        error "ring law points at $current_low and $current_high A are too close"
    }
    set exponent [expr {log($freq_high / $freq_low) / log($current_high / $current_low)}]
    set freq [expr {$freq_low * pow($reference / $current_low, $exponent)}]
    return [list $freq $exponent]
}

proc model::law_freq {freq exponent reference current} {
    return [expr {$freq * pow($current / $reference, $exponent)}]
}

# The trim bench's code: the window times the ratio of mean periods, the sum
# ring's over the PTAT ring's.
proc model::code {sum_period ptat_period} {
    variable window
    foreach value [list $sum_period $ptat_period] {
        if {![string is double -strict $value] || $value <= 0} {
            error "ring period '$value' is not a positive number"
        }
    }
    return [expr {$window * double($sum_period) / $ptat_period}]
}

# codes per C between two temperatures, the lower one first
proc model::slope {temp_low code_low temp_high code_high} {
    if {$temp_high <= $temp_low} {
        error "slope temperatures $temp_low and $temp_high C are not in rising order"
    }
    return [expr {(double($code_high) - $code_low) / ($temp_high - $temp_low)}]
}

proc model::error_c {model_code transistor_code slope} {
    if {![string is double -strict $slope] || abs($slope) < 1e-6} {
        error "slope '$slope' codes per C is unusable"
    }
    return [expr {abs(double($model_code) - $transistor_code) / abs($slope)}]
}

# The model's one conversion prints "tcode = N" and "error = 0 or 1".
proc model::tcode {text} {
    if {![regexp -line {^\s*tcode\s*=\s*(\d+)\s*$} $text -> tcode]} {
        error "the model printed no 'tcode = N' line"
    }
    if {![regexp -line {^\s*error\s*=\s*([01])\s*$} $text -> flag]} {
        error "the model printed no 'error = 0 or 1' line"
    }
    if {$flag} {
        error "the model's conversion raised error"
    }
    return [scan $tcode %d]
}

# SystemVerilog parameter overrides, one ".NAME(value)" a line.
proc model::overrides {parameters} {
    set lines {}
    dict for {name value} $parameters {
        lappend lines [format "  .%s(%.10g)" $name [number $value $name]]
    }
    return [join $lines ",\n"]
}

# The ring record at a point's temperature, supply and current, within 0.1 %.
proc model::ring_at {rings temp supply current} {
    set match {}
    foreach record [at_all $rings $temp $supply] {
        if {abs([dict get $record current] / $current - 1.0) < 1e-3} {
            lappend match $record
        }
    }
    if {[llength $match] != 1} {
        error "[llength $match] ring records at $temp C, $supply V and $current A, where exactly one is needed"
    }
    return [dict get [lindex $match 0] freq]
}

proc model::at_all {records temp supply} {
    set match {}
    foreach record $records {
        if {abs([dict get $record temp] - $temp) < 1e-3 && abs([dict get $record supply] - $supply) < 1e-4} {
            lappend match $record
        }
    }
    return $match
}

# PTAT and sum ring frequencies at a core point, each ring at its own current
proc model::ring_pair {cores rings temp supply} {
    set core [at $cores $temp $supply]
    set ptat [ring_at $rings $temp $supply [dict get $core ip_ring]]
    set sum [ring_at $rings $temp $supply [dict get $core is_ring]]
    return [list $ptat $sum]
}

# Code of the block runs alone at a temperature: the rings' frequencies at
# the core's own currents, with no model in between.
proc model::block_code {cores rings temp supply} {
    lassign [ring_pair $cores $rings $temp $supply] ptat sum
    return [code [expr {1.0 / $sum}] [expr {1.0 / $ptat}]]
}

# Every parameter of ducat_model from the block records. Temperature fits are
# at the reference supply and supply fits at the reference temperature, each
# anchored at the reference point. The core records hold the rings' own
# currents, PTAT_COPY I_P and I_P + I_V.
proc model::fit {cores rings procrings wakes temp_ref supply_ref} {
    variable area_ratio
    variable ptat_copy
    set parameters [dict create REF_TEMP_C $temp_ref REF_VDD $supply_ref PTAT_COPY $ptat_copy]

    # core at the reference point
    set core [at $cores $temp_ref $supply_ref]
    lassign [core_currents $core] ip0 iv0
    set vbe0 [dict get $core vbe]
    if {$iv0 <= 0} {
        error "the VBE/R current at the reference point is not positive"
    }
    set r1_0 [expr {[thermal_voltage $temp_ref] * log($area_ratio) / $ip0}]
    set r2_0 [expr {$vbe0 / $iv0}]
    dict set parameters R1_OHM $r1_0
    dict set parameters R2_OHM $r2_0
    dict set parameters VBE_V $vbe0

    # core over temperature
    set temps {}; set r1 {}; set r2 {}; set vbe {}
    foreach record [at_all_supply $cores $supply_ref] {
        set temp [dict get $record temp]
        lassign [core_currents $record] ip iv
        lappend temps $temp
        lappend r1 [expr {[thermal_voltage $temp] * log($area_ratio) / $ip / $r1_0}]
        lappend r2 [expr {[dict get $record vbe] / $iv / $r2_0}]
        lappend vbe [dict get $record vbe]
    }
    lassign [anchored_quadratic $temps $r1 $temp_ref 1.0] tc1 tc2
    dict set parameters R1_TC1 $tc1
    dict set parameters R1_TC2 $tc2
    lassign [anchored_quadratic $temps $r2 $temp_ref 1.0] tc1 tc2
    dict set parameters R2_TC1 $tc1
    dict set parameters R2_TC2 $tc2
    lassign [anchored_quadratic $temps $vbe $temp_ref $vbe0] tc1 tc2
    dict set parameters VBE_TC1 $tc1
    dict set parameters VBE_TC2 $tc2

    # core over supply
    set supplies {}; set ips {}; set ivs {}
    foreach record [at_all_temp $cores $temp_ref] {
        lassign [core_currents $record] ip iv
        lappend supplies [dict get $record supply]
        lappend ips [expr {$ip / $ip0}]
        lappend ivs [expr {$iv / $iv0}]
    }
    lassign [anchored_quadratic $supplies $ips $supply_ref 1.0] vc1 vc2
    dict set parameters IP_VC1 $vc1
    dict set parameters IP_VC2 $vc2
    lassign [anchored_quadratic $supplies $ivs $supply_ref 1.0] vc1 vc2
    dict set parameters IV_VC1 $vc1
    dict set parameters IV_VC2 $vc2

    # ring law at each core point, referred to one current
    set reference [expr {sqrt([dict get $core ip_ring] * [dict get $core is_ring])}]
    dict set parameters RING_REF_A $reference
    set laws {}
    foreach record $cores {
        set temp [dict get $record temp]
        set supply [dict get $record supply]
        lassign [ring_pair $cores $rings $temp $supply] ptat sum
        lassign [power_law [dict get $record ip_ring] $ptat [dict get $record is_ring] $sum $reference] freq exponent
        lappend laws [dict create temp $temp supply $supply freq $freq exponent $exponent]
    }
    set law0 [at $laws $temp_ref $supply_ref]
    set log0 [expr {log([dict get $law0 freq])}]
    set exponent0 [dict get $law0 exponent]
    dict set parameters RING_F_HZ [dict get $law0 freq]
    dict set parameters RING_EXPONENT $exponent0
    foreach {axis selection anchor suffix} [list \
            temp [at_all_supply $laws $supply_ref] $temp_ref TC \
            supply [at_all_temp $laws $temp_ref] $supply_ref VC] {
        set points {}; set logs {}; set exponents {}
        foreach law $selection {
            lappend points [dict get $law $axis]
            lappend logs [expr {log([dict get $law freq])}]
            lappend exponents [dict get $law exponent]
        }
        lassign [anchored_quadratic $points $logs $anchor $log0] c1 c2
        dict set parameters RING_F_${suffix}1 $c1
        dict set parameters RING_F_${suffix}2 $c2
        lassign [anchored_quadratic $points $exponents $anchor $exponent0] c1 c2
        dict set parameters RING_EXP_${suffix}1 $c1
        dict set parameters RING_EXP_${suffix}2 $c2
    }

    # process ring and wake delay, both on a log scale
    foreach {records field value_name prefix} [list $procrings freq PROC_F_HZ PROC_F $wakes wake_ns WAKE_NS WAKE] {
        set value0 [positive [dict get [at $records $temp_ref $supply_ref] $field] $field]
        set log0 [expr {log($value0)}]
        dict set parameters $value_name $value0
        foreach {axis selection anchor suffix} [list \
                temp [at_all_supply $records $supply_ref] $temp_ref TC \
                supply [at_all_temp $records $temp_ref] $supply_ref VC] {
            set points {}; set logs {}
            foreach record $selection {
                lappend points [dict get $record $axis]
                lappend logs [expr {log([positive [dict get $record $field] $field])}]
            }
            lassign [anchored_quadratic $points $logs $anchor $log0] c1 c2
            dict set parameters ${prefix}_${suffix}1 $c1
            dict set parameters ${prefix}_${suffix}2 $c2
        }
    }
    return $parameters
}

# I_P and I_V of a core record, from the currents of the two ring copies
proc model::core_currents {record} {
    variable ptat_copy
    set ip [expr {[dict get $record ip_ring] / $ptat_copy}]
    return [list $ip [expr {[dict get $record is_ring] - $ip}]]
}

proc model::positive {value what} {
    if {$value <= 0} {
        error "$what '$value' is not positive"
    }
    return $value
}

proc model::at_all_supply {records supply} {
    lmap record $records {
        if {abs([dict get $record supply] - $supply) >= 1e-4} continue
        set record
    }
}

proc model::at_all_temp {records temp} {
    lmap record $records {
        if {abs([dict get $record temp] - $temp) >= 1e-3} continue
        set record
    }
}
