# gm/ID tables of sg13_hv_nmos and sg13_hv_pmos (lib/tables.tcl, tables/*.txt).
#
# 1. Regenerated: kosta::tables::command writes both tables into a scratch
#    folder (sweeps in run folders under KOSTA_BUILD's tables/); every row and
#    every value is compared with the committed copy in tables/. Tolerance:
#    relative 0.5 % of the larger magnitude, with an absolute floor of 1e-6 in
#    the column's unit for tiny values (the smallest value in the tables is
#    about 3e-4, ft in GHz of the pmos at 125 C and L 10 um). A missing row,
#    an extra row and a garbled line each fail the comparison: checked on
#    edited copies of the committed table, with a value moved by 1 % (caught)
#    and by 0.1 % (within tolerance).
# 2. Errors: a kit not under $PDK_ROOT (the made-up name nokit), a missing
#    table file, a temperature or L off the grid, VDS or gm/ID outside it, an
#    unknown column, a level the device does not reach.
# 3. Lookups against numbers copied here from committed rows of
#    tables/sg13_hv_nmos.txt (27 C, L 0.8, 1 and 10 um, VDS 1.0 and 1.65 V,
#    gm/ID 10 and 12 S/A), on grid points, midway between two gm/ID points,
#    midway between two VDS points, and both.
# 4. The L grid's ends against the models' valid range as the kit states it
#    (sg13g2_moshv_parm.lib: nmos 0.45 - 10 um, pmos 0.40 - 10 um, the
#    values the Kit and tool notes for IHP SG13G2 on this machine give in
#    their section "ngspice with the kit").
# 5. Physics of the committed tables: at 27 C the pmos's gm_ro exceeds the
#    nmos's at every shared L, VDS and gm/ID (the kit notes, section
#    "ngspice with the kit": 3-5x; the tables
#    give 1.19x at gm/ID 2, VDS 0.6 V, L 0.6 um, and 2.2x to 14x from gm/ID
#    4 up; checked: above 1x everywhere, at least 2x from gm/ID 4 up); gm_ro
#    rises with L; ft falls with L; gm_w = gm_id * id_w within 0.1 % (5-digit
#    rounding, and gm and ID are interpolated in VGS each on its own: up to
#    0.08 % seen, at -40 C, gm/ID 20).
#    gm_ro is checked from gm/ID 4 up (square-law VDsat 2/(gm/ID) at most
#    0.5 V, below the lowest VDS 0.6 V): at gm/ID 2 the nmos at VDS 0.6 and
#    1.0 V is below saturation and its gm_ro falls from L 0.45 to 0.8 um.
#    At 125 C the step from L 5 to 10 um is left out: there the pmos's gm_ro
#    flattens at low current (VDS 2.7 V, gm/ID 16: 7313.9 at 5 um, 7250.3 at
#    10 um).
# 6. row_for_gm_ro: the shortest L that reaches the need, and the error when
#    no L does.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval tables_test {
    variable committed [file join $::kosta_test_root tables]
    variable rel 0.005
    variable floor 1e-6
}

# Problems between the committed table of device (in dir committed) and
# another copy (in dir fresh): a table that does not load, a row missing
# from or extra in the copy, a value off by more than the tolerance.
proc tables_test::differences {device committed fresh} {
    variable rel
    variable floor
    set problems {}
    set rows [dict create]
    foreach what {committed fresh} {
        if {[catch {kosta::tables::load $device [set $what]} table]} {
            lappend problems $table
        } else {
            dict set rows $what [dict get $table rows]
        }
    }
    if {[llength $problems]} { return $problems }
    set old [dict get $rows committed]
    set new [dict get $rows fresh]
    set columns [lrange [kosta::tables::columns] 4 end]
    dict for {key values} $old {
        if {![dict exists $new $key]} {
            lappend problems "missing row $key"
            continue
        }
        foreach column $columns a $values b [dict get $new $key] {
            if {abs($a - $b) > max($rel * max(abs($a), abs($b)), $floor)} {
                lappend problems "row $key $column: committed $a, regenerated $b"
            }
        }
    }
    dict for {key values} $new {
        if {![dict exists $old $key]} { lappend problems "extra row $key" }
    }
    return $problems
}

