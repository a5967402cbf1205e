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

# tell a finite number
proc finite {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} small]} {
        return 0
    }
    return $small
}

# complex quotient of two {re im} pairs
proc complex_divide {numerator denominator} {
    lassign $numerator a b
    lassign $denominator c d
    set power [expr {$c*$c + $d*$d}]
    if {$power <= 0} {
        error "polynomial: division by a zero phasor"
    }
    return [list [expr {($a*$c + $b*$d)/$power}] [expr {($b*$c - $a*$d)/$power}]]
}

# complex product of two {re im} pairs
proc complex_multiply {left right} {
    lassign $left a b
    lassign $right c d
    return [list [expr {$a*$c - $b*$d}] [expr {$a*$d + $b*$c}]]
}

# mean of a list of {re im} pairs
proc complex_mean {values} {
    if {[llength $values] == 0} {
        error "polynomial: no values to average"
    }
    set re 0.0
    set im 0.0
    foreach value $values {
        lassign $value a b
        set re [expr {$re + $a}]
        set im [expr {$im + $b}]
    }
    return [list [expr {$re/[llength $values]}] [expr {$im/[llength $values]}]]
}

# First and third order of one two-tone reading, as {c1 c3} of {re im}
# For y = c1 x + c3 x^3 with input phasors P1 at w1 and P2 at w2, the output
# is 3/4 c3 P1^2 conj(P2) at 2w1 - w2, 3/4 c3 P2^2 conj(P1) at 2w2 - w1, and
# (c1 + 3/4 c3 (|P1|^2 + 2|P2|^2)) P1 at w1. Each order is the mean of its
# two readings.
proc third_order {pin_low pin_high out_low out_high im3_low im3_high} {
    foreach phasor [list $pin_low $pin_high $out_low $out_high $im3_low $im3_high] {
        if {[llength $phasor] != 2 || ![finite [lindex $phasor 0]] || ![finite [lindex $phasor 1]]} {
            error "polynomial: a phasor is not a pair of finite numbers: $phasor"
        }
    }
    lassign $pin_low low_re low_im
    lassign $pin_high high_re high_im
    set low_power [expr {$low_re**2 + $low_im**2}]
    set high_power [expr {$high_re**2 + $high_im**2}]
    if {$low_power <= 0 || $high_power <= 0} {
        error "polynomial: an input phasor is zero"
    }
    set low_drive [complex_multiply [complex_multiply $pin_low $pin_low] [list $high_re [expr {-$high_im}]]]
    set high_drive [complex_multiply [complex_multiply $pin_high $pin_high] [list $low_re [expr {-$low_im}]]]
    set c3 [complex_mean [list \
        [complex_divide $im3_low [list [expr {0.75*[lindex $low_drive 0]}] [expr {0.75*[lindex $low_drive 1]}]]] \
        [complex_divide $im3_high [list [expr {0.75*[lindex $high_drive 0]}] [expr {0.75*[lindex $high_drive 1]}]]]]]
    set firsts {}
    foreach out [list $out_low $out_high] pin [list $pin_low $pin_high] power [list [expr {$low_power + 2*$high_power}] [expr {$high_power + 2*$low_power}]] {
        lassign [complex_divide $out $pin] re im
        lappend firsts [list [expr {$re - 0.75*$power*[lindex $c3 0]}] [expr {$im - 0.75*$power*[lindex $c3 1]}]]
    }
    return [list [complex_mean $firsts] $c3]
}

# Fit of a stage whose relative third order k3 ({re im}) is known, for its
# first order and relative fifth order
# The gain of each level is c1 (1 + 3/4 k3 A^2) + 5/8 c5 A^4. The first
# level fixes c1, and c5 is the complex least-squares fit of the rest, so
# that the small-signal gain stays exact however far the fifth order falls
# short of the shape near compression. Gives {a1 k5}, a1 = |c1| and
# k5 = c5/c1 as {re im}.
proc fit_odd_fixed_third {inputs reals imaginaries k3} {
    set magnitudes {}
    foreach input $inputs real $reals imaginary $imaginaries {
        if {![finite $real] || ![finite $imaginary]} {
            error "polynomial: a gain is not a number ($real, $imaginary)"
        }
        lappend magnitudes [expr {$input*hypot($real, $imaginary)}]
    }
    check_sweep $inputs $magnitudes
    lassign $k3 k3_re k3_im
    if {[llength $k3] != 2 || ![finite $k3_re] || ![finite $k3_im]} {
        error "polynomial: the third order is not a pair of numbers: $k3"
    }

    # first order from the first level
    set first [lindex $inputs 0]
    set c1 [complex_divide [list [lindex $reals 0] [lindex $imaginaries 0]] \
        [list [expr {1 + 0.75*$k3_re*$first**2}] [expr {0.75*$k3_im*$first**2}]]]

    # fifth order from the others, scaled to the last level
    set scale [lindex $inputs end]
    set numerator_re 0.0
    set numerator_im 0.0
    set denominator 0.0
    foreach input [lrange $inputs 1 end] real [lrange $reals 1 end] imaginary [lrange $imaginaries 1 end] {
        lassign [complex_multiply $c1 [list [expr {1 + 0.75*$k3_re*$input**2}] [expr {0.75*$k3_im*$input**2}]]] third_re third_im
        set basis [expr {0.625*($input/$scale)**4}]
        set numerator_re [expr {$numerator_re + $basis*($real - $third_re)}]
        set numerator_im [expr {$numerator_im + $basis*($imaginary - $third_im)}]
        set denominator [expr {$denominator + $basis**2}]
    }
    set c5 [list [expr {$numerator_re/$denominator/$scale**4}] [expr {$numerator_im/$denominator/$scale**4}]]
    return [list [expr {hypot([lindex $c1 0], [lindex $c1 1])}] [complex_divide $c5 $c1]]
}
