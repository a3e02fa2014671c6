# Shared set-up for every tests/*.test file: tcltest, the KOSTA procs, and
# helpers that run the flow on a copy of the repository (planted faults are
# patches applied to such a copy, never switches in the product).

package require tcltest 2
namespace import ::tcltest::*
# skip: each skipped test prints "++++ NAME SKIPPED: reason", which tests/run.tcl
# counts as failed and names.
::tcltest::configure -verbose {start pass error skip}

set kosta_test_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $kosta_test_root lib kosta.tcl]
kosta::set_tool_env

namespace eval kosta_test {
    variable root $::kosta_test_root
}

# The designs every planted fault and LVS damage runs on (the same fixed list
# of faults on every design): one per variants/*.tcl, sorted, so that a new
# variant joins by its file alone and the list never depends on the commit.
proc kosta_test::designs {} {
    variable root
    set names [lmap path [glob -directory [file join $root variants] *.tcl] {
        file rootname [file tail $path]
    }]
    return [lsort $names]
}

# A scratch folder for one test, under the build folder's tests/ (fresh each time).
# KOSTA_BUILD moves it, so that runs side by side keep apart.
proc kosta_test::scratch {name} {
    return [kosta::fresh_dir [kosta::build_dir tests $name]]
}

# Copies the repository (without build/ and .git) into build/tests/<name>/repo.
proc kosta_test::copy_repo {name} {
    variable root
    set dest [file join [scratch $name] repo]
    file mkdir $dest
    foreach item [glob -directory $root -tails *] {
        if {$item in {build}} continue
        file copy [file join $root $item] [file join $dest $item]
    }
    return $dest
}

# Runs script in the caller's frame with KOSTA_BUILD pointing at dir, then
# puts KOSTA_BUILD back as it was.
proc kosta_test::with_build {dir script} {
    set had [info exists ::env(KOSTA_BUILD)]
    if {$had} { set saved $::env(KOSTA_BUILD) }
    set ::env(KOSTA_BUILD) $dir
    set code [catch {uplevel 1 $script} result options]
    if {$had} { set ::env(KOSTA_BUILD) $saved } else { unset ::env(KOSTA_BUILD) }
    return -options $options $result
}

# Applies a planted patch from tests/faults/ to a copy; a patch that does not
# apply cleanly is an error, so a stale fault cannot pass silently.
proc kosta_test::apply_fault {copy fault} {
    variable root
    set patch [file join $root tests faults $fault]
    exec patch -p1 -d $copy --forward --batch -i $patch
}

# Runs bin/kosta of a repository copy, building into the copy's own build/;
# returns {exit_code output}.
proc kosta_test::kosta {copy args} {
    set code [catch {exec env KOSTA_BUILD=[file join $copy build] \
        tclsh [file join $copy bin kosta] {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            return [list [lindex [dict get $options -errorcode] 2] $output]
        }
        return [list 255 $output]
    }
    return [list 0 $output]
}

# What script writes to stdout, taken off the channel (nothing reaches the
# terminal): so a test can read what a proc prints, not only what it returns.
namespace eval kosta_test::stdout_collector {
    namespace export initialize finalize write
    namespace ensemble create
    proc initialize {handle mode} { return {initialize finalize write} }
    proc finalize {handle} {}
    proc write {handle data} {
        append ::kosta_test::captured $data
        return ""
    }
}
proc kosta_test::capture_stdout {script} {
    set ::kosta_test::captured ""
    chan push stdout kosta_test::stdout_collector
    try {
        uplevel 1 $script
    } finally {
        chan pop stdout
    }
    return [encoding convertfrom utf-8 $::kosta_test::captured]
}

# The inputs of the check's layout figures (kosta::layout_figures), written
# into a scratch build folder: the layout stage's magic.log and the
# capacitance-only extraction, copies of tests/cases/layout_figures/ (taken
# from a main job's build of the design). Without them the check fails, as on
# any missing input.
proc kosta_test::write_layout_inputs {build variant} {
    variable root
    set cases [file join $root tests cases layout_figures]
    file mkdir [file join $build $variant layout] [file join $build $variant pex conly]
    file copy -force [file join $cases $variant.magic.log] [file join $build $variant layout magic.log]
    file copy -force [file join $cases $variant.conly.spice] [file join $build $variant pex conly $variant.conly.spice]
}
