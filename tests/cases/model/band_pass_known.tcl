# Band-pass of a 5 MHz high-pass and a 340 MHz low-pass with gain 1.2
# The peak and the -3 dB points are found from the response itself, by
# bisection, and the fit must give back the gain and both poles.
# expect gain 1.2 1e-6
# expect high_pass_hz 5e6 1
# expect low_pass_hz 340e6 10
source benches/model_fit.tcl
proc response {hz} {
    set x [expr {$hz/5e6}]
    set y [expr {$hz/340e6}]
    return [expr {1.2*$x/sqrt(1 + $x*$x)/sqrt(1 + $y*$y)}]
}
set peak [response [expr {sqrt(5e6*340e6)}]]
proc crossing {low high level rising} {
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        if {([response $middle] < $level) == $rising} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low*$high)}]
}
set edge [expr {$peak/sqrt(2)}]
set low_edge [crossing 1e3 [expr {sqrt(5e6*340e6)}] $edge 1]
set high_edge [crossing [expr {sqrt(5e6*340e6)}] 1e11 $edge 0]
lassign [band_pass $peak $low_edge $high_edge] gain high_pass low_pass
puts "gain = $gain"
puts "high_pass_hz = $high_pass"
puts "low_pass_hz = $low_pass"