# A copy of the committed table of device in a scratch folder, its lines
# passed through the script edit (it sees and sets $lines); returns the folder.
proc tables_test::edited_copy {name device edit} {
    variable committed
    set dir [kosta_test::scratch tables-$name]
    set lines [split [kosta::read_file [file join $committed $device.txt]] \n]
    eval $edit
    kosta::write_file [file join $dir $device.txt] [join $lines \n]
    return $dir
}

# A copy whose row starting with prefix has old replaced by new.
proc tables_test::changed_copy {name device prefix old new} {
    return [edited_copy $name $device [list apply {{prefix old new} {
        upvar 1 lines lines
        set i [tables_test::line_index $lines $prefix]
        lset lines $i [string map [list $old $new] [lindex $lines $i]]
    }} $prefix $old $new]]
}

# The index of the line that starts with prefix.
proc tables_test::line_index {lines prefix} {
    set i [lsearch -glob $lines "$prefix *"]
    if {$i < 0} { error "no line starting '$prefix'" }
    return $i
}

# Rows of a committed table as a dict key -> value columns.
proc tables_test::rows {device} {
    variable committed
    return [dict get [kosta::tables::load $device $committed] rows]
}

proc tables_test::near {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}]
}

# --- 1. regenerated and compared ------------------------------------------------

set fresh [kosta_test::scratch tables-fresh]

test tables-write-1 {kosta::tables::command writes both tables into the folder given and says so} -body {
    kosta::tables::command $fresh
} -match glob -output "tables: sg13_hv_nmos: * rows in $fresh/sg13_hv_nmos.txt\ntables: sg13_hv_pmos: * rows in $fresh/sg13_hv_pmos.txt\ntables: sweeps and tables in *"

test tables-run-folders-1 {each device and temperature ran in its own folder with the kit's .spiceinit, mos_tt at its temperature} -body {
    set problems {}
    foreach device {sg13_hv_nmos sg13_hv_pmos} {
        foreach {temp tag} {-40 m40 27 27 125 125} {
            set dir [kosta::build_dir tables $device $tag]
            if {![file exists [file join $dir .spiceinit]]} { lappend problems "$dir: no .spiceinit" }
            set setup [kosta::read_file [file join $dir setup.spice]]
            if {![regexp -line "^\\.lib cornerMOShv.lib mos_tt$" $setup] || ![regexp -line "^\\.temp $temp$" $setup]} {
                lappend problems "$dir: setup.spice is not mos_tt at $temp C"
            }
        }
    }
    set problems
} -result {}

foreach device {sg13_hv_nmos sg13_hv_pmos} {
    test tables-regenerated-$device "the regenerated $device table matches the committed one in every row and value" -body {
        tables_test::differences $device $tables_test::committed $fresh
    } -result {}
}

test tables-compare-missing-1 {the comparison names a row the copy lacks} -body {
    set dir [tables_test::edited_copy missing sg13_hv_nmos {
        set lines [lreplace $lines [tables_test::line_index $lines "27 1 1.65 10"] [tables_test::line_index $lines "27 1 1.65 10"]]
    }]
    tables_test::differences sg13_hv_nmos $tables_test::committed $dir
} -result {{missing row 27 1 1.65 10}}

test tables-compare-extra-1 {the comparison names a row the copy adds} -body {
    set dir [tables_test::edited_copy extra sg13_hv_nmos {
        lappend lines "27 1 1.65 22 1 1 1 1 1 1"
    }]
    tables_test::differences sg13_hv_nmos $tables_test::committed $dir
} -result {{extra row 27 1 1.65 22}}

