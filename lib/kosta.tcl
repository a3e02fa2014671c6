# KOSTA common procs: where things are, variants, run folders and tool calls.
# Every stage file (netlist, sim, layout, drc, match, lvs, pex, layout_figures, spec, unmet) is sourced from here.

namespace eval kosta {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable variants [dict create]
    variable sizes [dict create]
    variable generated [dict create]
}

proc kosta::root {} {
    variable root
    return $root
}

# The kit's folder, $PDK_ROOT/<kit> (ihp-sg13g2 unless another is named, as
# the tests do with the made-up name nokit); a kit that is not there is an
# error naming it and $PDK_ROOT.
proc kosta::kit_dir {{kit ihp-sg13g2}} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set: kit $kit cannot be found" }
    set dir [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $dir]} { error "kit $kit is not under \$PDK_ROOT ($::env(PDK_ROOT)): no folder $dir" }
    return $dir
}

# An ngspice ASCII raw file: a dict vector name -> list of values (a complex
# value stays one word, "re,im").
proc kosta::read_raw {path} {
    set text [read_file $path]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count] || ![regexp {No\. Points:\s*(\d+)} $text -> points]} {
        error "$path: not an ngspice ASCII raw file (no variable or point count)"
    }
    set at [string first "\nVariables:" $text]
    set values_at [string first "\nValues:" $text]
    if {$at < 0 || $values_at < 0} { error "$path: no Variables or Values section" }
    set names {}
    foreach line [split [string range $text [expr {$at + 11}] $values_at] \n] {
        if {[llength $line] >= 2} { lappend names [lindex $line 1] }
    }
    if {[llength $names] != $count} { error "$path: [llength $names] variables listed, header says $count" }
    set numbers [string range $text [expr {$values_at + 8}] end]
    if {[llength $numbers] != $points * ($count + 1)} {
        error "$path: [llength $numbers] numbers in Values, want $points points of $count variables and an index"
    }
    set vectors [dict create]
    set stride [expr {$count + 1}]
    for {set v 0} {$v < $count} {incr v} {
        set values {}
        for {set i [expr {$v + 1}]} {$i < [llength $numbers]} {incr i $stride} { lappend values [lindex $numbers $i] }
        dict set vectors [lindex $names $v] $values
    }
    return $vectors
}

# The machine sets PDK to another kit; every tool started here must see ihp-sg13g2.
proc kosta::set_tool_env {} {
    set ::env(PDK) ihp-sg13g2
    kit_dir
}

# Run folders live under build/<variant>/<stage>/...; tests point KOSTA_BUILD elsewhere.
proc kosta::build_dir {args} {
    if {[info exists ::env(KOSTA_BUILD)]} {
        set base $::env(KOSTA_BUILD)
    } else {
        set base [file join [root] build]
    }
    return [file join $base {*}$args]
}

proc kosta::fresh_dir {path} {
    file delete -force $path
    file mkdir $path
    return $path
}

