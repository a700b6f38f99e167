# Project test helpers
# A test sources this file, checks with the procedures below, and ends with finish.

set passed 0
set failed 0

# Compare with a tolerance
proc expect_near {label got want tolerance} {
    global passed failed
    if {[string is double -strict $got] && abs($got - $want) <= $tolerance} {
        incr passed
        puts "pass  $label ($got)"
    } else {
        incr failed
        puts "FAIL  $label: got '$got', want $want +/- $tolerance"
    }
}

# Compare exactly
proc expect_equal {label got want} {
    global passed failed
    if {$got eq $want} {
        incr passed
        puts "pass  $label ($got)"
    } else {
        incr failed
        puts "FAIL  $label: got '$got', want '$want'"
    }
}

# Expect an empty answer
proc expect_empty {label got} {
    global passed failed
    if {$got eq ""} {
        incr passed
        puts "pass  $label"
    } else {
        incr failed
        puts "FAIL  $label: got '$got', want nothing"
    }
}

# Expect an error whose text matches a pattern
proc expect_error {label pattern script} {
    global passed failed
    if {[catch {uplevel 1 $script} message]} {
        if {[string match $pattern $message]} {
            incr passed
            puts "pass  $label ($message)"
            return
        }
        incr failed
        puts "FAIL  $label: wrong error '$message'"
        return
    }
    incr failed
    puts "FAIL  $label: no error"
}

# Write a text file
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Print the summary and exit non-zero on any failure
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
