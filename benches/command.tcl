# Command bench procedures

# check the corner that signoff sets
proc require_environment {bench} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            puts stderr "$bench: $name is not set"
            exit 1
        }
    }
}

# run one ngspice deck in the work folder and return its output
proc simulate {name text} {
    global work bench
    set deck [file join $work $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set log [file join $work $name.log]
    set status [catch {exec ngspice -b $deck >$log 2>@1} message]
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$status} {
        puts stderr "$bench: ngspice failed on $name: $message"
        exit 1
    }
    if {[regexp -line {^.*(Error|error:|Fatal|Unable to open|no such|not available).*$} $output line]} {
        puts stderr "$bench: $name: $line"
        exit 1
    }
    return $output
}

# read one printed figure
proc figure {output name} {
    global bench
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
        puts stderr "$bench: no value for $name"
        exit 1
    }
    return $value
}

# differential EMF of one tone of the given available power from 100 ohm
proc emf {dbm} {
    return [expr {sqrt(8*100*1e-3*pow(10, $dbm/10.0))}]
}

# available power of a differential EMF from 100 ohm
proc emf_dbm {volts} {
    return [expr {10*log10($volts*$volts/800.0/1e-3)}]
}

# write a PWL envelope of amplitudes, a 1 ns step between windows
# The first level also holds through the start time, and the last runs on
# 10 ns past its window, so that no breakpoint falls on the end of a run.
proc envelope {amplitudes settle window {start 0}} {
    set previous [lindex $amplitudes 0]
    set text "0 $previous"
    set time $start
    foreach amplitude $amplitudes {
        if {$amplitude != $previous} {
            append text " $time $previous [expr {$time + 1e-9}] $amplitude"
        }
        set previous $amplitude
        set time [expr {$time + $settle + $window}]
    }
    append text " [expr {$time + 1e-8}] $previous"
    return $text
}

# fill a deck template
proc deck {template args} {
    global work env vdd measure
    return [string map [concat $args [list @WORK@ $work @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @VDD@ $vdd @MEASURE@ $measure @STEER@ 0 @SHUNT@ 0 @DETECTOR@ 0 @QEN@ $vdd]] $template]
}

# copy the upper levels beside the decks, with the register's path filled in
# signoff fills $ROOT in plain decks only.
proc copy_levels {} {
    global root work
    foreach name {bentune_rx.spice lna.spice ind_q8.spice} {
        set handle [open [file join $root spice $name]]
        set text [read $handle]
        close $handle
        set handle [open [file join $work $name] w]
        puts -nonewline $handle [string map [list {$ROOT} $root] $text]
        close $handle
    }
}

# LNA, both mixers in their test-mode state, both PMAs, bias and detector,
# tank code, gain mode and q_en from bench levels
# The detector gets its own enable, low unless a deck sets @DETECTOR@, so
# that it loads the tank as in normal mode while the quad is held in one
# switching state. q_en is high unless a deck sets @QEN@, as in the tester
# procedure.
set front_end {
.include @HEADER@
.include @NETLIST@
.include @WORK@/lna.spice

xlna rf_p rf_n dp dn b0 b1 b2 low vb_lna vcas vdd vss lna
xmix dp dn lo_p lo_n m_p m_n shunt vb_gm vbp_mix vb_lo_p vb_lo_n vss vdd vss mixer
xpma m_p m_n if_p if_n vcm vbn_pma vbp_pma cmfb vdd vss pma
xmix_q dp dn lo_q_p lo_q_n mq_p mq_n shunt vb_gm_q vbp_mix_q vb_lo_q_p vb_lo_q_n q_en_b vdd vss mixer
xinv_qen q_en vss vss vdd vdd q_en_b sky130_fd_sc_hd__inv_1
xpma_q mq_p mq_n if_q_p if_q_n vcm vbn_pma_q vbp_pma_q cmfb_q vdd vss pma
xqbias q_en test_en vb_gm vbp_mix vbn_pma vbp_pma vb_gm_q vbp_mix_q vbn_pma_q vbp_pma_q vb_lo_q_p vb_lo_q_n cmfb_q vdd vss q_bias
xbias ibias test_en vb_lna vcas vb_gm vbp_mix vb_lo_p vb_lo_n vbn_pma vbp_pma vcm vb_det vdd vss bias
xdet dp dn detector_en test_out vb_det vdd vss detector

vdd vdd 0 @VDD@
vss vss 0 0
ibias 0 ibias 20u
rbias ibias 0 1meg
vten test_en_src 0 @VDD@
rten test_en_src test_en 100
vdet detector_en_src 0 @DETECTOR@
rdet detector_en_src detector_en 100
vqen q_en_src 0 @QEN@
rqen q_en_src q_en 100
ctest test_out 0 10p
cif_p if_p 0 1p
cif_n if_n 0 1p
cif_q_p if_q_p 0 1p
cif_q_n if_q_n 0 1p
rlo_p lo_p 0 50
rlo_n lo_n 0 50
rlo_q_p lo_q_p 0 50
rlo_q_n lo_q_n 0 50
vlow low_src 0 @STEER@
rlow low_src low 100
vshunt shunt_src 0 @SHUNT@
rshunt shunt_src shunt 100

vb0 b0_src 0 @B0@
vb1 b1_src 0 @B1@
vb2 b2_src 0 @B2@
rb0 b0_src b0 100
rb1 b1_src b1 100
rb2 b2_src b2 100
}