proc kosta::write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc kosta::read_file {path} {
    if {![file readable $path]} { error "file $path is missing or unreadable" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# The records of a data file (spec tables, the met-row record, the not-built
# list): one Tcl list of exactly $fields words per line; blank lines and lines
# starting with # are skipped. Any other line is an error naming its number.
proc kosta::data_records {path fields} {
    set records {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} continue
        if {[catch {llength $trimmed} count] || $count != $fields} {
            error "$path line $number: unparsed line '$trimmed' (want $fields fields)"
        }
        lappend records $trimmed
    }
    return $records
}

proc kosta::require_tool {name} {
    if {[auto_execok $name] eq ""} { error "tool $name is not on PATH" }
}

# CPU seconds of this process, {self children}: its own user and system time
# and that of every child it has waited for (with their own waited-for
# children), from /proc/self/stat (Linux: utime, stime, cutime, cstime in
# clock ticks). Tcl waits for each child that exec or a closed pipe started,
# so the difference around one such call is that command's CPU time.
proc kosta::cpu_seconds {} {
    variable clock_ticks
    if {![info exists clock_ticks]} { set clock_ticks [exec getconf CLK_TCK] }
    set text [read_file /proc/self/stat]
    set fields [string range $text [expr {[string last ")" $text] + 2}] end]
    lassign [lrange $fields 11 14] utime stime cutime cstime
    return [list [expr {($utime + $stime) / double($clock_ticks)}] [expr {($cutime + $cstime) / double($clock_ticks)}]]
}

# The commit of the checkout a run is made from, for the records that name
# their run (the main job's profile, the study, the family report): the
# short hash, with " + uncommitted changes" when git status shows any outside
# build/ and docs/ (the outputs runs write); "unknown (git: ...)" when git
# cannot tell.
proc kosta::run_commit {} {
    set root [root]
    if {[catch {exec git -C $root rev-parse --short HEAD 2>@1} commit]} {
        return "unknown (git: [lindex [split $commit \n] 0])"
    }
    if {[catch {exec git -C $root status --porcelain -- . ":!build" ":!docs" 2>@1} status]} {
        return "$commit (git status failed: [lindex [split $status \n] 0])"
    }
    if {[string trim $status] ne ""} { append commit " + uncommitted changes" }
    return $commit
}

# Appends one line to the run folder's times.txt (read by kosta profile):
# "KIND LOG cpu SECONDS wall SECONDS", KIND run (one command of run_status)
# or job (one worker of kosta::pool, its commands included).
proc kosta::record_time {dir kind log cpu wall} {
    set fh [open [file join $dir times.txt] a]
    puts $fh [format "%s %s cpu %.2f wall %.2f" $kind $log $cpu $wall]
    close $fh
}

# Runs a command in a folder, its output to a log there, stdin from /dev/null
# (Magic that meets an error waits at its prompt otherwise); returns its exit
# code. A command that cannot be started is an error. Its CPU and wall time
# go to the folder's times.txt (kosta::record_time).
proc kosta::run_status {dir log args} {
    set here [pwd]
    cd $dir
    set cpu_before [lindex [cpu_seconds] 1]
    set started [clock milliseconds]
    set status [catch {exec {*}$args < /dev/null > $log 2>@1} message options]
    record_time $dir run $log [expr {[lindex [cpu_seconds] 1] - $cpu_before}] \
        [expr {([clock milliseconds] - $started) / 1000.0}]
    cd $here
    if {!$status} { return 0 }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} { return [lindex $code 2] }
    error "[lindex $args 0] could not be run in $dir: $message"
}

# As run_status, but a non-zero exit is an error; returns the log's path.
proc kosta::run_logged {dir log args} {
    set code [run_status $dir $log {*}$args]
    if {$code} { error "[lindex $args 0] exited $code in $dir (see $log)" }
    return [file join $dir $log]
}

# A variant file calls kosta::variant NAME DICT; the dict holds the variant's
# use and the generator's parameters (spec/parameters.tcl). The device sizes
# are the sizing flow's output: sizes/NAME.tcl calls kosta::sizes NAME DICT
# (lib/size.tcl).
proc kosta::variant {name params} {
    variable variants
    dict set variants $name $params
}

proc kosta::sizes {name devices} {
    variable sizes
    dict set sizes $name $devices
}

# Variants that have no file: the points of the family sweep (lib/family.tcl),
# registered with their checked parameters.
proc kosta::generated_variant {name params} {
    variable generated
    variable variants
    dict set generated $name [kosta::params::check "family point $name" $params]
    dict set variants $name $params
}

# Sources a file of the project (a variant or sizes file); an error in it
# (unbalanced braces, a bad command) names the file.
proc kosta::source_data {path label} {
    if {[catch {uplevel #0 [list source $path]} message]} {
        error "$label cannot be read as Tcl: $message"
    }
}

# The variant's parameters (variants/NAME.tcl), checked, with every default
# filled in (kosta::params::check).
proc kosta::load_params {name} {
    variable variants
    variable generated
    if {[dict exists $generated $name]} { return [dict get $generated $name] }
    set path [file join [root] variants $name.tcl]
    set label variants/$name.tcl
    if {![file readable $path]} { error "variant $name has no file $label" }
    if {[dict exists $variants $name]} { dict unset variants $name }
    source_data $path $label
    if {![dict exists $variants $name]} { error "$label does not define variant $name" }
    return [kosta::params::check $label [dict get $variants $name]]
}

# The sizes of a variant, read from sizes/NAME.tcl and checked against the kit.
proc kosta::load_sizes {name} {
    variable sizes
    set path [file join [root] sizes $name.tcl]
    set label sizes/$name.tcl
    if {![file readable $path]} { error "variant $name has no sizes: $label is missing (run kosta size $name)" }
    # Sizes read before in this process do not stand in for the file's.
    if {[dict exists $sizes $name]} { dict unset sizes $name }
    source_data $path $label
    if {![dict exists $sizes $name]} { error "$label does not define the sizes of $name" }
    return [kosta::params::check_sizes $label [dict get $sizes $name]]
}

# The parameters with the generated sizes under the key devices.
proc kosta::load_variant {name} {
    set params [load_params $name]
    return [dict merge $params [dict create devices [load_sizes $name]]]
}

foreach stage {pool topology tables passives params model size netlist sim mc spec layout drc match lvs pex layout_figures unmet flow family profile study} {
    source [file join $kosta::root lib $stage.tcl]
}
