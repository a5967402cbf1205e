* Input IP3 from one two-tone reading
* in: tone_emf (differential source EMF of each tone, V), source_ohm,
* fund_lo, fund_hi (output amplitudes at f1 and f2, f1 < f2),
* im3_lo, im3_hi (output amplitudes at 2f1-f2 and 2f2-f1)
* out: tone_dbm (available power of each tone), im3_rejection_db, iip3_dbm
if tone_emf <= 0
  echo "Error: two_tone: no input tone"
end
if fund_lo <= 0 or fund_hi <= 0
  echo "Error: two_tone: a fundamental is missing"
end
if im3_lo <= 0 or im3_hi <= 0
  echo "Error: two_tone: an intermodulation product is missing"
end
let tone_dbm = 10*log10(tone_emf^2/(8*source_ohm)/1e-3)
let im3_rejection_db = (20*log10(fund_lo/im3_lo) + 20*log10(fund_hi/im3_hi))/2
let iip3_dbm = tone_dbm + im3_rejection_db/2
