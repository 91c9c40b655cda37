Licurve start-up bench
.include blocks/licurve.spice

* SUPPLY AND PINS
* The dc values give the operating point, the ramps drive the transient from a dead start.
vsup vsupply 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vsupply vdd 1
vrange rangein 0 dc {range_b*vdd} pwl(0 0 10u {range_b*vdd})
rrange rangein range 1k
vt0 t0in 0 0
vt1 t1in 0 0
vt2 t2in 0 0
vt3 t3in 0 0
vt4 t4in 0 dc {vdd} pwl(0 0 10u {vdd})
rt0 t0in trim0 1k
rt1 t1in trim1 1k
rt2 t2in trim2 1k
rt3 t3in trim3 1k
rt4 t4in trim4 1k

xdut vdd 0 vref range trim0 trim1 trim2 trim3 trim4 licurve
cload vref 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref vdd xdut.a xdut.b

* FINAL VALUE FROM THE OPERATING POINT
op
let va = v(xdut.a)
let vb = v(xdut.b)
let vref_op = v(vref)
if (va < 0.4) or (abs(va - vb) > 0.005) or (abs(vref_op - 1.2) > 0.1)
  echo startup: operating point is not the 1.2 V state
  quit 1
end

* RAMP FROM DISCHARGED NODES
* uic starts every node and capacitor at 0 V, so the start-up circuit must bring the core up.
tran 20n 60u 0 50n uic
wrdata startup.txt v(vref) v(vdd)
let band = 0.01*op1.vref_op
let last = length(time) - 1
if abs(v(vref)[last] - op1.vref_op) > band
  echo startup: transient ends outside 1% of the operating point
  quit 1
end
if (v(xdut.a)[last] < 0.4) or (abs(v(xdut.a)[last] - v(xdut.b)[last]) > 0.005)
  echo startup: core not in its operating state at the end of the transient
  quit 1
end

* SETTLING AFTER THE RAMP
let k = last
let t_out = 0
while k > 0
  if abs(v(vref)[k] - op1.vref_op) > band
    let t_out = time[k]
    break
  end
  let k = k - 1
end
let settle_us = (t_out - 10e-6)*1e6
if settle_us < 0
  let settle_us = 0
end
print settle_us
.endc
.end
