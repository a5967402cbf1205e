* Noise figure from .noise at frozen LO phases
* in, one entry a phase: phase_weight (share of the LO period), phase_angle
* (rad), rf_transfer_re, rf_transfer_im (quad input per volt of source EMF),
* if_transfer_re, if_transfer_im (IF output per volt at the quad input),
* output_noise (V^2/Hz at the IF), rf_noise (its part from sources at RF)
* in, one entry a device, phase after phase: mixer_noise, pma_noise (flicker,
* V/rtHz at the IF), mixer_transfer_re, mixer_transfer_im (IF output per
* ampere injected across the device)
* in: mixer_count, pma_count, rf_noise_factor, source_ohm
* out: c1_re, c1_im, c1_mag, white, mixer_flicker, mixer_flicker_average,
* pma_flicker, flicker, source_out, rf_out, nf_dsb_db, nf_white_db, nf_flicker_db

* check every input and its length
* A condition on a missing vector only warns and counts as false, so each
* length is read into a vector first, where a missing input is an error.
let reduce_phases = 0
let reduce_phases = length(phase_weight)
if reduce_phases = 0
  echo "Error: frozen_phase_noise: phase_weight is missing"
end
foreach reduce_name mixer_count pma_count rf_noise_factor source_ohm
  let reduce_length = 0
  let reduce_length = length({$reduce_name})
  if reduce_length ne 1
    echo "Error: frozen_phase_noise: $reduce_name is missing or not one value"
  end
end
foreach reduce_name phase_angle rf_transfer_re rf_transfer_im if_transfer_re if_transfer_im output_noise rf_noise
  let reduce_length = 0
  let reduce_length = length({$reduce_name})
  if reduce_length ne reduce_phases
    echo "Error: frozen_phase_noise: $reduce_name is missing or not one entry a phase"
  end
end
foreach reduce_name mixer_noise mixer_transfer_re mixer_transfer_im
  let reduce_length = 0
  let reduce_length = length({$reduce_name})
  if reduce_length ne reduce_phases * mixer_count
    echo "Error: frozen_phase_noise: $reduce_name is missing or not mixer_count entries a phase"
  end
end
let reduce_length = 0
let reduce_length = length(pma_noise)
if reduce_length ne reduce_phases * pma_count
  echo "Error: frozen_phase_noise: pma_noise is missing or not pma_count entries a phase"
end

* check that the weights cover one period
if vecmin(phase_weight) < 0
  echo "Error: frozen_phase_noise: a phase weight is negative"
end
if abs(mean(phase_weight) * reduce_phases - 1) > 1e-9
  echo "Error: frozen_phase_noise: the phase weights do not add up to one"
end

* accumulate the conversion and the white noise over the phases
let c1_re = 0
let c1_im = 0
let white = 0
let mixer_flicker_average = 0
let reduce_phase = 0
while reduce_phase < reduce_phases
  let reduce_weight = phase_weight[reduce_phase]

  * add the first LO harmonic of the conversion
  let reduce_rf = rf_transfer_re[reduce_phase] + j(rf_transfer_im[reduce_phase])
  let reduce_if = if_transfer_re[reduce_phase] + j(if_transfer_im[reduce_phase])
  let reduce_product = reduce_rf * reduce_if * exp(j(-phase_angle[reduce_phase]))
  let c1_re = c1_re + reduce_weight * real(reduce_product)
  let c1_im = c1_im + reduce_weight * imag(reduce_product)

  * take the device flicker out of the output noise
  let reduce_device_power = 0
  let reduce_slot = reduce_phase * mixer_count
  while reduce_slot < (reduce_phase + 1) * mixer_count
    let reduce_device_power = reduce_device_power + mixer_noise[reduce_slot]^2
    let mixer_flicker_average = mixer_flicker_average + reduce_weight * mixer_noise[reduce_slot]^2
    let reduce_slot = reduce_slot + 1
  end
  let reduce_slot = reduce_phase * pma_count
  while reduce_slot < (reduce_phase + 1) * pma_count
    let reduce_device_power = reduce_device_power + pma_noise[reduce_slot]^2
    let reduce_slot = reduce_slot + 1
  end
  let white = white + reduce_weight * (output_noise[reduce_phase] - rf_noise[reduce_phase] - reduce_device_power)
  let reduce_phase = reduce_phase + 1
end

* weight each mixer device by its phase-averaged signed transfer
let mixer_flicker = 0
let reduce_device = 0
while reduce_device < mixer_count
  let reduce_sum_re = 0
  let reduce_sum_im = 0
  let reduce_phase = 0
  while reduce_phase < reduce_phases
    let reduce_slot = reduce_phase * mixer_count + reduce_device
    let reduce_transfer = mixer_transfer_re[reduce_slot] + j(mixer_transfer_im[reduce_slot])
    let reduce_sign_re = real(reduce_transfer) / (mag(reduce_transfer) + 1e-30)
    let reduce_sign_im = imag(reduce_transfer) / (mag(reduce_transfer) + 1e-30)
    let reduce_sum_re = reduce_sum_re + phase_weight[reduce_phase] * reduce_sign_re * mixer_noise[reduce_slot]
    let reduce_sum_im = reduce_sum_im + phase_weight[reduce_phase] * reduce_sign_im * mixer_noise[reduce_slot]
    let reduce_phase = reduce_phase + 1
  end
  let mixer_flicker = mixer_flicker + reduce_sum_re^2 + reduce_sum_im^2
  let reduce_device = reduce_device + 1
end

* sum each PMA device in amplitude over the phases
let pma_flicker = 0
let reduce_device = 0
while reduce_device < pma_count
  let reduce_sum = 0
  let reduce_phase = 0
  while reduce_phase < reduce_phases
    let reduce_sum = reduce_sum + phase_weight[reduce_phase] * pma_noise[reduce_phase * pma_count + reduce_device]
    let reduce_phase = reduce_phase + 1
  end
  let pma_flicker = pma_flicker + reduce_sum^2
  let reduce_device = reduce_device + 1
end
let flicker = mixer_flicker + pma_flicker

* refer to both sidebands of the source at 290 K
let c1_mag = sqrt(c1_re^2 + c1_im^2)
if c1_mag = 0
  echo "Error: frozen_phase_noise: the conversion is zero"
end
let source_out = 2 * c1_mag^2 * 4 * 1.380649e-23 * 290 * source_ohm
let rf_out = rf_noise_factor * source_out
let nf_dsb_db = 10 * log10((rf_out + white + flicker) / source_out)
let nf_white_db = 10 * log10((rf_out + white) / source_out)
let nf_flicker_db = 10 * log10((source_out + flicker) / source_out)