# The committed nmos row at 27 C, L 1 um, VDS 1.65 V, gm/ID 10 is on this line
# of the file (1-based).
set row_line [expr {1 + [tables_test::line_index [split [kosta::read_file \
    [file join $tables_test::committed sg13_hv_nmos.txt]] \n] "27 1 1.65 10"]}]

test tables-compare-garbled-1 {a garbled line fails the comparison, naming the file and the line} -body {
    set dir [tables_test::changed_copy garbled sg13_hv_nmos "27 1 1.65 10" 127.62 127.6x]
    tables_test::differences sg13_hv_nmos $tables_test::committed $dir
} -match glob -result "*[kosta::build_dir tests tables-garbled sg13_hv_nmos.txt] line $row_line: unparsed line '27 1 1.65 10 * 127.6x *'*"

test tables-compare-short-1 {a line with a field missing fails the comparison} -body {
    set dir [tables_test::edited_copy short sg13_hv_nmos {
        set i [tables_test::line_index $lines "27 1 1.65 10"]
        lset lines $i [lrange [lindex $lines $i] 0 end-1]
    }]
    tables_test::differences sg13_hv_nmos $tables_test::committed $dir
} -match glob -result "*sg13_hv_nmos.txt line *: unparsed line '27 1 1.65 10 *' (want 10 numbers)*"

test tables-compare-twice-1 {a row given twice fails the comparison} -body {
    set dir [tables_test::edited_copy twice sg13_hv_nmos {
        lappend lines [lindex $lines [tables_test::line_index $lines "27 1 1.65 10"]]
    }]
    tables_test::differences sg13_hv_nmos $tables_test::committed $dir
} -match glob -result "*sg13_hv_nmos.txt line *: row 27 1 1.65 10 is given twice*"

test tables-compare-tolerance-1 {a value moved by 1 % is caught, one moved by 0.1 % is within tolerance} -body {
    lmap {name new} {moved1 128.90 moved01 127.75} {
        tables_test::differences sg13_hv_nmos $tables_test::committed \
            [tables_test::changed_copy $name sg13_hv_nmos "27 1 1.65 10" 127.62 $new]
    }
} -result {{{row 27 1 1.65 10 gm_ro: committed 127.62, regenerated 128.90}} {}}

# Just past and just inside the 0.5 % tolerance, on each side (127.62 x
# 1.0051 / 1.0049 / 0.9949 / 0.9951), on the one value the copy changes.
test tables-compare-tolerance-2 {a value 0.51 % above or below the committed one is caught, 0.49 % is within tolerance} -body {
    lmap {name new} {up051 128.271 up049 128.245 down051 126.969 down049 126.995} {
        llength [tables_test::differences sg13_hv_nmos $tables_test::committed \
            [tables_test::changed_copy $name sg13_hv_nmos "27 1 1.65 10" 127.62 $new]]
    }
} -result {1 0 1 0}

# --- 2. errors -----------------------------------------------------------------------

test tables-nokit-1 {tables of a kit that is not under $PDK_ROOT: an error naming the kit and $PDK_ROOT} -body {
    kosta::tables::write [kosta_test::scratch tables-nokit] nokit
} -returnCodes error -result "kit nokit is not under \$PDK_ROOT ($::env(PDK_ROOT)): no folder [file join $::env(PDK_ROOT) nokit]"

test tables-missing-file-1 {a missing table file is an error naming it} -body {
    set dir [kosta_test::scratch tables-empty]
    kosta::tables::load sg13_hv_pmos $dir
} -returnCodes error -result "gm/ID table of sg13_hv_pmos: file [kosta::build_dir tests tables-empty sg13_hv_pmos.txt] is missing (make tables writes it)"

test tables-unknown-device-1 {a device without a table is an error listing those that have one} -body {
    kosta::tables::lengths sg13_lv_nmos
} -returnCodes error -result "no gm/ID table for device 'sg13_lv_nmos' (tables exist for: sg13_hv_nmos sg13_hv_pmos)"

