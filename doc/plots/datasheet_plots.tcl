#!/usr/bin/env tclsh
# Datasheet plots from a sign-off run

set corners {tt ss_cold ss_hot ff_cold}
set colours {tt #000000 ss_cold #1f5fbf ss_hot #c0392b ff_cold #2e8b3a}
set plot_names {tank_gain detector_reading s11 lna_nf model_if_response model_two_tone}

# read a whole file, failing when it is missing
proc plot_read {path} {
    if {![file isfile $path]} {
        error "no such file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# tell a finite plain number
proc plot_number {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

# pick printed figures ("name = value") out of a log
# ngspice prints a vector of another plot as plot.name, so a prefix is allowed.
# The first line of each name counts.
proc plot_figures {names text} {
    set found {}
    foreach name $names {
        if {![regexp -line "^(?:\\w+\\.)?$name\\s*=\\s*(\\S+)" $text -> value]} {
            error "no figure $name"
        }
        if {![plot_number $value]} {
            error "figure $name is not a number: $value"
        }
        lappend found $name $value
    }
    return $found
}

# read rows of numbers under an optional header of column names
# Blank lines and lines starting with # are skipped. Every other line must
# hold one number a column, so that a garbled file stops the plots.
proc plot_table {columns text} {
    set rows {}
    set number 0
    set header 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$rows eq {} && !$header && ![plot_number [lindex $words 0]]} {
            if {$words ne $columns} {
                error "line $number: header \"$line\", expected \"$columns\""
            }
            set header 1
            continue
        }
        if {[llength $words] != [llength $columns]} {
            error "line $number: [llength $words] fields, expected [llength $columns] ($columns): \"$line\""
        }
        foreach word $words {
            if {![plot_number $word]} {
                error "line $number: not a number: \"$word\""
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} {
        error "fewer than two rows of $columns"
    }
    return $rows
}

# read the configuration name, verdict and commit of report.json
# CI has no JSON package, so the top-level string members are picked out by
# walking the tokens and their nesting depth.
proc plot_report {text} {
    if {[string index [string trim $text] 0] ne "\{"} {
        error "not a JSON object"
    }
    set depth 0
    set key ""
    set pending ""
    set top {}
    foreach {token content} [regexp -all -inline {"((?:[^"\\]|\\.)*)"|[\{\}\[\]:,]} $text] {
        switch -- $token {
            "\{" - "\[" {
                incr depth
            }
            "\}" - "\]" {
                if {[incr depth -1] < 0} {
                    error "unbalanced brackets"
                }
                set key ""
            }
            ":" {
                set key $pending
                set pending ""
            }
            "," {
                set key ""
                set pending ""
            }
            default {
                if {$depth == 1 && $key ne ""} {
                    dict set top $key [string map {\\" \" \\\\ \\} $content]
                    set key ""
                } elseif {$depth == 1} {
                    set pending $content
                }
            }
        }
    }
    if {$depth != 0} {
        error "unbalanced brackets"
    }
    foreach name {name verdict} {
        if {![dict exists $top $name] || [dict get $top $name] eq ""} {
            error "no top-level $name"
        }
    }
    set commit ""
    if {[dict exists $top commit]} {
        set commit [dict get $top commit]
    }
    return [list name [dict get $top name] verdict [dict get $top verdict] commit $commit]
}

# list the cells that a bench's cells.spice holds as extracted
proc plot_extracted {text} {
    if {![regexp -line {^\* The cells of bench } $text]} {
        error "not a cells.spice of signoff"
    }
    set cells {}
    foreach {line cell} [regexp -all -line -inline {^\* (\w+), extracted\M} $text] {
        lappend cells $cell
    }
    return $cells
}

# read one bound of a specification row from a limits file
proc plot_limit {row bound text} {
    foreach block [split [regsub -all -line {^\s*\[} $text "\u0001\["] "\u0001"] {
        if {![string match {\[\[spec\]\]*} $block]} {
            continue
        }
        if {[regexp -line "^\\s*name\\s*=\\s*\"$row\"\\s*$" $block]} {
            if {![regexp -line "^\\s*$bound\\s*=\\s*(\\S+)\\s*$" $block -> value] || ![plot_number $value]} {
                error "row $row has no $bound"
            }
            return $value
        }
    }
    error "no row $row"
}

# say in words which netlists a bench simulated
proc plot_netlist_words {extracted} {
    set names {}
    foreach cell $extracted {
        lappend names [string map {lna_core "LNA core" tune_array "tune array"} $cell]
    }
    if {$names eq {}} {
        return "all cells from schematic"
    }
    return "[join $names " and "] extracted, other cells from schematic"
}

# read one file of a bench at each corner
proc plot_by_corner {run bench file corners reader} {
    set result {}
    foreach corner $corners {
        set path [file join $run spec $bench $corner $file]
        puts "datasheet_plots: reading $path"
        if {[catch {{*}$reader [plot_read $path]} answer]} {
            error "$path: $answer"
        }
        dict set result $corner $answer
    }
    return $result
}

# say which netlists a bench ran on, the same at every corner
proc plot_source {run bench corners} {
    set words ""
    foreach corner $corners {
        set path [file join $run spec $bench $corner cells.spice]
        if {[catch {plot_netlist_words [plot_extracted [plot_read $path]]} these]} {
            error "$path: $these"
        }
        if {$words ne "" && $these ne $words} {
            error "$bench: the corners ran on different netlists ($words; $these)"
        }
        set words $these
    }
    return $words
}

# write rows as a gnuplot data file
proc plot_data {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# quote a string for gnuplot
proc plot_quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# start a gnuplot script with the common settings and the caption
proc plot_start {png caption} {
    set text "set terminal pngcairo size 640,400 noenhanced font \"DejaVu Sans,9\"\n"
    append text "set output [plot_quote $png]\n"
    set lines [llength [split $caption "\n"]]
    append text "set bmargin [expr {max(7.5, 2.0*$lines + 0.5)}]\n"
    append text "set grid lc rgb \"#d0d0d0\"\n"
    append text "set key outside top center horizontal samplen 2.5\n"
    set line 0
    foreach part [split $caption "\n"] {
        append text "set label [expr {100 + [incr line]}] [plot_quote $part] at screen 0.01,[format %.3f [expr {0.032*($lines + 1 - $line) - 0.01}]] font \",7\"\n"
    }
    return $text
}

# run gnuplot on a script and check the picture
proc plot_draw {work name text png} {
    set script [file join $work $name.gp]
    set handle [open $script w]
    puts -nonewline $handle $text
    close $handle
    file delete $png
    if {[catch {exec gnuplot $script 2>@1} message] || $message ne ""} {
        error "gnuplot failed on $script: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    puts "datasheet_plots: wrote $png ([expr {([file size $png] + 512)/1024}] kB)"
}

# write one curve per corner and its plot item
proc plot_curves {work name corners tables using style title} {
    global colours
    set items {}
    foreach corner $corners {
        set data [file join $work ${name}_$corner.dat]
        plot_data $data [dict get $tables $corner]
        lappend items "[plot_quote $data] using $using with $style lw 1.5 lc rgb \"[dict get $colours $corner]\" title [plot_quote [dict get $title $corner]]"
    }
    return $items
}

# plot the tank gain against code, from the detector bench
proc plot_tank_gain {run work png caption} {
    global corners
    set tables [plot_by_corner $run detector tank_gain.dat $corners {plot_table_codes {code tank_gain}}]
    set picks [plot_by_corner $run detector command.log $corners {plot_figures_value picked_code}]
    foreach corner $corners {
        dict set title $corner "$corner (picked [format %.0f [dict get $picks $corner]])"
    }
    set source [plot_source $run detector $corners]
    set text [plot_start $png "$caption\n$source (detector bench, AC)\nsmall-signal tank gain of the same channel at 2350 MHz in normal mode, detector off"]
    append text "set xlabel \"tank code\"\nset ylabel \"tank gain at 2350 MHz (V/V)\"\nset xrange \[-0.3:7.3\]\nset xtics 1\n"
    append text "plot [join [plot_curves $work tank_gain $corners $tables 1:2 "linespoints pt 7 ps 0.7" $title] ", \\\n    "]\n"
    plot_draw $work tank_gain $text $png
}

# plot the detector reading against code
proc plot_detector_reading {run work png caption} {
    global corners
    set names {}
    for {set code 0} {$code < 8} {incr code} {
        lappend names reading_code$code
    }
    set figures [plot_by_corner $run detector command.log $corners [list plot_figures [concat $names picked_code]]]
    set tables {}
    foreach corner $corners {
        set rows {}
        for {set code 0} {$code < 8} {incr code} {
            lappend rows [list $code [dict get $figures $corner reading_code$code]]
        }
        dict set tables $corner $rows
        dict set title $corner "$corner (picked [format %.0f [dict get $figures $corner picked_code]])"
    }
    set source [plot_source $run detector $corners]
    set text [plot_start $png "$caption\n$source (detector bench, transient)\ntest_out averaged 171 to 181 ns after each rising csb, -30 dBm tone at 2350 MHz"]
    append text "set xlabel \"tank code\"\nset ylabel \"detector reading on test_out (V)\"\nset xrange \[-0.3:7.3\]\nset xtics 1\n"
    append text "plot [join [plot_curves $work detector_reading $corners $tables 1:2 "linespoints pt 7 ps 0.7" $title] ", \\\n    "]\n"
    plot_draw $work detector_reading $text $png
}

# plot S11 against frequency at the best code
proc plot_s11 {run work png caption} {
    global corners limits
    set tables [plot_by_corner $run s11 s11_sweep.dat $corners {plot_table_sweep {frequency s11_sweep_db}}]
    set codes [plot_by_corner $run s11 run.log $corners {plot_figures_value best_code}]
    foreach corner $corners {
        dict set title $corner "$corner (code [format %.0f [dict get $codes $corner]])"
    }
    set source [plot_source $run s11 $corners]
    set text [plot_start $png "$caption\n$source (s11 bench, AC)\nLNA loaded by the mixer, at each corner's best code"]
    append text "set xlabel \"frequency (MHz)\"\nset ylabel \"S11 (dB)\"\nset xrange \[2200:2500\]\nset yrange \[:0\]\n"
    append text "set object 1 rect from 2300,graph 0 to 2400,graph 1 fc rgb \"#e8eef8\" fs solid noborder behind\n"
    append text "set label 2 \"band\" at 2350,graph 0.04 center font \",8\"\n"
    set limit [plot_limit s11 max $limits]
    set items [plot_curves $work s11 $corners $tables "(\$1/1e6):2" lines $title]
    lappend items "$limit with lines dt 2 lw 1.5 lc rgb \"#808080\" title \"limit $limit dB\""
    append text "plot [join $items ", \\\n    "]\n"
    plot_draw $work s11 $text $png
}

# plot the LNA noise figure against frequency
proc plot_lna_nf {run work png caption} {
    global corners limits
    set tables [plot_by_corner $run lna_nf nf_sweep.dat $corners {plot_table_sweep {frequency nf_sweep_db}}]
    set figures [plot_by_corner $run lna_nf run.log $corners {plot_figures {best_code nf_db}}]
    set points {}
    foreach corner $corners {
        set printed [dict get $figures $corner nf_db]
        set swept ""
        foreach row [dict get $tables $corner] {
            if {abs([lindex $row 0] - 2350e6) < 1} {
                set swept [lindex $row 1]
            }
        }
        if {$swept eq ""} {
            error "lna_nf $corner: the sweep holds no point at 2350 MHz"
        }
        if {abs($swept - $printed) > 0.01} {
            error "lna_nf $corner: the sweep reads $swept dB at 2350 MHz, the bench printed nf_db = $printed"
        }
        puts "datasheet_plots: lna_nf $corner: $swept dB at 2350 MHz, printed $printed"
        lappend points [list 2350 $printed]
        dict set title $corner "$corner (code [format %.0f [dict get $figures $corner best_code]])"
    }
    set source [plot_source $run lna_nf $corners]
    set text [plot_start $png "$caption\n$source (lna_nf bench)\nestimates from .noise at each corner's best code, LNA loaded by the mixer, 100 ohm source at 290 K"]
    append text "set xlabel \"frequency (MHz)\"\nset ylabel \"LNA noise figure (dB)\"\nset xrange \[2200:2500\]\nset offsets 0, 0, graph 0.1, 0\n"
    append text "set object 1 rect from 2300,graph 0 to 2400,graph 1 fc rgb \"#e8eef8\" fs solid noborder behind\n"
    append text "set label 2 \"band\" at 2350,graph 0.04 center font \",8\"\n"
    set items [plot_curves $work lna_nf $corners $tables "(\$1/1e6):2" lines $title]
    set data [file join $work lna_nf_printed.dat]
    plot_data $data $points
    lappend items "[plot_quote $data] using 1:2 with points pt 6 ps 1.4 lc rgb \"#606060\" title \"nf_db as printed\""
    set limit [plot_limit lna_nf max $limits]
    lappend items "$limit with lines dt 2 lw 1.5 lc rgb \"#808080\" title \"limit $limit dB\""
    append text "plot [join $items ", \\\n    "]\n"
    plot_draw $work lna_nf $text $png
}

# plot the model gain against IF, with the transistor chain at 10 MHz
proc plot_model_if_response {run work png caption} {
    global corners colours
    set tables [plot_by_corner $run model if_response.dat $corners {plot_table {if_mhz gain_db}}]
    set figures [plot_by_corner $run model command.log $corners {plot_figures chain_gain_db}]
    set source [plot_source $run model $corners]
    foreach corner $corners {
        dict set title $corner "$corner model"
    }
    set items [plot_curves $work model_if_response $corners $tables 1:2 "linespoints pt 7 ps 0.6" $title]
    foreach corner $corners {
        set data [file join $work model_chain_$corner.dat]
        plot_data $data [list [list 10 [dict get $figures $corner chain_gain_db]]]
        lappend items "[plot_quote $data] using 1:2 with points pt 5 ps 1.3 lc rgb \"[dict get $colours $corner]\" title \"$corner transistors\""
    }
    set text [plot_start $png "$caption\nlines: chain model (model bench); squares: transistor chain at 10 MHz IF, as the model bench printed it\ntransistor chain: $source"]
    append text "set xlabel \"IF frequency (MHz)\"\nset ylabel \"conversion gain (dB)\"\nset logscale x\nset autoscale xfix\nset offsets graph 0.02, graph 0.02, 0, 0\n"
    append text "plot [join $items ", \\\n    "]\n"
    plot_draw $work model_if_response $text $png
}

# plot the model two-tone at tt, the transistor points and their intercept
# The transistor points come from the run of sweeps/twotone.toml, or any run
# that holds the twotone bench, named by -twotone.
proc plot_model_two_tone {run work png caption} {
    global twotone_run twotone_caption
    set corner tt
    set model [dict get [plot_by_corner $run model two_tone.dat $corner {plot_table {tone_dbm fund_dbv im3_dbv}}] $corner]
    set model_iip3 [dict get [plot_by_corner $run model command.log $corner {plot_figures_value iip3_dbm}] $corner]
    set chain [dict get [plot_by_corner $twotone_run twotone command.log $corner plot_chain] $corner]
    set source [plot_source $twotone_run twotone $corner]
    set iip3 [dict get $chain intercept_dbm]
    set level [dict get $chain intercept_dbv]
    puts "datasheet_plots: two-tone $corner: transistor lines meet at [format %.3f $iip3] dBm, model printed $model_iip3 dBm"

    # write the model, the transistor points, the intercept and the model IIP3
    set data [file join $work model_two_tone.dat]
    plot_data $data $model
    set points [file join $work chain_two_tone.dat]
    set rows {}
    foreach side {first second} {
        lappend rows [list [dict get $chain tone_${side}_dbm] \
            [expr {20*log10([dict get $chain fund_${side}_v])}] [expr {20*log10([dict get $chain im3_${side}_v])}]]
    }
    plot_data $points $rows
    set intercept [file join $work chain_intercept.dat]
    plot_data $intercept [list [list $iip3 $level]]
    set marker [file join $work model_iip3.dat]
    set levels [concat [lmap row $model {lindex $row 1}] [lmap row $model {lindex $row 2}]]
    set bottom [expr {floor([tcl::mathfunc::min {*}$levels]/10.0)*10}]
    set top [expr {ceil(($level + 5)/10.0)*10}]
    plot_data $marker [list [list $model_iip3 $bottom] [list $model_iip3 $top]]

    set tones [concat [lmap row $model {lindex $row 0}] [dict get $chain tone_first_dbm]]
    set left [expr {[tcl::mathfunc::min {*}$tones] - 2}]
    set right [expr {max([tcl::mathfunc::max {*}$tones], $iip3, $model_iip3) + 3}]
    set text [plot_start $png "$caption\nlines: chain model at tt (model bench); points: transistor chain at its best code (twotone bench), slopes 1 and 3 through them\ntransistor chain: $source, output levels in dBV of the IF amplitude\ntransistor points: $twotone_caption"]
    append text "set xlabel \"available power of each tone (dBm)\"\nset ylabel \"output level (dBV)\"\n"
    append text "set xrange \[[format %.1f $left]:[format %.1f $right]\]\nset yrange \[$bottom:$top\]\n"
    append text "set key outside right center vertical samplen 2 font \",8\"\n"
    set items {}
    lappend items "[plot_quote $data] using 1:2 with linespoints pt 7 ps 0.5 lw 2 lc rgb \"#1f5fbf\" title \"model fund.\""
    lappend items "[plot_quote $data] using 1:3 with linespoints pt 7 ps 0.5 lw 2 lc rgb \"#c0392b\" title \"model IM3\""
    lappend items "[plot_quote $points] using 1:2 with points pt 5 ps 1.3 lc rgb \"#0b2f6b\" title \"transistor fund.\""
    lappend items "[plot_quote $points] using 1:3 with points pt 5 ps 1.3 lc rgb \"#7a1d12\" title \"transistor IM3\""
    lappend items "$level + (x - $iip3) with lines dt 2 lc rgb \"#0b2f6b\" title \"slope 1\""
    lappend items "$level + 3*(x - $iip3) with lines dt 2 lc rgb \"#7a1d12\" title \"slope 3\""
    lappend items "[plot_quote $intercept] using 1:2 with points pt 6 ps 1.8 lc rgb \"#000000\" title [plot_quote [format "IIP3 %.1f dBm, transistors" $iip3]]"
    lappend items "[plot_quote $marker] using 1:2 with lines dt 3 lw 1.5 lc rgb \"#000000\" title [plot_quote [format "IIP3 %.1f dBm, model" $model_iip3]]"
    append text "plot [join $items ", \\\n    "]\n"
    plot_draw $work model_two_tone $text $png
}

# read the transistor chain's two-tone points and meet their slope lines
# The slope-1 and slope-3 lines pass through the mean of the two levels,
# which gives the mean of the two single-level intercepts, as twotone prints.
proc plot_chain {text} {
    set names {tone_first_dbm fund_first_v im3_first_v tone_second_dbm fund_second_v im3_second_v iip3_dbm}
    set chain [plot_figures $names $text]
    set tone 0.0
    set fund 0.0
    set im3 0.0
    foreach side {first second} {
        foreach name {fund im3} {
            if {[dict get $chain ${name}_${side}_v] <= 0} {
                error "${name}_${side}_v is not positive"
            }
        }
        set tone [expr {$tone + [dict get $chain tone_${side}_dbm]/2.0}]
        set fund [expr {$fund + 10*log10([dict get $chain fund_${side}_v])}]
        set im3 [expr {$im3 + 10*log10([dict get $chain im3_${side}_v])}]
    }
    set iip3 [expr {$tone + ($fund - $im3)/2.0}]
    if {abs($iip3 - [dict get $chain iip3_dbm]) > 0.05} {
        error "the points give an IIP3 of [format %.3f $iip3] dBm, the bench printed [dict get $chain iip3_dbm]"
    }
    dict set chain intercept_dbm $iip3
    dict set chain intercept_dbv [expr {$fund + $iip3 - $tone}]
    return $chain
}

# read a figure, the codes or a sweep, checking what the bench must hold
proc plot_figures_value {name text} {
    return [dict get [plot_figures [list $name] $text] $name]
}

proc plot_table_codes {columns text} {
    set rows [plot_table $columns $text]
    if {[lmap row $rows {expr {int([lindex $row 0])}}] ne {0 1 2 3 4 5 6 7}} {
        error "codes are not 0 up to 7"
    }
    return $rows
}

proc plot_table_sweep {columns text} {
    set rows [plot_table $columns $text]
    if {abs([lindex $rows 0 0] - 2200e6) > 1 || abs([lindex $rows end 0] - 2500e6) > 1} {
        error "the sweep does not run from 2200 to 2500 MHz"
    }
    return $rows
}

# name the run in a caption line
proc plot_caption {report time} {
    set caption "signoff run signoff/[dict get $report name].toml, verdict [dict get $report verdict]"
    if {[dict get $report commit] ne ""} {
        return "$caption, commit [string range [dict get $report commit] 0 6]"
    }
    return "$caption, report of [clock format $time -gmt 1 -format {%Y-%m-%d %H:%M UTC}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    set run [file join $root build signoff bentune]
    set out [file join $root doc plots]
    set work [file join $root build datasheet_plots]
    set chosen $plot_names
    set twotone_run [file join $root build signoff twotone]
    set usage "usage: tclsh doc/plots/datasheet_plots.tcl ?RUN? ?-twotone RUN? ?-out DIR? ?-work DIR? ?-plots NAME,...?"

    # read the options
    set arguments $argv
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word in {-out -work -plots -twotone}} {
            if {[llength $arguments] == 0} {
                puts stderr $usage
                exit 2
            }
            set arguments [lassign $arguments value]
        }
        switch -glob -- $word {
            -out {set out [file normalize $value]}
            -work {set work [file normalize $value]}
            -twotone {set twotone_run [file normalize $value]}
            -plots {set chosen [split $value ,]}
            -* {
                puts stderr $usage
                exit 2
            }
            default {set run [file normalize $word]}
        }
    }
    foreach name $chosen {
        if {$name ni $plot_names} {
            puts stderr "datasheet_plots: no plot named $name (plots: [join $plot_names ,])"
            exit 2
        }
    }

    # check the tool and the run folder
    if {[auto_execok gnuplot] eq ""} {
        puts stderr "datasheet_plots: gnuplot is missing (Debian package gnuplot-nox)"
        exit 1
    }
    if {![file isdirectory $run]} {
        puts stderr "datasheet_plots: no run folder $run"
        exit 1
    }
    # name a run by its report, and by the commit of the project it ran in
    # where the report names none
    proc run_report {run} {
        set path [file join $run report.json]
        if {[catch {plot_report [plot_read $path]} report]} {
            puts stderr "datasheet_plots: $path: $report (a signoff sim folder has no report.json, so give a signoff run folder)"
            exit 1
        }
        if {[dict get $report commit] eq ""} {
            set project [file normalize [file join $run .. .. ..]]
            if {![catch {exec git -C $project rev-parse HEAD} commit]} {
                dict set report commit [string trim $commit]
            }
        }
        return [list $report [plot_caption $report [file mtime $path]]]
    }
    lassign [run_report $run] report caption
    if {"model_two_tone" in $chosen} {
        if {![file isdirectory $twotone_run]} {
            puts stderr "datasheet_plots: no twotone run folder $twotone_run (make twotone)"
            exit 1
        }
        set twotone_caption [lindex [run_report $twotone_run] 1]
    }

    # read the limits that the configuration includes
    set config signoff/[dict get $report name].toml
    if {[catch {plot_read [file join $root $config]} text]} {
        puts stderr "datasheet_plots: $config: $text"
        exit 1
    }
    if {![regexp -line {^include\s*=\s*"([^"]+)"} $text -> include]} {
        puts stderr "datasheet_plots: $config includes no limits file"
        exit 1
    }
    if {[catch {plot_read [file join $root $include]} limits]} {
        puts stderr "datasheet_plots: $include: $limits"
        exit 1
    }
    puts "datasheet_plots: $run, $caption"
    file mkdir $work $out

    # Remove the chosen pictures first, so that a failed run leaves none from
    # an earlier run beside the new ones.
    foreach name $chosen {
        file delete [file join $out $name.png]
    }

    # draw each plot
    foreach name $chosen {
        set png [file join $out $name.png]
        if {[catch {plot_$name $run $work $png $caption} message]} {
            puts stderr "datasheet_plots: $name: $message"
            exit 1
        }
    }
    puts "datasheet_plots: done, [llength $chosen] of [llength $plot_names] plots in $out"
}