# LO at its exact period from 50 ohm a side, frequency @LO@
# The edges are tanh-shaped, 49 ps from 10 to 90 %, so that the source sets
# no breakpoints. A pulse source's four breakpoints a period cut every step
# near them to a tenth of the edge and tripled the transient's time points.
set lo_source {* LO at its exact period, 1.2 V peak-to-peak a side, 49 ps edges
blo_p lo_src_p 0 v = -0.6*tanh(3*cos(2*pi*@LO@*time))/tanh(3)
blo_n lo_src_n 0 v = 0.6*tanh(3*cos(2*pi*@LO@*time))/tanh(3)
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50}

# quadrature LO, lagging the LO above by exactly a quarter period
set lo_q_source {* Q LO, a quarter period later
blo_q_p lo_q_src_p 0 v = -0.6*tanh(3*cos(2*pi*@LO@*(time - 0.25/@LO@)))/tanh(3)
blo_q_n lo_q_src_n 0 v = 0.6*tanh(3*cos(2*pi*@LO@*(time - 0.25/@LO@)))/tanh(3)
rlo_q_p lo_q_src_p lo_q_p 50
rlo_q_n lo_q_src_n lo_q_n 50}

# whole channel, code on the fuse pins
# The RF source goes in for @SOURCES@ and the serial port for @PORT@, and an
# analysis follows.
set whole_channel {.include @HEADER@
.include @NETLIST@
.include @WORK@/bentune_rx.spice

xrx rf_p rf_n lo_p lo_n lo_q_p lo_q_n if_p if_n if_q_p if_q_n test_out ibias sck sdi csb rst_n fuse2 fuse1 fuse0 sdo vdd vss bentune_rx

* supply and bias current
vdd vdd 0 @VDD@
vss vss 0 0
ibias 0 ibias 20u
rbias ibias 0 1meg

* corner's code on the fuse pins
vfuse2 fuse2_src 0 @F2@
vfuse1 fuse1_src 0 @F1@
vfuse0 fuse0_src 0 @F0@
rfuse2 fuse2_src fuse2 50
rfuse1 fuse1_src fuse1 50
rfuse0 fuse0_src fuse0 50
vrst rst_src 0 pwl(0 0 20n 0 21n @VDD@)
rrst rst_src rst_n 50
@PORT@

* loads: next filter, tester, read-back
cif_p if_p 0 1p
cif_n if_n 0 1p
cif_q_p if_q_p 0 1p
cif_q_n if_q_n 0 1p
ctest test_out 0 10p
csdo sdo 0 1p

@SOURCES@
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

@LO_SOURCE@
}

# serial port idle, so that the register holds its reset state
set idle_port {vcsb csb_src 0 @VDD@
rcsb csb_src csb 50
vsck sck_src 0 0
rsck sck_src sck 50
vsdi sdi_src 0 0
rsdi sdi_src sdi 50}

# LO held off, its pins at vss through 50 ohm
set lo_off {* LO off
rlo_p lo_p 0 50
rlo_n lo_n 0 50
rlo_q_p lo_q_p 0 50
rlo_q_n lo_q_n 0 50}

# fill the whole channel with its RF source lines, its serial port and its LO
proc channel {sources {port ""} {lo on}} {
    global whole_channel idle_port lo_source lo_q_source lo_off
    if {$port eq ""} {
        set port $idle_port
    }
    set lo_lines [expr {$lo eq "on" ? "$lo_source\n$lo_q_source" : $lo_off}]
    return [string map [list @SOURCES@ [string trimright $sources "\n"] @PORT@ [string trimright $port "\n"] \
        @LO_SOURCE@ $lo_lines] $whole_channel]
}

# find the code that the tester procedure picks, by a test-mode AC search
proc search_code {} {
    global front_end bench
    set search [simulate code_search [deck "bentune $bench: tank code search\n$front_end
vrf_p rf_src_p 0 dc 0 ac 0.5 sin(0 0 2350meg)
vrf_n rf_src_n 0 dc 0 ac 0.5 180 sin(0 0 2350meg)
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

.control
save v(dp) v(dn)
let supply = @VDD@
.include @MEASURE@/code_search.inc
print search_gains
print search_code
.endc
.end
" @B0@ 0 @B1@ 0 @B2@ 0]]
    set code [figure $search search_code]
    if {$code != int($code) || $code < 0 || $code > 7} {
        puts stderr "$bench: searched code $code is not a code"
        exit 1
    }
    return [expr {int($code)}]
}
