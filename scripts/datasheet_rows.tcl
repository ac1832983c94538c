# rows of the datasheet from a whole sign-off run:
# tclsh scripts/datasheet_rows.tcl ?-commit HASH? ?-date TEXT? ?-root DIR? ?-out FILE? ?RUN?
# RUN holds one folder for each configuration (report.json and spec/values.csv), build/signoff by default
package require json
package require csv

namespace eval datasheet {
    # figures whose run mixes transistors and the model, or that are estimates
    variable split_figures {
        loop.lock_pp_ps {settling run, schematic with the fitted VCO, ILFD /4 and first two /2 as one behavioural block}
        loop.step_mismatch_pct {model against the settling run}
        cycles.step_mismatch_pct {model against the ten cycles on the schematic}
        model.jitter_ps {model estimate from device noise and simulated sensitivities}
    }
    variable bench_sources {
        model model
        logic {model, with the RTL in Icarus}
        logic_flow {routed logic, the kit's stock OpenROAD flow}
    }
}

# toml reader

proc datasheet::strip_comment {line} {
    set quoted 0
    set escaped 0
    set index 0
    foreach char [split $line ""] {
        if {$escaped} {
            set escaped 0
        } elseif {$quoted && $char eq "\\"} {
            set escaped 1
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char eq "#"} {
            return [string trimright [string range $line 0 [expr {$index - 1}]]]
        }
        incr index
    }
    return $line
}

# depth of brackets and braces after a line, strings skipped
proc datasheet::depth {text} {
    set depth 0
    set quoted 0
    set escaped 0
    foreach char [split $text ""] {
        if {$escaped} {
            set escaped 0
        } elseif {$quoted && $char eq "\\"} {
            set escaped 1
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char in {[ \{}} {
            incr depth
        } elseif {!$quoted && $char in {] \}}} {
            incr depth -1
        }
    }
    return $depth
}

# split a list body at its top-level commas
proc datasheet::split_items {text} {
    set items {}
    set item ""
    set depth 0
    set quoted 0
    set escaped 0
    foreach char [split $text ""] {
        if {$escaped} {
            set escaped 0
        } elseif {$quoted && $char eq "\\"} {
            set escaped 1
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char in {[ \{}} {
            incr depth
        } elseif {!$quoted && $char in {] \}}} {
            incr depth -1
        } elseif {!$quoted && $depth == 0 && $char eq ","} {
            lappend items [string trim $item]
            set item ""
            continue
        }
        append item $char
    }
    if {[string trim $item] ne ""} {
        lappend items [string trim $item]
    }
    return $items
}

proc datasheet::value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        return [string map {\\\" \" \\\\ \\} $body]
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        return [lmap item [datasheet::split_items $body] {datasheet::value $item}]
    }
    if {[regexp {^\{(.*)\}$} $text -> body]} {
        set table {}
        foreach item [datasheet::split_items $body] {
            if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $item -> key inner]} {
                error "unparsed inline table entry '$item'"
            }
            dict set table $key [datasheet::value $inner]
        }
        return $table
    }
    error "unparsed value '$text'"
}

# tables of a configuration and its includes, in order, each {kind name file entries}
proc datasheet::read_toml {path root} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set tables {}
    set kind ""
    set name ""
    set entries {}
    set pending ""
    set start 0
    set number 0
    foreach raw $lines {
        incr number
        set line [string trim [datasheet::strip_comment $raw]]
        if {$pending ne ""} {
            append pending " " $line
            if {[datasheet::depth $pending] > 0} {
                continue
            }
            set line $pending
            set pending ""
        } elseif {$line eq ""} {
            continue
        } else {
            set start $number
        }

        if {[regexp {^\[\[([A-Za-z0-9_.-]+)\]\]$} $line -> header]} {
            lappend tables [list $kind $name $path $entries]
            lassign [list array $header {}] kind name entries
            continue
        }
        if {[regexp {^\[([A-Za-z0-9_.-]+)\]$} $line -> header]} {
            lappend tables [list $kind $name $path $entries]
            lassign [list table $header {}] kind name entries
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key text]} {
            error "$path:$start: unparsed line '$raw'"
        }
        if {[datasheet::depth $text] > 0} {
            set pending $line
            continue
        }
        if {[catch {datasheet::value $text} value]} {
            error "$path:$start: $value"
        }
        if {$kind eq "" && $key eq "include"} {
            foreach included $value {
                lappend tables {*}[datasheet::read_toml [file join $root $included] $root]
            }
            continue
        }
        dict set entries $key $value
    }
    if {$pending ne ""} {
        error "$path:$start: unclosed value"
    }
    lappend tables [list $kind $name $path $entries]
    return $tables
}

