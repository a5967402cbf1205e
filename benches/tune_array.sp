bentune tune_array: differential capacitance and Q of the tank array at each code

* array alone
xdut dp dn b0 b1 b2 vdd vss tune_array

vdd vdd 0 {vdd}
vss vss 0 0

* rails held at vdd through 10 Mohm, as the tank inductors hold them
rbias_p vdd dp 10meg
rbias_n vdd dn 10meg

* 1 V differential drive, 25 ohm a side
vdrive drive_p drive_n dc 0 ac 1
rdrive_p drive_p dp 25
rdrive_n drive_n dn 25

* code bits, set by the loop below
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
rb0 b0_src b0 100
rb1 b1_src b1 100
rb2 b2_src b2 100

.csparam supply = {vdd}

.control
save v(dp) v(dn) i(vdrive)
let freq = 2350e6
let bias = 20e6
let caps = 0*vector(8)
let quality = 0*vector(8)

* step the code and read the array's admittance across dp and dn
let code = 0
while code < 8
  let bit2 = floor(code/4)
  let bit1 = floor(code/2) - 2*bit2
  let bit0 = code - 2*floor(code/2)
  let level2 = bit2*supply
  let level1 = bit1*supply
  let level0 = bit0*supply
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0
  ac lin 1 2350meg 2350meg
  * take out the two bias resistors, which sit in series across the rails
  let admittance = -i(vdrive)/(v(dp) - v(dn)) - 1/bias
  let caps[code] = imag(admittance)/(2*pi*freq)
  let quality[code] = imag(admittance)/real(admittance)
  destroy
  let code = code + 1
end

* refuse a reading that is not a lossy capacitance
let code = 0
while code < 8
  if caps[code] <= 0
    echo "Error: tune_array: code $&code reads no capacitance"
  end
  if quality[code] <= 0
    echo "Error: tune_array: code $&code reads no loss"
  end
  let code = code + 1
end

* print the capacitance per code, the steps and the worst Q
let cap_code0_ff = caps[0]*1e15
let cap_code1_ff = caps[1]*1e15
let cap_code2_ff = caps[2]*1e15
let cap_code3_ff = caps[3]*1e15
let cap_code4_ff = caps[4]*1e15
let cap_code5_ff = caps[5]*1e15
let cap_code6_ff = caps[6]*1e15
let cap_code7_ff = caps[7]*1e15
print cap_code0_ff cap_code1_ff cap_code2_ff cap_code3_ff
print cap_code4_ff cap_code5_ff cap_code6_ff cap_code7_ff
let steps = 0*vector(7)
let code = 0
while code < 7
  let steps[code] = caps[code + 1] - caps[code]
  let code = code + 1
end
let step_min_ff = vecmin(steps)*1e15
let step_max_ff = vecmax(steps)*1e15
let q_min = vecmin(quality)
let q_max = vecmax(quality)
print step_min_ff step_max_ff q_min q_max
echo "Q per code (0 up to 7):"
print quality
.endc

.end
