#!/usr/bin/env tclsh
# Datasheet figure tables
#
# `tclsh scripts/datasheet.tcl` reads the figures of the last `signoff run` of
# signoff/fusra.toml (build/signoff/fusra/spec, or the folder given) and writes
# doc/figures.rst, one table of every row at each corner with its source.

set root [file normalize [file join [file dirname [info script]] ..]]
set spec_dir [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $root build signoff fusra spec]}]
set output [file join $root doc figures.rst]
set corners {tt ss_cold ff_hot}

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "no $path, run make test first"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read the rows in their order
# Each [[spec]] table gives a name, a figure, its limits and its words.
proc read_rows {path} {
    set rows {}
    set current {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq {[[spec]]} || [string match {\[*} $line]} {
            if {[dict size $current] && [dict exists $current figure]} {
                lappend rows $current
            }
            set current {}
            if {$line ne {[[spec]]}} {
                set current {skip 1}
            }
            continue
        }
        if {[dict exists $current skip]} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"(.*)"$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^(\w+)\s*=\s*(-?[0-9.eE+-]+|true|false)$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {[dict size $current] && [dict exists $current figure]} {
        lappend rows $current
    }
    return $rows
}

# Read which benches hold the core
# A deck that places the channel, its analog path or a core cell runs the
# extracted core; the others run schematics only.
proc read_benches {path} {
    global root
    set benches {}
    set name ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^name\s*=\s*"(.*)"} $line -> value]} {
            set name $value
        } elseif {[regexp {^deck\s*=\s*"(.*)"} $line -> deck]} {
            set text [read_text [file join $root $deck]]
            if {[regexp {fusra_(channel|analog|cgbuf|disc)\M} $text]} {
                dict set benches $name "extracted core"
            } else {
                dict set benches $name "schematic"
            }
        }
    }
    dict set benches model "model and extracted core"
    dict set benches logic "model and RTL, Icarus"
    dict set benches flow "routed logic"
    return $benches
}

# Read the figures at each corner
proc read_values {path} {
    set values {}
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "unexpected header in $path"
    }
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\w+),("[^"]*"|[^,]*),([^,]*),} $line -> row where value]} {
            fail "cannot read line '$line' of $path"
        }
        dict lappend values $row [list [string trim $where \"] $value]
    }
    return $values
}

# Read the verdict of each row
proc read_status {path} {
    set status {}
    foreach line [split [read_text $path] \n] {
        set cells [lmap cell [split $line |] {string trim $cell}]
        if {[llength $cells] < 9 || [lindex $cells 1] in {Row ---}} {
            continue
        }
        regsub { \(stretch\)$} [lindex $cells 1] {} about
        regsub { on the schematic} [lindex $cells 8] {} verdict
        dict set status $about $verdict
    }
    return $status
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    return [join $parts ", "]
}

proc format_value {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    return [format %.4g $value]
}

puts "datasheet: reading $spec_dir"
set rows [concat \
    [read_rows [file join $root signoff fusra.limits.toml]] \
    [read_rows [file join $root signoff fusra.toml]]]
set benches [read_benches [file join $root signoff fusra.toml]]
set values [read_values [file join $spec_dir values.csv]]
set status [read_status [file join $spec_dir table.md]]
# Name the commit of the tree that made the run
if {[catch {exec git -C $spec_dir rev-parse --short HEAD} commit]
        || [catch {exec git -C $spec_dir status --porcelain --untracked-files=no} changes]} {
    fail "cannot read the commit of the run in $spec_dir"
}
if {$changes ne ""} {
    append commit " with local changes"
}

# Write the table
set lines {}
lappend lines "Fusra figures" "=============" ""
lappend lines "Written by scripts/datasheet.tcl from the sign-off run of signoff/fusra.toml on commit" \
    "$commit, so do not edit it by hand. Mismatch rows give mean - 3 sigma and mean + 3 sigma" \
    "of their samples at tt. The logic and flow rows run at no process corner and give their one" \
    "figure under tt. The extracted core is fusra_cgbuf and fusra_disc from their drawn layout," \
    "with every other block from its schematic." ""
lappend lines ".. list-table::" "   :header-rows: 1" ""
lappend lines "   * - Row" "     - Limit" "     - Unit" "     - tt" "     - ss_cold" "     - ff_hot" \
    "     - Source" "     - Status"
foreach row $rows {
    set name [dict get $row name]
    set about [dict get $row about]
    set bench [lindex [split [dict get $row figure] .] 0]
    if {![dict exists $benches $bench]} {
        fail "row $name names bench $bench, which signoff/fusra.toml does not hold"
    }
    set cells [dict create tt "" ss_cold "" ff_hot ""]
    if {[dict exists $values $name]} {
        foreach entry [dict get $values $name] {
            lassign $entry where value
            if {[string match "tt, 3sigma*" $where]} {
                dict append cells tt [expr {[dict get $cells tt] eq "" ? "" : " to "}][format_value $value]
            } elseif {$where in $corners} {
                dict set cells $where [format_value $value]
            } else {
                fail "row $name has a figure at '$where'"
            }
        }
    }
    set verdict [expr {[dict exists $status $about] ? [dict get $status $about] : "not in the run"}]
    if {[dict exists $row stretch]} {
        append about " (stretch)"
    }
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    lappend lines "   * - $about" "     - [limit_text $row]" "     - $unit"
    foreach corner $corners {
        lappend lines "     - [dict get $cells $corner]"
    }
    lappend lines "     - [dict get $benches $bench]" "     - $verdict"
}
set handle [open $output w]
puts $handle [join $lines \n]
close $handle
puts "datasheet: wrote $output with [llength $rows] rows"
