* Best tank code from readings
* in: codes, reads (same length), pick_tolerance; out: picked_code, picked_read
* Readings within pick_tolerance of the highest count as equal to it, and the
* lowest of their codes wins, so that the pick hangs neither on the order
* read nor on a difference below the tester's resolution.
if length(codes) ne length(reads)
  echo "Error: pick_code: codes and reads differ in length"
end
if pick_tolerance < 0
  echo "Error: pick_code: negative tolerance"
end
let pick_top = reads[0]
let pick_scan = 1
while pick_scan < length(reads)
  if reads[pick_scan] > pick_top
    let pick_top = reads[pick_scan]
  end
  let pick_scan = pick_scan + 1
end
let pick_slot = -1
let pick_scan = 0
while pick_scan < length(reads)
  if reads[pick_scan] >= pick_top - pick_tolerance
    if pick_slot < 0
      let pick_slot = pick_scan
    else
      if codes[pick_scan] < codes[pick_slot]
        let pick_slot = pick_scan
      end
    end
  end
  let pick_scan = pick_scan + 1
end
if pick_slot < 0
  echo "Error: pick_code: no reading chosen, pick_tolerance may be unset"
end
let picked_code = codes[pick_slot]
let picked_read = reads[pick_slot]
