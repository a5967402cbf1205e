#!/usr/bin/env tclsh
# PMA differential margin against its design target

# The nulling resistor is sized for 60 deg or more at ff_cold, the PMA's
# worst corner. A feedback resistor drawn far too short still meets the
# specification's 45 deg, because the amplifier is nearly stable at unity
# feedback, but falls well under this target.
set corner ff_cold
set target 60.0
set out build/pma_margin_target

# run the stability bench at the worst corner
puts "pma_margin_target: stability bench at $corner"
file delete -force $out
if {[catch {exec signoff sim signoff/bentune.toml stability --corner $corner --out $out 2>@1} output]} {
    puts $output
    puts "pma_margin_target: the stability bench failed"
    exit 1
}

# read the high-mode differential margin from the bench's row
set values [file join $out spec values.csv]
if {![file exists $values]} {
    puts "pma_margin_target: no $values"
    exit 1
}
set handle [open $values]
set text [read $handle]
close $handle
if {![regexp -line "^pma_stability,$corner,(\[^,\]+)," $text -> margin] || ![string is double -strict $margin]} {
    puts "pma_margin_target: no pma_stability figure at $corner in $values"
    exit 1
}

# judge it
puts [format "pma_margin_target: differential margin %.2f deg at %s, target %.0f deg" $margin $corner $target]
if {$margin < $target} {
    puts "pma_margin_target: the differential margin is below the PMA's design target"
    exit 1
}
puts "pma_margin_target: pass"
