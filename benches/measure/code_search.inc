* Tank code of the tester procedure, from a test-mode AC search
* in: supply, and the bench's sources vb0, vb1, vb2 (code bits, through
* their resistors) and vdet (the detector's enable)
* out: search_gains (tank over EMF at 2350 MHz for codes 0 up to 7),
* search_code, search_tie (1 where a near tie was read at the procedure's
* level, with search_tie_reads); the bits are left on search_code and the
* detector off
* The detector is on while the search runs, because its followers load the
* tank by about a code in test mode, where the tester reads it. It is off
* again afterwards, as in normal mode, where every row is taken.
* Keep the results in the constants plot, which outlives each AC plot.
setplot const
let search_on = supply
alter vdet dc = $&search_on
let search_gains = 0*vector(8)
let search_index = 0
while search_index < 8
  let search_level2 = floor(search_index/4)*supply
  let search_level1 = (floor(search_index/2) - 2*floor(search_index/4))*supply
  let search_level0 = (search_index - 2*floor(search_index/2))*supply
  alter vb2 dc = $&search_level2
  alter vb1 dc = $&search_level1
  alter vb0 dc = $&search_level0
  ac lin 1 2350meg 2350meg
  let search_gains[search_index] = mag(v(dp) - v(dn))
  destroy
  setplot const
  let search_index = search_index + 1
end
compose codes values 0 1 2 3 4 5 6 7
let reads = search_gains
let pick_tolerance = 0
.include pick_code.inc
let search_code = picked_code

* settle a near tie at the procedure's level
* Where the better neighbour's gain lies within 2 % of the best, the
* detector's large-signal loading can tip the tester's pick to it (at
* ss_hot codes 2 and 3 lie 0.24 % apart and the procedure picks 2). Both
* codes are then read as the tester reads them, a -30 dBm tone at 2350 MHz
* for 300 ns with test_out averaged over the last 10 ns, and the higher
* reading wins. Within the tester's 0.5 mV the lower code wins, as in the
* procedure. Every node is saved from here on, because a bench that saves
* only its tank would lose test_out, and naming nodes would end the saving
* of everything in a bench that saves all. The tone goes in through the sin()
* terms of the sources vrf_p and vrf_n, and is read back on rf_p.
let search_tie = 0
let search_tie_reads = 0*vector(2)
let search_other = search_code
if search_code > 0
  let search_other = search_code - 1
end
if search_code < 7
  if search_other = search_code
    let search_other = search_code + 1
  else
    if search_gains[search_code + 1] > search_gains[search_other]
      let search_other = search_code + 1
    end
  end
end
if search_gains[search_other] >= 0.98*search_gains[search_code]
  let search_tie = 1
  let search_pair = vector(2)
  let search_pair[0] = search_code
  let search_pair[1] = search_other
  if search_other < search_code
    let search_pair[0] = search_other
    let search_pair[1] = search_code
  end
  save all
  let search_tone = 0.01414
  let search_tone_n = -search_tone
  let search_rest = 0
  let search_slot = 0
  while search_slot < 2
    let search_index = search_pair[search_slot]
    let search_level2 = floor(search_index/4)*supply
    let search_level1 = (floor(search_index/2) - 2*floor(search_index/4))*supply
    let search_level0 = (search_index - 2*floor(search_index/2))*supply
    alter vb2 dc = $&search_level2
    alter vb1 dc = $&search_level1
    alter vb0 dc = $&search_level0
    alter @vrf_p[sin] = [ 0 $&search_tone 2350meg ]
    alter @vrf_n[sin] = [ 0 $&search_tone_n 2350meg ]
    tran 20p 300n 0 20p
    meas tran search_reading avg v(test_out) from=290n to=300n
    meas tran search_swing max v(rf_p) from=290n to=300n
    if search_swing < 0.25*search_tone
      echo "Error: code_search: the near-tie tone did not reach rf_p"
    end
    let search_tie_reads[search_slot] = search_reading
    destroy
    setplot const
    alter @vrf_p[sin] = [ 0 $&search_rest 2350meg ]
    alter @vrf_n[sin] = [ 0 $&search_rest 2350meg ]
    let search_slot = search_slot + 1
  end
  let search_code = search_pair[0]
  if search_tie_reads[1] > search_tie_reads[0] + 0.5e-3
    let search_code = search_pair[1]
  end
end

* leave the bits on the pick, detector off
let search_level2 = floor(search_code/4)*supply
let search_level1 = (floor(search_code/2) - 2*floor(search_code/4))*supply
let search_level0 = (search_code - 2*floor(search_code/2))*supply
alter vb2 dc = $&search_level2
alter vb1 dc = $&search_level1
alter vb0 dc = $&search_level0
alter vdet dc = 0