# one configuration: corners, benches, drawn cells, rows and goals
proc datasheet::configuration {path root} {
    set config [dict create name [file rootname [file tail $path]] corners {} benches {} cells {} drawn {} rows {} goals {}]
    foreach table [datasheet::read_toml $path $root] {
        lassign $table kind name file entries
        set own [expr {![string match *.limits.toml $file]}]
        switch -- "$kind $name" {
            "array corner" {
                dict lappend config corners [dict get $entries name]
            }
            "array bench" {
                set cells [expr {[dict exists $entries cell] ? [dict get $entries cell] : {}}]
                dict set config benches [dict get $entries name] $cells
            }
            "array cell" {
                dict lappend config cells [dict get $entries name]
                if {[dict exists $entries layout]} {
                    dict lappend config drawn [dict get $entries name]
                }
            }
            "table library" {
                if {[dict exists $entries cells]} {
                    dict lappend config cells {*}[dict get $entries cells]
                }
                if {[dict exists $entries layout] && [dict exists $entries cells]} {
                    dict lappend config drawn {*}[dict get $entries cells]
                }
            }
            "array spec" {
                foreach key {name figure} {
                    if {![dict exists $entries $key]} {
                        error "$file: a row has no $key"
                    }
                }
                dict set entries own $own
                dict lappend config rows $entries
            }
            "array goal" {
                dict lappend config goals $entries
            }
            " " {
                if {[dict exists $entries name]} {
                    dict set config name [dict get $entries name]
                }
            }
        }
    }
    if {![llength [dict get $config corners]]} {
        error "$path: no corner"
    }
    return $config
}

# run files

proc datasheet::read_report {folder} {
    set path [file join $folder report.json]
    if {![file isfile $path]} {
        error "no report $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {[catch {json::json2dict $text} report]} {
        error "$path: unreadable json"
    }
    if {[catch {dict get $report checks spec items}]} {
        error "$path: no spec check"
    }
    return $report
}

# rows of values.csv, each {row where value unit netlist}
proc datasheet::read_values {folder} {
    set path [file join $folder spec values.csv]
    if {![file isfile $path]} {
        set path [file join $folder values.csv]
    }
    if {![file isfile $path]} {
        error "no values.csv in $folder"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unparsed header '[lindex $lines 0]'"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != 5
                || ![string is double -strict [lindex $fields 2]] || [lindex $fields 0] eq ""} {
            error "$path:$number: unparsed line '$line'"
        }
        lappend values $fields
    }
    return $values
}

# pending list as a dict of key and reason
proc datasheet::read_pending {path} {
    if {![file isfile $path]} {
        error "no pending list $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set pending {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path:$number: unparsed line '$line'"
        }
        dict set pending $key [string trim $reason]
    }
    return $pending
}

proc datasheet::pending_reason {pending key} {
    dict for {pattern reason} $pending {
        if {[string match $pattern $key]} {
            return $reason
        }
    }
    return ""
}

# The figures come first in a pending entry, ahead of a colon, so the reason is the text after
# the first colon outside parentheses, up to its first semicolon.
proc datasheet::first_clause {reason} {
    set depth 0
    set index 0
    set start 0
    foreach char [split $reason ""] {
        if {$char eq "("} {
            incr depth
        } elseif {$char eq ")"} {
            incr depth -1
        } elseif {$depth == 0 && $char eq ":" && $start == 0} {
            set start [expr {$index + 1}]
        }
        incr index
    }
    set text [string range $reason $start end]
    set depth 0
    set index 0
    foreach char [split $text ""] {
        if {$char eq "("} {
            incr depth
        } elseif {$char eq ")"} {
            incr depth -1
        } elseif {$depth == 0 && $char eq ";"} {
            return [string trim [string range $text 0 [expr {$index - 1}]]]
        }
        incr index
    }
    return [string trim $text]
}

# figures

proc datasheet::number {text} {
    regsub {\.0+$} $text "" text
    return $text
}

