source [file join [file dirname [file normalize [info script]]] support.tcl]

# The cases name files from the repository root, as a user in it does.
cd $::root
set manifest [file join $::cases bad_inputs cases.txt]
set earlier "earlier output\n"

# MANIFEST
proc read_cases {path} {
    set cases {}
    set line_number 0
    foreach line [split [slurp $path] \n] {
        incr line_number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {[catch {llength $line}]} {
            return -code error "$path line $line_number: not a Tcl list: '$line'"
        }
        set words [lassign $line word]
        switch -- $word {
            case {
                lassign $words name class
                lappend cases [dict create name $name class $class inputs {} outputs {} run {} expect {} line $line_number]
            }
            input - output - run - expect {
                if {[llength $cases] == 0} {
                    return -code error "$path line $line_number: '$word' before the first case"
                }
                set case [lindex $cases end]
                if {$word in {input}} {
                    dict lappend case inputs $words
                } elseif {$word eq "output"} {
                    dict lappend case outputs {*}$words
                } else {
                    dict set case $word $words
                }
                lset cases end $case
            }
            default {
                return -code error "$path line $line_number: unknown word '$word'"
            }
        }
    }
    foreach case $cases {
        if {[dict get $case run] eq "" || [lindex [dict get $case expect] 0] ni {ok error}} {
            return -code error "$path line [dict get $case line]: case [dict get $case name] needs a run and an expect ok or error line"
        }
    }
    return $cases
}

# ONE SIZE RUN
# Points and predictions files for the size check and compare cases. The
# inputs take one bondwire and one load, so that the search is short.
set size_run [scratch]
set quick [slurp [file join $::root designs lna inputs.tcl]]
foreach {key value} {ls_bondwire_mm {{1.0}} ls_bondwires {{1}} load_ohm {{300}}} {
    if {![regsub -line "^set $key \[^\n\]*\$" $quick "set $key $value" quick]} {
        error "the inputs have no line for $key"
    }
}
spill [file join $size_run inputs.tcl] $quick
set made [artery size --tables [file join $::cases size] --inputs [file join $size_run inputs.tcl] --out [file join $size_run sizing.tcl] \
    --points [file join $size_run points.csv] --predictions [file join $size_run predictions.csv]]
if {[dict get $made status] != 0} {
    error "the size run for the cases failed: [dict get $made stderr]"
}

# INPUT EDITS
proc edited {text edit} {
    lassign $edit kind first second
    switch -- $kind {
        cut {
            return [string range $text 0 end-$first]
        }
        set {
            if {![regsub -line "^set $first \[^\n\]*\$" $text "set $first $second" text]} {
                return -code error "no line for $first"
            }
            return $text
        }
        replace {
            set at [string first $first $text]
            if {$at < 0} {
                return -code error "no text '$first'"
            }
            return [string replace $text $at [expr {$at + [string length $first] - 1}] $second]
        }
    }
    return -code error "unknown edit '$edit'"
}

proc source_path {name} {
    if {[string match size-run/* $name]} {
        return [file join $::size_run [string range $name 9 end]]
    }
    return [file join $::root $name]
}

# Every @NAME becomes a path in the case's folder, size-run/FILE the size run's
proc argument {folder word} {
    set word [regsub -all {@([A-Za-z0-9_./-]+)} $word "[string map {& \\&} $folder]/\\1"]
    if {[string match size-run/* $word]} {
        return [source_path $word]
    }
    return $word
}

proc listing_of {folder} {
    set names {}
    foreach path [glob -nocomplain -directory $folder -types {f d hidden} *] {
        lappend names [file tail $path]
        if {[file isdirectory $path]} {
            foreach inner [glob -nocomplain -directory $path -types {f d hidden} *] {
                lappend names [file tail $path]/[file tail $inner]
            }
        }
    }
    return [lsort $names]
}

# A case's verdict: pass, or the reason it fails
proc verdict {case} {
    set folder [scratch]
    foreach input [dict get $case inputs] {
        lassign $input name source
        set text [slurp [source_path $source]]
        foreach edit [lrange $input 2 end] {
            set text [edited $text $edit]
        }
        file mkdir [file dirname [file join $folder $name]]
        spill [file join $folder $name] $text
    }
    foreach name [dict get $case outputs] {
        spill [file join $folder $name] $::earlier
    }
    set before [listing_of $folder]
    set result [artery {*}[lmap word [dict get $case run] {argument $folder $word}]]
    set stderr [string trim [dict get $result stderr]]
    lassign [dict get $case expect] outcome pattern
    if {$outcome eq "ok"} {
        if {[dict get $result status] != 0} {
            return "exit [dict get $result status], expected 0: $stderr"
        }
        return pass
    }
    if {[dict get $result status] != 1} {
        return "exit [dict get $result status], expected 1: $stderr"
    }
    if {![string match $pattern $stderr]} {
        return "stderr '$stderr' does not match '$pattern'"
    }
    foreach name [dict get $case outputs] {
        if {[file isfile [file join $folder $name]] && [slurp [file join $folder $name]] ne $::earlier} {
            return "the earlier $name was changed"
        }
    }
    if {[listing_of $folder] ne $before} {
        return "files left behind: [listing_of $folder], before: $before"
    }
    return pass
}

# CASES
set cases [read_cases $manifest]
foreach case $cases {
    test bad-input-[dict get $case name] "[dict get $case class]: [dict get $case run]" \
        [list verdict $case] pass
}

test bad-input-count {the manifest holds cases of every class of issue 14} {
    lsort -unique [lmap case $cases {dict get $case class}]
} {cut kit label overflow same_path spec together unclear}

finish