test tables-off-grid-temp-1 {a temperature off the grid: an error listing the grid} -body {
    kosta::tables::value sg13_hv_nmos gm_ro 30 1 1.65 10
} -returnCodes error -result "sg13_hv_nmos: temperature 30 C is not on the table's grid (-40 27 125 C)"

test tables-off-grid-l-1 {an L off the grid: an error listing the grid} -body {
    kosta::tables::value sg13_hv_pmos gm_ro 27 0.7 1.65 10
} -returnCodes error -result "sg13_hv_pmos: L 0.7 um is not on the table's grid (0.4 0.6 0.8 1 1.2 1.5 2 3 5 10 um)"

test tables-outside-vds-1 {VDS outside the grid: an error naming the value and the range} -body {
    kosta::tables::value sg13_hv_nmos gm_ro 27 1 3.0 10
} -returnCodes error -result "sg13_hv_nmos: VDS 3.0 V is outside the table's range 0.6 to 2.7 V"

test tables-outside-gm-id-1 {gm/ID outside the grid: an error naming the value and the range} -body {
    kosta::tables::value sg13_hv_nmos gm_ro 27 1 1.65 1.5
} -returnCodes error -result "sg13_hv_nmos: gm/ID 1.5 S/A is outside the table's range 2 to 20 S/A"

test tables-unknown-column-1 {an unknown column: an error listing the columns} -body {
    kosta::tables::value sg13_hv_nmos gain 27 1 1.65 10
} -returnCodes error -result "no column 'gain' in the gm/ID tables (columns: id_w_ua_um gm_w_us_um gm_ro ft_ghz cgg_w_ff_um vgs_v)"

test tables-unreached-level-1 {a level the device does not reach there (pmos, 125 C, gm/ID 20) is an error naming the point} -body {
    kosta::tables::value sg13_hv_pmos gm_ro 125 1 1.65 20
} -returnCodes error -result "sg13_hv_pmos has no row at 125 C, L 1 um, VDS 1.65 V, gm/ID 20 S/A (the sweep does not reach that level there)"

# --- 3. lookups against committed rows -----------------------------------------------

# Copied from tables/sg13_hv_nmos.txt:
#   27 1 1 10 1.5261 15.259 107.41 0.94332 2.5746 0.77924
#   27 1 1 12 0.9281 11.135 112.88 0.72237 2.4532 0.73379
#   27 1 1.65 10 1.5429 15.429 127.62 0.95584 2.569 0.77485
#   27 1 1.65 12 0.94126 11.294 131.62 0.73401 2.4489 0.7297
#   27 0.8 1.65 10 2.0588 20.587 98.854 1.6239 2.0177 0.7849
#   27 10 1.65 10 0.12223 1.2223 1346.2 0.0071301 27.283 0.71998

test tables-lookup-grid-1 {on grid points the lookup gives the committed row's values} -body {
    lmap column {id_w_ua_um gm_w_us_um gm_ro ft_ghz cgg_w_ff_um vgs_v} {
        kosta::tables::value sg13_hv_nmos $column 27 1 1.65 10
    }
} -result {1.5429 15.429 127.62 0.95584 2.569 0.77485}

test tables-lookup-gm-id-1 {midway between gm/ID 10 and 12 the lookup gives the mean of the two rows} -body {
    list [tables_test::near [kosta::tables::value sg13_hv_nmos gm_ro 27 1 1.65 11] [expr {(127.62 + 131.62) / 2}]] \
         [tables_test::near [kosta::tables::value sg13_hv_nmos id_w_ua_um 27 1 1.65 11] [expr {(1.5429 + 0.94126) / 2}]] \
         [tables_test::near [kosta::tables::value sg13_hv_nmos vgs_v 27 1 1.65 11] [expr {(0.77485 + 0.7297) / 2}]]
} -result {1 1 1}