# worst of several values against a limit, with its index
proc datasheet::worst {numbers row} {
    set upper [dict exists $row max]
    set lower [dict exists $row min]
    set best ""
    set index 0
    foreach number $numbers {
        if {$best eq ""} {
            set pick 1
        } elseif {$upper && !$lower} {
            set pick [expr {$number > [lindex $numbers $best]}]
        } elseif {$lower && !$upper} {
            set pick [expr {$number < [lindex $numbers $best]}]
        } else {
            # a row with both bounds takes the value furthest outside or nearest a bound
            set margin [expr {min($number - [dict get $row min], [dict get $row max] - $number)}]
            set held [lindex $numbers $best]
            set pick [expr {$margin < min($held - [dict get $row min], [dict get $row max] - $held)}]
        }
        if {$pick} {
            set best $index
        }
        incr index
    }
    return $best
}

proc datasheet::limit {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    }
    if {[dict exists $row max]} {
        return "at most [dict get $row max]$unit"
    }
    if {[dict exists $row min]} {
        return "at least [dict get $row min]$unit"
    }
    error "row [dict get $row name] has no limit"
}

# corners a row is judged at: its own list, tt alone for mismatch samples, or every corner
proc datasheet::judged {row corners} {
    if {[dict exists $row corners]} {
        return [dict get $row corners]
    }
    if {[dict exists $row samples]} {
        return [expr {"tt" in $corners ? "tt" : [lindex $corners 0]}]
    }
    return $corners
}

# figure at one corner from the rows of values.csv that name it
proc datasheet::corner_figure {row values corner} {
    set numbers {}
    set labels {}
    foreach value $values {
        lassign $value - where number
        if {$where eq $corner} {
            lappend numbers $number
            lappend labels ""
        } elseif {[regexp "^[string map {. \\.} $corner] (sample \\d+)$" $where -> sample]} {
            lappend numbers $number
            lappend labels $sample
        }
    }
    if {![llength $numbers]} {
        return ""
    }
    set index [datasheet::worst $numbers $row]
    set text [datasheet::number [lindex $numbers $index]]
    if {[lindex $labels $index] ne ""} {
        append text " (worst of [llength $numbers], [lindex $labels $index])"
    } elseif {[llength $numbers] > 1} {
        append text " (worst of [llength $numbers])"
    }
    return $text
}

proc datasheet::source {row config netlists} {
    variable split_figures
    variable bench_sources
    set figure [dict get $row figure]
    set bench [lindex [split $figure .] 0]
    if {[dict exists $split_figures $figure]} {
        return [dict get $split_figures $figure]
    }
    if {[dict exists $bench_sources $bench]} {
        return [dict get $bench_sources $bench]
    }
    set sources {}
    foreach netlist [lsort -unique $netlists] {
        switch -- $netlist {
            schematic {
                set drawn {}
                if {[dict exists $config benches $bench]} {
                    foreach cell [dict get $config benches $bench] {
                        if {$cell in [dict get $config drawn]} {
                            lappend drawn $cell
                        }
                    }
                }
                if {[llength $drawn]} {
                    lappend sources "schematic, [join $drawn {, }] extracted"
                } else {
                    lappend sources schematic
                }
            }
            layout {
                lappend sources [expr {[dict exists $config benches $bench] ? "extracted" : "drawn layout"}]
            }
            configured {
                lappend sources "RTL in Icarus"
            }
            default {
                error "row [dict get $row name]: unknown netlist '$netlist'"
            }
        }
    }
    return [join $sources " and "]
}

proc datasheet::bench {row config} {
    set bench [lindex [split [dict get $row figure] .] 0]
    if {[dict exists $config benches $bench]} {
        return $bench
    }
    if {$bench in [dict get $config cells]} {
        return "drc, lvs and pex of $bench"
    }
    return "$bench, not built"
}

# status of a row from the report, a stretch row from its note
proc datasheet::status {report row} {
    set name [dict get $row name]
    foreach item [dict get $report checks spec items] {
        if {[dict get $item name] eq $name} {
            return [dict get $item status]
        }
    }
    foreach note [dict get $report checks spec notes] {
        if {[regexp "^stretch row $name, (met|missed|not measured)\\M(?:\[^:\]*): (.*)$" $note -> status text]} {
            return [list [dict get {met pass missed fail {not measured} none} $status] $text]
        }
    }
    error "the report has no status for row $name"
}

