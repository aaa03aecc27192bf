# Divided clock counts

# Periods that miss ratio input periods, missing periods included
proc miscounts {times frequency ratio window} {
    set expected [expr {int(floor($window * $frequency / $ratio + 1e-6)) - 1}]
    set good 0
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {abs(($b - $a) * $frequency - $ratio) < 0.25} {
            incr good
        }
    }
    return [expr {max(0, $expected - $good) + max(0, [llength $times] - 1 - $good)}]
}