test tables-lookup-vds-1 {midway between VDS 1.0 and 1.65 V the lookup gives the mean of the two rows} -body {
    list [tables_test::near [kosta::tables::value sg13_hv_nmos gm_ro 27 1 1.325 10] [expr {(107.41 + 127.62) / 2}]] \
         [tables_test::near [kosta::tables::value sg13_hv_nmos ft_ghz 27 1 1.325 10] [expr {(0.94332 + 0.95584) / 2}]]
} -result {1 1}

test tables-lookup-both-1 {midway in VDS and in gm/ID the lookup gives the mean of the four rows; a quarter of the way weighs them} -body {
    list [tables_test::near [kosta::tables::value sg13_hv_nmos gm_ro 27 1 1.325 11] [expr {(107.41 + 112.88 + 127.62 + 131.62) / 4}]] \
         [tables_test::near [kosta::tables::value sg13_hv_nmos gm_ro 27 1 1.1625 10.5] \
            [expr {0.75 * 0.75 * 107.41 + 0.75 * 0.25 * 112.88 + 0.25 * 0.75 * 127.62 + 0.25 * 0.25 * 131.62}]]
} -result {1 1}

test tables-grids-1 {lengths, temperatures, vds_grid and gm_id_grid give the committed grids; temperatures are the corner set's} -body {
    set temps {}
    dict for {name corner} $kosta::conditions::corners { lappend temps [dict get $corner temp] }
    list [kosta::tables::lengths sg13_hv_nmos] [kosta::tables::lengths sg13_hv_pmos] \
         [expr {[kosta::tables::temperatures sg13_hv_nmos] eq [lsort -real -unique $temps]}] \
         [kosta::tables::temperatures sg13_hv_pmos] [kosta::tables::vds_grid sg13_hv_nmos] \
         [kosta::tables::gm_id_grid sg13_hv_pmos]
} -result {{0.45 0.6 0.8 1 1.2 1.5 2 3 5 10} {0.4 0.6 0.8 1 1.2 1.5 2 3 5 10} 1 {-40 27 125} {0.6 1 1.65 2.7} {2 4 6 8 10 12 14 16 18 20}}

# --- 4. the L grid against the models' valid range -------------------------------

test tables-valid-range-1 {the kit's sg13g2_moshv_parm.lib states the valid L ranges that the kit notes give (section "ngspice with the kit")} -body {
    list [kosta::tables::valid_lengths sg13_hv_nmos] [kosta::tables::valid_lengths sg13_hv_pmos]
} -result {{0.45 10.0} {0.4 10.0}}

foreach device {sg13_hv_nmos sg13_hv_pmos} {
    test tables-grid-ends-$device "the L grid of the committed $device table starts and ends at the model's valid range" -body {
        set grid [kosta::tables::lengths $device]
        lassign [kosta::tables::valid_lengths $device] low high
        list [expr {[lindex $grid 0] == $low}] [expr {[lindex $grid end] == $high}]
    } -result {1 1}
}

# --- 5. physics of the committed tables --------------------------------------------

test tables-pmos-gm-ro-1 {at 27 C the pmos gm_ro exceeds the nmos one at every shared L, VDS and gm/ID; at least 2x from gm/ID 4 up} -body {
    set nmos [tables_test::rows sg13_hv_nmos]
    set pmos [tables_test::rows sg13_hv_pmos]
    set problems {}
    set shared 0
    dict for {key values} $nmos {
        if {[lindex $key 0] != 27 || ![dict exists $pmos $key]} continue
        incr shared
        set ratio [expr {[lindex [dict get $pmos $key] 2] / [lindex $values 2]}]
        set need [expr {[lindex $key 3] >= 4 ? 2.0 : 1.0}]
        if {$ratio <= $need} { lappend problems "$key: pmos/nmos gm_ro $ratio" }
    }
    list [expr {$shared >= 300}] $problems
} -result {1 {}}