proc datasheet::cell {text} {
    return [string map {| \\|} $text]
}

# the rows file

proc datasheet::rows_table {config report values pending} {
    set corners [dict get $config corners]
    set name [dict get $config name]
    set known {}
    set table "| Row | What | Limit | [join $corners { | }] | Status | Source | Bench |\n"
    append table "|---|---|---|[string repeat ---| [llength $corners]]---|---|---|\n"
    set open {}
    foreach row [dict get $config rows] {
        set row_name [dict get $row name]
        lappend known $row_name
        set own {}
        foreach value $values {
            if {[lindex $value 0] eq $row_name} {
                lappend own $value
            }
        }
        set judged [datasheet::judged $row $corners]
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
        lassign [datasheet::status $report $row] status note
        set reason [datasheet::pending_reason $pending "$name:spec:$row_name"]

        if {![llength $own] && $reason eq "" && !($stretch && $status eq "none")} {
            error "row $row_name has no figure in the run and no pending entry"
        }

        # a cell's figure (its area) has no corner
        set figures {}
        set elsewhere {}
        set cell_figure [expr {[lindex [split [dict get $row figure] .] 0] in [dict get $config cells]}]
        foreach value $own {
            lassign $value - where number unit
            if {$where in $corners
                    || ([regexp {^(\S+) sample \d+$} $where -> corner] && $corner in $corners)} {
                continue
            }
            if {!$cell_figure} {
                error "row $row_name: unknown corner '$where'"
            }
            lappend elsewhere "[datasheet::number $number] $unit at $where"
        }
        foreach corner $corners {
            if {[llength $elsewhere] && $corner eq [lindex $corners 0]} {
                lappend figures [join $elsewhere ", "]
            } elseif {[llength $elsewhere] || $corner ni $judged} {
                lappend figures "not judged"
            } else {
                set figure [datasheet::corner_figure $row $own $corner]
                lappend figures [expr {$figure eq "" ? "none" : $figure}]
            }
        }

        set label $row_name
        if {$stretch} {
            append label " (stretch)"
        }
        if {[dict get $row own]} {
            append label " (own)"
        }
        switch -- $status {
            pass {set text met}
            fail {set text [expr {[llength $own] ? "missed" : "not measured"}]}
            none {set text "not measured"}
            default {set text "not judged ($status)"}
        }
        if {$reason ne ""} {
            append text ", pending"
            lappend open [list $row_name [datasheet::first_clause $reason]]
        } elseif {$stretch && $status eq "none"} {
            lappend open [list $row_name "stretch row not measured, $note"]
        }
        set source [expr {[llength $own] ? [datasheet::source $row $config [lmap value $own {lindex $value 4}]] : "none"}]
        set what [expr {[dict exists $row about] ? [dict get $row about] : ""}]
        append table "| [join [lmap field [list $label $what [datasheet::limit $row] {*}$figures $text $source [datasheet::bench $row $config]] {datasheet::cell $field}] { | }] |\n"
    }

    foreach value $values {
        if {[lindex $value 0] ni $known} {
            error "values.csv of $name names row [lindex $value 0], which no table holds"
        }
    }
    return [list $table $open]
}

proc datasheet::goals_table {config report pending} {
    set name [dict get $config name]
    set items {}
    if {[dict exists $report checks goals items]} {
        set items [dict get $report checks goals items]
    }
    set table ""
    set open {}
    foreach goal [dict get $config goals] {
        set figure [dict get $goal figure]
        set status ""
        foreach item $items {
            if {[dict get $item name] eq $figure} {
                set status [dict get $item status]
            }
        }
        set reason [datasheet::pending_reason $pending "$name:goals:$figure"]
        if {$status ni {pass fail error}} {
            error "the report has no status for goal $figure"
        }
        if {$status ne "pass" && $reason eq ""} {
            error "goal $figure has no figure in the run and no pending entry"
        }
        set value ""
        if {[dict exists $report figures $figure]} {
            set value [datasheet::number [dict get $report figures $figure]]
        }
        set text [dict get {pass met fail missed error {not measured}} $status]
        if {$reason ne ""} {
            append text ", pending"
            lappend open [list $figure [datasheet::first_clause $reason]]
        }
        append table "| [join [lmap field [list $figure [dict get $goal value] [datasheet::limit $goal] [expr {$value eq "" ? "none" : $value}] $text] {datasheet::cell $field}] { | }] |\n"
    }
    if {$table ne ""} {
        set table "| Goal | Sum | Limit | Figure | Status |\n|---|---|---|---|---|\n$table"
    }
    return [list $table $open]
}

