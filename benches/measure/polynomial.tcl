# Odd polynomial fits to single-tone sweeps

# For y = a1 x + a3 x^3 + a5 x^5 and x = A cos(wt), the fundamental of y is
# A (a1 + 3/4 a3 A^2 + 5/8 a5 A^4), so the gain of each level is linear in
# A^2 and A^4 and a least-squares fit gives the three coefficients.

# solve a 3 by 3 linear system by elimination with pivoting
proc solve3 {matrix vector} {
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "polynomial: the sweep does not fix three coefficients"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $column]
            lset matrix $column [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $column]
            lset vector $column [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $matrix $row $column]/[lindex $matrix $column $column]}]
            for {set entry $column} {$entry < 3} {incr entry} {
                lset matrix $row $entry [expr {[lindex $matrix $row $entry] - $factor*[lindex $matrix $column $entry]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor*[lindex $vector $column]}]
        }
    }
    set result {0 0 0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set entry [expr {$row + 1}]} {$entry < 3} {incr entry} {
            set sum [expr {$sum - [lindex $matrix $row $entry]*[lindex $result $entry]}]
        }
        lset result $row [expr {$sum/[lindex $matrix $row $row]}]
    }
    return $result
}

# check a sweep: positive amplitudes, rising, and outputs to match
proc check_sweep {inputs outputs} {
    if {[llength $inputs] != [llength $outputs]} {
        error "polynomial: [llength $inputs] inputs against [llength $outputs] outputs"
    }
    if {[llength $inputs] < 4} {
        error "polynomial: a sweep needs four levels or more, not [llength $inputs]"
    }
    set previous 0
    foreach input $inputs output $outputs {
        if {![string is double -strict $input] || ![string is double -strict $output]
                || [catch {expr {abs($input) < 1e300 && abs($output) < 1e300}} finite] || !$finite} {
            error "polynomial: a level is not a finite number ($input, $output)"
        }
        if {[catch {expr {$input <= $previous || $output <= 0}} bad] || $bad} {
            error "polynomial: amplitudes must be positive and rising ($input, $output)"
        }
        set previous $input
    }
}

# fit a1, a3 and a5 to input and output amplitudes of one tone
proc fit_odd {inputs outputs} {
    check_sweep $inputs $outputs
    set scale [lindex $inputs end]
    set matrix {{0 0 0} {0 0 0} {0 0 0}}
    set vector {0 0 0}
    foreach input $inputs output $outputs {
        set u [expr {($input/$scale)**2}]
        set basis [list 1.0 [expr {0.75*$u}] [expr {0.625*$u*$u}]]
        set gain [expr {$output/$input}]
        for {set row 0} {$row < 3} {incr row} {
            for {set column 0} {$column < 3} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + [lindex $basis $row]*[lindex $basis $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] + [lindex $basis $row]*$gain}]
        }
    }
    lassign [solve3 $matrix $vector] a1 a3 a5
    return [list $a1 [expr {$a3/$scale**2}] [expr {$a5/$scale**4}]]
}

# input amplitude where the gain has fallen 1 dB below that of the first level
proc one_db_input {inputs outputs} {
    check_sweep $inputs $outputs
    set reference [expr {20*log10([lindex $outputs 0]/[lindex $inputs 0])}]
    set previous_input ""
    foreach input $inputs output $outputs {
        set drop [expr {$reference - 20*log10($output/$input)}]
        if {$drop >= 1 && $previous_input ne ""} {
            set fraction [expr {(1 - $previous_drop)/($drop - $previous_drop)}]
            set low [expr {20*log10($previous_input)}]
            set high [expr {20*log10($input)}]
            return [expr {pow(10, ($low + $fraction*($high - $low))/20)}]
        }
        set previous_input $input
        set previous_drop $drop
    }
    error "polynomial: the sweep ends at [format %.2f $previous_drop] dB of compression, before the 1 dB point"
}

# levels of a sweep up to the first beyond the 1 dB point, at least four
# for the fit
proc into_one_db {inputs outputs {least 4}} {
    set point [one_db_input $inputs $outputs]
    set kept_inputs {}
    set kept_outputs {}
    foreach input $inputs output $outputs {
        lappend kept_inputs $input
        lappend kept_outputs $output
        if {$input >= $point && [llength $kept_inputs] >= $least} {
            break
        }
    }
    return [list $kept_inputs $kept_outputs]
}

# gain of one level as the ratio of two phasors, output over input
# A phasor is in phase minus j quadrature, so cos(wt + p) reads as e^(jp).
proc phasor_ratio {in_re in_im out_re out_im} {
    set power [expr {$in_re**2 + $in_im**2}]
    if {$power <= 0} {
        error "polynomial: an input phasor is zero"
    }
    return [list [expr {($out_re*$in_re + $out_im*$in_im)/$power}] [expr {($out_im*$in_re - $out_re*$in_im)/$power}]]
}

# Complex fit: the gain of each level as a phasor ratio, output over input.
# The quadrature parts are AM-PM, which a real polynomial cannot carry. The
# coefficients come back turned so that a1 is real and positive, as
# {a1 a3 b3 a5 b5} where b3 and b5 are the quadrature parts of a3 and a5.
proc fit_odd_complex {inputs reals imaginaries} {
    set magnitudes {}
    foreach input $inputs real $reals imaginary $imaginaries {
        if {![string is double -strict $real] || ![string is double -strict $imaginary]} {
            error "polynomial: a gain is not a number ($real, $imaginary)"
        }
        lappend magnitudes [expr {$input*hypot($real, $imaginary)}]
    }
    check_sweep $inputs $magnitudes
    set scale [lindex $inputs end]
    set matrix {{0 0 0} {0 0 0} {0 0 0}}
    set real_vector {0 0 0}
    set imaginary_vector {0 0 0}
    foreach input $inputs real $reals imaginary $imaginaries {
        set u [expr {($input/$scale)**2}]
        set basis [list 1.0 [expr {0.75*$u}] [expr {0.625*$u*$u}]]
        for {set row 0} {$row < 3} {incr row} {
            for {set column 0} {$column < 3} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + [lindex $basis $row]*[lindex $basis $column]}]
            }
            lset real_vector $row [expr {[lindex $real_vector $row] + [lindex $basis $row]*$real}]
            lset imaginary_vector $row [expr {[lindex $imaginary_vector $row] + [lindex $basis $row]*$imaginary}]
        }
    }
    lassign [solve3 $matrix $real_vector] r1 r3 r5
    lassign [solve3 $matrix $imaginary_vector] i1 i3 i5
    set a1 [expr {hypot($r1, $i1)}]

    # turn by the phase of a1: c x conj(c1)/|c1|
    set result [list $a1]
    foreach {re im} [list $r3 $i3 $r5 $i5] power {2 4} {
        set turned_re [expr {($re*$r1 + $im*$i1)/$a1}]
        set turned_im [expr {($im*$r1 - $re*$i1)/$a1}]
        lappend result [expr {$turned_re/$scale**$power}] [expr {$turned_im/$scale**$power}]
    }
    lassign $result a1 a3 b3 a5 b5
    return [list $a1 $a3 $b3 $a5 $b5]
}
