# Worker pool: runs independent jobs side by side, each a command in its own
# run folder, at most [width] at once. Each job's output goes to a log in its
# folder. The width is KOSTA_JOBS when set, else the machine's core count, so
# that runs share the cores and each ngspice run keeps one thread.

namespace eval kosta::pool {
    variable running 0
    variable results
}

proc kosta::pool::width {} {
    if {[info exists ::env(KOSTA_JOBS)] && $::env(KOSTA_JOBS) ne ""} {
        if {![string is integer -strict $::env(KOSTA_JOBS)] || $::env(KOSTA_JOBS) < 1} {
            error "KOSTA_JOBS is '$::env(KOSTA_JOBS)', not a count of at least 1"
        }
        return $::env(KOSTA_JOBS)
    }
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} { return 1 }
    return $cores
}

# Called when a job's pipe is readable: reads what it wrote; at its end,
# records its exit code (a command that could not run counts as 255).
# The job's CPU time (closing the pipe waits for it: the difference in
# children's CPU around the close is the job's) and its wall time go to its
# folder's times.txt.
proc kosta::pool::on_output {name log fh started} {
    variable running
    variable results
    set out [open $log a]
    puts -nonewline $out [read $fh]
    close $out
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set code 0
    set cpu_before [lindex [kosta::cpu_seconds] 1]
    if {[catch {close $fh} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : 255}]
    }
    kosta::record_time [file dirname $log] job [file tail $log] \
        [expr {[lindex [kosta::cpu_seconds] 1] - $cpu_before}] [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set results $name $code
    incr running -1
}

# jobs: a list of {name dir log command...}. Returns a dict name -> exit code
# once every job has ended.
proc kosta::pool::run {jobs} {
    variable running
    variable results
    set results [dict create]
    set running 0
    set limit [width]
    foreach job $jobs {
        lassign $job name dir log
        set command [lrange $job 3 end]
        while {$running >= $limit} { vwait kosta::pool::running }
        set log [file join $dir $log]
        close [open $log w]
        set fh [open |[list env -C $dir {*}$command 2>@1] r]
        fconfigure $fh -blocking 0
        fileevent $fh readable [list kosta::pool::on_output $name $log $fh [clock milliseconds]]
        incr running
    }
    while {$running > 0} { vwait kosta::pool::running }
    return $results
}
