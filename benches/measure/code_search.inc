* Tank code of the tester procedure, from a test-mode AC search
* in: supply, and the bench's sources vb0, vb1, vb2 (code bits, through
* their resistors) and vdet (the detector's enable)
* out: search_gains (tank over EMF at 2350 MHz for codes 0 up to 7),
* search_code; the bits are left on search_code and the detector off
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
  let search_index = search_index + 1
end
compose codes values 0 1 2 3 4 5 6 7
let reads = search_gains
.include pick_code.inc
let search_code = picked_code

* leave the bits on the pick, detector off
let search_level2 = floor(search_code/4)*supply
let search_level1 = (floor(search_code/2) - 2*floor(search_code/4))*supply
let search_level0 = (search_code - 2*floor(search_code/2))*supply
alter vb2 dc = $&search_level2
alter vb1 dc = $&search_level1
alter vb0 dc = $&search_level0
alter vdet dc = 0
