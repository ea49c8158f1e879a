# Counters and checks shared by the Tcl test files.

set passed 0
set failed 0

# The script's result must equal expected; an error counts as its message.
proc expect {name script expected} {
    global passed failed
    if {[catch {uplevel #0 $script} result]} {
        set result "error: $result"
    }
    if {$result eq $expected} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name: got '$result', expected '$expected'"
    }
}

# The script must fail with a message that matches pattern.
proc expect_error {name script pattern} {
    global passed failed
    if {[catch {uplevel #0 $script} result] && [string match $pattern $result]} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name: got '$result', expected an error like '$pattern'"
    }
}
