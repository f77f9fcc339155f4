# ---------------------------------------------------------------------------
# expect.tcl    pass and fail counting of the script tests
# ---------------------------------------------------------------------------

set failures 0

proc expect {name condition} {
    global failures
    if {![catch {uplevel 1 [list expr $condition]} result] && $result} {
        puts "pass  $name"
    } else {
        puts "FAIL  $name"
        incr failures
    }
}
