* Gritta buffer as a follower: DC input range, offset at mid code, supply current
.include benches/reference.spice

.include benches/levels.spice

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vsupply vdd_buffer 0 {vdd} $ buffer supply alone, for its current
Xref ibias vdd 0 reference
Xbias ibias ib_load ib vdd 0 bias
Rload ib_load 0 200k $ stands in for the column load diode

* TRIM AT MID CODE
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Rlow low_src low 1k
Rhigh high_src high 1k

* FOLLOWER
Vin in_src 0 0.5
Rin in_src in 1k
Xbuf in out out ib low low low low high vdd_buffer 0 buffer
Cnext out 0 2p

* dark steady column level, as a node the control block can read
Vdark dark 0 {dark_col}

.control
* A failed operating point must fail the run, so the transient fallback is off.
optran 1 1 1 0 10u 0
.include benches/steady.control
save v(in) v(out) v(dark) i(vsupply)
dc Vin 0.05 1.4 0.005
let error = (v(out) - v(in)) * 1000
let input = v(in)
let current = i(vsupply)

* Walk away from 0.5 V in each direction while the error stays within 0.5 mV of e0.
let n = length(input)
let start = -1
let k = 0
while k < n
  if input[k] < 0.5001
    let start = k
  end
  let k = k + 1
end
if start < 0
  echo "follower: sweep misses 0.5 V"
  quit 1
end
let e0 = error[start]
let supply = current[start]
let k = start
let top = input[start]
while k < n
  if abs(error[k] - e0) > 0.5
    break
  end
  let top = input[k]
  let k = k + 1
end
let k = start
let bottom = input[start]
while k >= 0
  if abs(error[k] - e0) > 0.5
    break
  end
  let bottom = input[k]
  let k = k - 1
end

let top_v = top
let headroom_v = top - v(dark)[0]
let bottom_v = bottom
let offset_mv = e0
let idd_ua = -supply * 1e6
echo "top_v = $&top_v"
echo "headroom_v = $&headroom_v"
echo "bottom_v = $&bottom_v"
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
