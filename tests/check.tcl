# Pass and fail count of the own measures' tests, in the caller's globals passed and failed

set passed 0
set failed 0

proc check {name ok detail} {
    upvar #0 passed passed failed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}