# problems where a column does not move with L as it should: sense 1 rises,
# -1 falls; keep is an expression that sees temp, l (the longer L) and level, and
# says whether the step is checked.
proc tables_test::l_trend {device column sense keep} {
    set table [kosta::tables::load $device $tables_test::committed]
    set index [lsearch [lrange [kosta::tables::columns] 4 end] $column]
    set problems {}
    set steps 0
    foreach temp [dict get $table temps] {
        foreach vds [dict get $table vds] {
            foreach level [dict get $table levels] {
                set previous {}
                foreach l [dict get $table lengths] {
                    set key [list $temp $l $vds $level]
                    if {![dict exists $table rows $key]} continue
                    set v [lindex [dict get $table rows $key] $index]
                    if {$previous ne "" && [expr $keep]} {
                        incr steps
                        if {$sense * ($v - [lindex $previous 1]) <= 0} {
                            lappend problems "$column at $temp C, VDS $vds, gm/ID $level: L [lindex $previous 0] -> $l: [lindex $previous 1] -> $v"
                        }
                    }
                    set previous [list $l $v]
                }
            }
        }
    }
    return [list $steps $problems]
}

foreach device {sg13_hv_nmos sg13_hv_pmos} {
    test tables-gm-ro-rises-$device "$device: gm_ro rises with L from gm/ID 4 up (at 125 C up to L 5 um)" -body {
        lassign [tables_test::l_trend $device gm_ro 1 {$level >= 4 && !($temp == 125 && $l > 5)}] steps problems
        list [expr {$steps > 800}] $problems
    } -result {1 {}}
    test tables-ft-falls-$device "$device: ft falls with L at every temperature, VDS and gm/ID" -body {
        lassign [tables_test::l_trend $device ft_ghz -1 {1}] steps problems
        list [expr {$steps > 1000}] $problems
    } -result {1 {}}
    test tables-gm-w-$device "$device: gm_w = gm_id * id_w within 0.1 % in every row" -body {
        set problems {}
        dict for {key values} [tables_test::rows $device] {
            set product [expr {[lindex $key 3] * [lindex $values 0]}]
            if {abs([lindex $values 1] - $product) > 1e-3 * $product} {
                lappend problems "$key: gm_w [lindex $values 1], gm_id * id_w $product"
            }
        }
        set problems
    } -result {}
}

# --- 6. row_for_gm_ro --------------------------------------------------------------

# nmos at 27 C, VDS 1.65 V, gm/ID 10: gm_ro 98.854 at L 0.8 um, 127.62 at
# L 1 um, 1346.2 at L 10 um (rows copied above).
test tables-row-for-gm-ro-1 {the shortest L whose gm_ro reaches the need, with that L's row} -body {
    set row [kosta::tables::row_for_gm_ro sg13_hv_nmos 27 1.65 10 110]
    list [dict get $row l_um] [dict get $row gm_ro] [dict get $row id_w_ua_um] [dict get $row vgs_v]
} -result {1 127.62 1.5429 0.77485}

test tables-row-for-gm-ro-2 {a need met exactly at an L picks that L; one just above the L 0.8 um value picks L 1 um} -body {
    list [dict get [kosta::tables::row_for_gm_ro sg13_hv_nmos 27 1.65 10 98.854] l_um] \
         [dict get [kosta::tables::row_for_gm_ro sg13_hv_nmos 27 1.65 10 98.855] l_um] \
         [dict get [kosta::tables::row_for_gm_ro sg13_hv_nmos 27 1.65 10 1] l_um]
} -result {0.8 1 0.45}

test tables-row-for-gm-ro-3 {no L reaches the need: an error naming the device, the need and the longest L's gm_ro} -body {
    kosta::tables::row_for_gm_ro sg13_hv_nmos 27 1.65 10 2000
} -returnCodes error -result "sg13_hv_nmos: no L of the grid reaches gm_ro 2000 at 27 C, VDS 1.65 V, gm/ID 10 S/A; the longest L 10 um gives 1346.2"

cleanupTests
