* Phase margin of a loop gain from an AC sweep
* in: loop (complex loop gain T, positive at DC, in the current AC plot)
* out: loop_dc_db, ugf_hz, pm_deg
* A loop that never crosses 0 dB leaves ugf_hz unmeasured, which stops the run.
* A failed meas keeps the value of an earlier call in the same plot, so the
* outputs are cleared first.
unlet ugf_hz phase_at_ugf pm_deg loop_dc_db
let loop_mag = db(loop)
let loop_phase = cph(loop)*180/pi
let loop_dc_db = loop_mag[0]
meas ac ugf_hz when loop_mag=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
let pm_deg = 180 + phase_at_ugf
