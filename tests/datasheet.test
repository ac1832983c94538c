package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval datasheet_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases datasheet]
    variable script [file join $root scripts datasheet_rows.tcl]
}
source $datasheet_test::script

proc datasheet_test::read_file {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc datasheet_test::write_file {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# a copy of the small project to break, in a fresh folder
proc datasheet_test::copy {} {
    variable cases
    set folder [makeDirectory datasheet_copy]
    file delete -force $folder
    file copy $cases $folder
    return $folder
}

# run the generator from the repository root: exit code, message, whether the output exists
proc datasheet_test::generate {project args} {
    variable root
    variable script
    set out [file join [makeDirectory datasheet_out] datasheet_rows.md]
    file delete -force $out
    set here [pwd]
    cd $root
    set code [catch {exec [info nameofexecutable] $script -root $project -out $out {*}$args 2>@1} message]
    cd $here
    regsub {\s*child process exited abnormally$} $message "" message
    return [list $code [string trim $message] [file exists $out] $out]
}

test datasheet-1.1 {the small run gives its known rows} -body {
    set result [datasheet_test::generate tests/cases/datasheet -commit 1234abc -date "2026-01-02 03:04 UTC" \
        tests/cases/datasheet/run]
    expr {[lindex $result 0] == 0
        && [datasheet_test::read_file [lindex $result 3]] eq [datasheet_test::read_file [file join $datasheet_test::cases expected.md]]}
} -result 1

test datasheet-1.2 {a commit and a date in the report are taken, a different argument fails} -body {
    set folder [datasheet_test::copy]
    set path [file join $folder run small report.json]
    set text [datasheet_test::read_file $path]
    datasheet_test::write_file $path [string map {{"verdict"} {"commit": "feed123", "date": "2026-03-04 05:06 UTC", "verdict"}} $text]
    set taken [datasheet_test::generate $folder [file join $folder run]]
    set first [lindex [split [datasheet_test::read_file [lindex $taken 3]] \n] 0]
    set conflict [datasheet_test::generate $folder -commit 1234abc [file join $folder run]]
    list [lindex $taken 0] [regexp {commit feed123 \(2026-03-04 05:06 UTC\)} $first] [lrange $conflict 0 0] [lindex $conflict 2]
} -result {0 1 1 0}

# missing and garbled inputs fail with no output written

test datasheet-2.1 {a missing report fails} -body {
    set folder [datasheet_test::copy]
    file delete [file join $folder run small report.json]
    set result [datasheet_test::generate $folder -commit 1234abc -date today [file join $folder run]]
    list [lindex $result 0] [string match "*no report*" [lindex $result 1]] [lindex $result 2]
} -result {1 1 0}

test datasheet-2.2 {a missing run folder fails} -body {
    set result [datasheet_test::generate tests/cases/datasheet -commit 1234abc -date today tests/cases/datasheet/nothing]
    list [lindex $result 0] [lindex $result 2]
} -result {1 0}

test datasheet-2.3 {a garbled report fails} -body {
    set folder [datasheet_test::copy]
    set path [file join $folder run small report.json]
    datasheet_test::write_file $path [string range [datasheet_test::read_file $path] 0 200]
    set result [datasheet_test::generate $folder -commit 1234abc -date today [file join $folder run]]
    list [lindex $result 0] [string match "*unreadable json*" [lindex $result 1]] [lindex $result 2]
} -result {1 1 0}

test datasheet-2.4 {an unparsed line of values.csv fails} -body {
    set folder [datasheet_test::copy]
    set path [file join $folder run small spec values.csv]
    datasheet_test::write_file $path "[datasheet_test::read_file $path]gain_max,ff,35.2x,dB,schematic\n"
    set result [datasheet_test::generate $folder -commit 1234abc -date today [file join $folder run]]
    list [lindex $result 0] [string match "*values.csv:25: unparsed line*" [lindex $result 1]] [lindex $result 2]
} -result {1 1 0}

test datasheet-2.5 {a short line of values.csv fails} -body {
    set folder [datasheet_test::copy]
    set path [file join $folder run small spec values.csv]
    datasheet_test::write_file $path "[datasheet_test::read_file $path]gain_max,ff,35.2\n"
    set result [datasheet_test::generate $folder -commit 1234abc -date today [file join $folder run]]
    list [lindex $result 0] [string match "*unparsed line*" [lindex $result 1]] [lindex $result 2]
} -result {1 1 0}

test datasheet-2.6 {an unparsed line of a configuration fails} -body {
    set folder [datasheet_test::copy]
    set path [file join $folder signoff small.toml]
    datasheet_test::write_file $path "[datasheet_test::read_file $path]\nmax 50\n"
    set result [datasheet_test::generate $folder -commit 1234abc -date today [file join $folder run]]
    list [lindex $result 0] [string match "*small.toml:*: unparsed line 'max 50'*" [lindex $result 1]] [lindex $result 2]
} -result {1 1 0}

test datasheet-2.7 {an unparsed line of the pending list fails} -body {
    set folder [datasheet_test::copy]
    set path [file join $folder signoff pending]
    datasheet_test::write_file $path "[datasheet_test::read_file $path]small:spec:area\n"
    set result [datasheet_test::generate $folder -commit 1234abc -date today [file join $folder run]]
    list [lindex $result 0] [string match "*pending:5: unparsed line*" [lindex $result 1]] [lindex $result 2]
} -result {1 1 0}

test datasheet-2.8 {a row with no figure and no pending entry fails} -body {
    set folder [datasheet_test::copy]
    set path [file join $folder signoff pending]
    set lines [split [datasheet_test::read_file $path] \n]
    datasheet_test::write_file $path [join [lsearch -all -inline -not -glob $lines small:spec:flow_slack*] \n]
    set result [datasheet_test::generate $folder -commit 1234abc -date today [file join $folder run]]
    list [lindex $result 0] [lindex $result 1] [lindex $result 2]
} -result {1 {datasheet_rows: row flow_slack has no figure in the run and no pending entry} 0}

test datasheet-2.9 {a figure that no row holds fails} -body {
    set folder [datasheet_test::copy]
    set path [file join $folder run small spec values.csv]
    datasheet_test::write_file $path "[datasheet_test::read_file $path]gain_typ,tt,31.5,dB,schematic\n"
    set result [datasheet_test::generate $folder -commit 1234abc -date today [file join $folder run]]
    list [lindex $result 0] [string match "*names row gain_typ, which no table holds*" [lindex $result 1]] [lindex $result 2]
} -result {1 1 0}

test datasheet-2.10 {no commit in the report and none given fails} -body {
    set result [datasheet_test::generate tests/cases/datasheet -date today tests/cases/datasheet/run]
    list [lindex $result 0] [lindex $result 1] [lindex $result 2]
} -result {1 {datasheet_rows: the report holds no commit, so give it with -commit} 0}

test datasheet-2.11 {a stretch row with no figure and no note in the report fails} -body {
    set folder [datasheet_test::copy]
    set path [file join $folder run small report.json]
    set text [datasheet_test::read_file $path]
    datasheet_test::write_file $path [string map {{"stretch row flow_power, not measured: there is no [[bench]] named flow yet",} {}} $text]
    set result [datasheet_test::generate $folder -commit 1234abc -date today [file join $folder run]]
    list [lindex $result 0] [lindex $result 1] [lindex $result 2]
} -result {1 {datasheet_rows: the report has no status for row flow_power} 0}

test datasheet-2.12 {a corner that the configuration lacks fails} -body {
    set folder [datasheet_test::copy]
    set path [file join $folder run small spec values.csv]
    datasheet_test::write_file $path "[datasheet_test::read_file $path]bias_current,sf,41.0,uA,schematic\n"
    set result [datasheet_test::generate $folder -commit 1234abc -date today [file join $folder run]]
    list [lindex $result 0] [lindex $result 1] [lindex $result 2]
} -result {1 {datasheet_rows: row bias_current: unknown corner 'sf'} 0}

# worst of several values, both orders

test datasheet-3.1 {an upper bound takes the largest value in either order} -body {
    set row {name a max 2}
    list [datasheet::worst {1.1 1.6} $row] [datasheet::worst {1.6 1.1} $row]
} -result {1 0}

test datasheet-3.2 {a lower bound takes the smallest value in either order} -body {
    set row {name a min 45}
    list [datasheet::worst {52 46} $row] [datasheet::worst {46 52} $row]
} -result {1 0}

test datasheet-3.3 {a row with both bounds takes the value nearest or beyond a bound} -body {
    set row {name a min 2.1 max 3.9}
    list [datasheet::worst {3.0 4.2} $row] [datasheet::worst {4.2 3.0} $row] \
        [datasheet::worst {2.0 3.8} $row] [datasheet::worst {3.8 2.0} $row]
} -result {1 0 0 1}

test datasheet-3.4 {samples at a corner name the worst sample} -body {
    set values {{a {tt sample 1} 1.5} {a {tt sample 2} 3.25} {a {ss sample 1} 9.0} {a {tt sample 3} 2.0}}
    datasheet::corner_figure {name a max 4} $values tt
} -result {3.25 (worst of 3, sample 2)}

# pending reasons and sources

test datasheet-4.1 {the reason follows the figures up to its first semicolon} -body {
    list [datasheet::first_clause "28 dB at ss (bench gain: ss): the slow corner loses gm (note: a; b); more"] \
        [datasheet::first_clause "the flow is not built yet"] \
        [datasheet::first_clause "one at tt (a; b) and ff; the same hazard"]
} -result {{the slow corner loses gm (note: a; b)} {the flow is not built yet} {one at tt (a; b) and ff}}

test datasheet-4.2 {the source follows the netlist and the drawn cells of the bench} -body {
    set config {benches {gain {amp osc} bias amp} cells {amp osc} drawn osc}
    list [datasheet::source {name a figure gain.x} $config schematic] \
        [datasheet::source {name a figure bias.x} $config {schematic schematic}] \
        [datasheet::source {name a figure gain.x} $config layout] \
        [datasheet::source {name a figure osc.area_um2} $config layout] \
        [datasheet::source {name a figure rtl.x} $config configured] \
        [datasheet::source {name a figure model.x} $config schematic] \
        [datasheet::source {name a figure model.jitter_ps} $config schematic]
} -result {{schematic, osc extracted} schematic extracted {drawn layout} {RTL in Icarus} model {model estimate from device noise and simulated sensitivities}}

test datasheet-4.3 {an unknown netlist fails} -body {
    datasheet::source {name a figure bias.x} {benches {bias amp} cells amp drawn {}} abstract
} -returnCodes error -result {row a: unknown netlist 'abstract'}

test datasheet-4.4 {toml values, a comment sign inside a string and a list over two lines} -body {
    set folder [datasheet_test::copy]
    set tables [datasheet::read_toml [file join $folder signoff small.toml] $folder]
    set found {}
    foreach table $tables {
        lassign $table kind name file entries
        if {$name eq "bench" && [dict get $entries name] in {gain rtl}} {
            lappend found [expr {[dict exists $entries cell] ? [dict get $entries cell] : [dict get $entries no_corners]}]
        }
        if {$name eq "corner" && [dict get $entries name] eq "ss"} {
            lappend found [dict get $entries params]
        }
    }
    set found
} -result {{coil_q 10} {amp osc} {an Icarus run has no process corner, # not a comment}}

cleanupTests
