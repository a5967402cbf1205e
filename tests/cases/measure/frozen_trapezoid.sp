frozen phases: trapezoid switching with edges an eighth of the period
* expect c1_re -0.237410 0.0001
* expect c1_im -0.573159 0.0001
* expect c1_mag 0.620383 0.0001
v1 a 0 1
r1 a 0 1
.control
op

* step a unit period, 40 points on each edge and 60 on each plateau
* The first harmonic of this trapezoid is -j (2/pi) sinc(pi/8) exp(-j pi/8).
let ramp = 1 / 8
let nramp = 40
let nflat = 60
let phases = 2 * nramp + 2 * nflat
let dt_ramp = ramp / nramp
let dt_flat = (0.5 - ramp) / nflat
let phase_weight = vector(phases) * 0
let phase_angle = vector(phases) * 0
let rf_transfer_re = vector(phases) * 0
let k = 0
while k < phases
  if k < nramp
    let t = (k + 0.5) * dt_ramp
    let w = dt_ramp
    let level = -1 + 2 * (k + 0.5) / nramp
  else
    if k < nramp + nflat
      let t = ramp + (k - nramp + 0.5) * dt_flat
      let w = dt_flat
      let level = 1
    else
      if k < 2 * nramp + nflat
        let t = 0.5 + (k - nramp - nflat + 0.5) * dt_ramp
        let w = dt_ramp
        let level = 1 - 2 * (k - nramp - nflat + 0.5) / nramp
      else
        let t = 0.5 + ramp + (k - 2 * nramp - nflat + 0.5) * dt_flat
        let w = dt_flat
        let level = -1
      end
    end
  end
  let phase_weight[k] = w
  let phase_angle[k] = 2 * pi * t
  let rf_transfer_re[k] = level
  let k = k + 1
end
let rf_transfer_im = vector(phases) * 0
let if_transfer_re = vector(phases) * 0 + 1
let if_transfer_im = vector(phases) * 0

* leave the circuit quiet
let output_noise = vector(phases) * 0
let rf_noise = vector(phases) * 0
let mixer_count = 1
let pma_count = 1
let mixer_noise = vector(phases) * 0
let mixer_transfer_re = vector(phases) * 0 + 1
let mixer_transfer_im = vector(phases) * 0
let pma_noise = vector(phases) * 0
let rf_noise_factor = 1
let source_ohm = 100

.include ../../../benches/measure/frozen_phase_noise.inc
print c1_re c1_im c1_mag
.endc
.end
