* Gritta buffer trim DAC: follower offset at every code from 0 to 31, mid input
.include benches/reference.spice

.param code = 0

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Xref ibias vdd 0 reference
Xbias ibias ib_load ib vdd 0 bias
Rload ib_load 0 200k $ stands in for the column load diode

* TRIM CODE
Vt0 t0_src 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vt1 t1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt2 t2_src 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt3 t3_src 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt4 t4_src 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Rt0 t0_src trim0 1k
Rt1 t1_src trim1 1k
Rt2 t2_src trim2 1k
Rt3 t3_src trim3 1k
Rt4 t4_src trim4 1k

* FOLLOWER
Vin in_src 0 0.5
Rin in_src in 1k
Xbuf in out out ib trim0 trim1 trim2 trim3 trim4 vdd 0 buffer
Cnext out 0 2p

.control
* A failed operating point must fail the bench. The transient fallback is
* turned off, because it would hand back a part-settled state as if it were
* one, and each code is read only from the plot that its own op made.
optran 1 1 1 0 10u 0
let offset = vector(32)
let found = vector(32) * 0
let k = 0
while k < 32
  alterparam code = $&k
  reset
  destroy all
  op
  let found[k] = length(v(out)) * length(v(in))
  let offset[k] = (v(out) - v(in)) * 1000
  let k = k + 1
end

let k = 0
while k < 32
  if found[k] < 1
    echo "trimdac: no operating point at code $&k"
  end
  let k = k + 1
end
if mean(found) < 1
  quit 1
end

let steps = offset[1,31] - offset[0,30]
let step_mv = (offset[31] - offset[0]) / 31
let step_15_16_mv = offset[16] - offset[15]
let span_mv = offset[31] - offset[0]
let min_step_mv = vecmin(steps)
let max_step_mv = vecmax(steps)
let offset_mid_mv = offset[16]
echo "step_mv = $&step_mv"
echo "step_15_16_mv = $&step_15_16_mv"
echo "span_mv = $&span_mv"
echo "min_step_mv = $&min_step_mv"
echo "max_step_mv = $&max_step_mv"
echo "offset_16_mv = $&offset_mid_mv"
.endc
.end
