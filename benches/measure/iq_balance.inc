* Balance of an I and Q pair of IF tones
* in: wave_i, wave_q (differential IF waves), tone_hz, window_from,
* window_to (whole IF periods, the same window for both)
* out: iq_gain_ratio (|Q|/|I|), iq_gain_error_db, iq_phase_signed_deg,
* iq_phase_error_deg, image_rejection_db
* The wanted Q IF leads the I IF by 90 degrees (tone above the LO, Q LO
* lagging). Image rejection is held within +-100 dB, so that a pair in
* exact quadrature reads 100 dB and one in exact reverse reads -100 dB.

* phasors of both waves over the same window
let wave = wave_i
.include tone_amplitude.inc
let iq_amp_i = tone_amp
let iq_phasor_i = tone_in_phase - j(tone_quadrature)

* Drop the I reading first, so that a missing Q wave leaves nothing to
* read it from.
unlet wave tone_cos tone_sin tone_amp tone_in_phase tone_quadrature
let wave = wave_q
.include tone_amplitude.inc
let iq_amp_q = tone_amp
let iq_phasor_q = tone_in_phase - j(tone_quadrature)
if iq_amp_i <= 0
  echo "Error: iq_balance: no I tone"
end
if iq_amp_q <= 0
  echo "Error: iq_balance: no Q tone"
end

* gain ratio and its error
let iq_gain_ratio = iq_amp_q/iq_amp_i
let iq_gain_error_db = abs(20*log10(iq_amp_i/iq_amp_q))

* error from quadrature, Q turned back by 90 degrees against I
let iq_turned = iq_phasor_q/iq_phasor_i*(0 - j(1))
let iq_phase_signed = ph(iq_turned)
let iq_phase_signed_deg = 180/pi*iq_phase_signed
let iq_phase_error_deg = abs(iq_phase_signed_deg)

* image rejection, held within +-100 dB
let iq_wanted = 1 + 2*iq_gain_ratio*cos(iq_phase_signed) + iq_gain_ratio^2
let iq_image = 1 - 2*iq_gain_ratio*cos(iq_phase_signed) + iq_gain_ratio^2
if iq_image < 1e-10*iq_wanted
  let iq_image = 1e-10*iq_wanted
end
if iq_wanted < 1e-10*iq_image
  let iq_wanted = 1e-10*iq_image
end
let image_rejection_db = 10*log10(iq_wanted/iq_image)