proc datasheet::rows {run root commit date command} {
    set paths [lsort [glob -nocomplain -directory [file join $root signoff] *.toml]]
    set paths [lsearch -all -inline -not -glob $paths *.limits.toml]
    if {![llength $paths]} {
        error "no configuration in [file join $root signoff]"
    }
    set pending [datasheet::read_pending [file join $root signoff pending]]

    # the first configuration is the IP's, the others follow by name
    set configs {}
    foreach path $paths {
        lappend configs [datasheet::configuration $path $root]
    }
    set configs [lsort -command {apply {{a b} {
        expr {[dict get $a name] eq "shelq" ? -1 : [dict get $b name] eq "shelq" ? 1 : [string compare [dict get $a name] [dict get $b name]]}
    }}} $configs]

    set sections ""
    set open ""
    foreach config $configs {
        set name [dict get $config name]
        set folder [file join $run $name]
        set report [datasheet::read_report $folder]
        if {[dict get $report name] ne $name} {
            error "$folder: the report is of [dict get $report name]"
        }
        foreach {key argument} [list commit $commit date $date] {
            if {[dict exists $report $key] && [dict get $report $key] ne ""} {
                if {$argument ne "" && $argument ne [dict get $report $key]} {
                    error "$folder: the report's $key is [dict get $report $key], not $argument"
                }
                set $key [dict get $report $key]
            }
        }
        lassign [datasheet::rows_table $config $report [datasheet::read_values $folder] $pending] table rows_open
        lassign [datasheet::goals_table $config $report $pending] goals goals_open
        append sections "\n## $name\n\nVerdict [dict get $report verdict].\n\n$table"
        if {$goals ne ""} {
            append sections "\n$goals"
        }
        foreach entry [concat $rows_open $goals_open] {
            append open "| $name | [datasheet::cell [lindex $entry 0]] | [datasheet::cell [lindex $entry 1]] |\n"
        }
    }
    foreach key {commit date} {
        if {[set $key] eq ""} {
            error "the report holds no $key, so give it with -$key"
        }
    }

    set text "Generated by `$command` from the whole sign-off run of commit $commit ($date). Edit the generator, not this file.\n\n"
    append text "# Shelq specification rows\n\n"
    append text "Every row of the specification's tables and of the project's own is listed with its figure at each corner, the worst where a corner has several values. A corner outside the row's own list reads not judged. The source says what was simulated: schematic, extracted (the drawn layout's extraction), the model fitted at the corner, or the RTL in Icarus. Jitter is a model estimate from device noise and simulated sensitivities, never a transient's jitter.\n"
    append text $sections
    if {$open ne ""} {
        append text "\n## Open rows\n\nThe reason of a pending row is the first clause of its entry in the pending list, after the figures that the entry restates.\n\n| Configuration | Row | Reason |\n|---|---|---|\n$open"
    }
    return $text
}

proc datasheet::main {arguments} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set options [dict create -commit "" -date "" -root $root -out ""]
    set run ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[dict exists $options $word]} {
            if {![llength $arguments]} {
                error "$word needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {$run eq "" && ![string match -* $word]} {
            set run $word
        } else {
            error "unknown argument $word"
        }
    }
    set root [dict get $options -root]
    if {$run eq ""} {
        set run [file join $root build signoff]
    }
    set out [dict get $options -out]
    if {$out eq ""} {
        set out [file join $root doc datasheet_rows.md]
    }

    set command "tclsh scripts/datasheet_rows.tcl"
    foreach key {-commit -date} {
        if {[dict get $options $key] ne ""} {
            set value [dict get $options $key]
            append command " $key [expr {[string match "* *" $value] ? "\"$value\"" : $value}]"
        }
    }
    append command " $run"

    set text [datasheet::rows $run $root [dict get $options -commit] [dict get $options -date] $command]
    set temporary $out.new
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $out
    puts "datasheet_rows: $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr "datasheet_rows: $message"
        exit 1
    }
}
