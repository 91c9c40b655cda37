Licurve divider bench
.include blocks/licurve.spice

* SUPPLY AND PINS
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vrange rangein 0 0
rrange rangein range 1k
vt0 t0in 0 0
vt1 t1in 0 0
vt2 t2in 0 0
vt3 t3in 0 0
vt4 t4in 0 {vdd}
rt0 t0in trim0 1k
rt1 t1in trim1 1k
rt2 t2in trim2 1k
rt3 t3in trim3 1k
rt4 t4in trim4 1k

xdut vdd 0 vref range trim0 trim1 trim2 trim3 trim4 licurve
cload vref 0 5p

.control
set num_threads=1
option reltol=1e-6
save @m.xdut.xmirror.xmc1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmirror.xca.msky130_fd_pr__pfet_01v8_lvt[id] xdut.a xdut.b

* OPERATING POINT
op
let va = v(xdut.a)
let vb = v(xdut.b)
if (va < 0.4) or (abs(va - vb) > 0.005)
  echo divider: core not in its operating state
  quit 1
end

* RATIO OVER 0 TO 70 C
dc temp 0 70 1
let ratio = @m.xdut.xmirror.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xdut.xmirror.xca.msky130_fd_pr__pfet_01v8_lvt[id]
let imbalance = v(xdut.a) - v(xdut.b)
if (vecmin(ratio) <= 0) or (vecmax(abs(imbalance)) > 0.005) or (length(ratio) <> 71)
  echo divider: sweep left the operating state
  quit 1
end
let ratio_27c = ratio[27]

* EXPONENT
* Least-squares slope of ln(ratio) against ln(T/308.15 K).
let sweep = "temp-sweep"
let x = ln((sweep + 273.15)/308.15)
let y = ln(ratio)
let exponent = (mean(x*y) - mean(x)*mean(y))/(mean(x*x) - mean(x)^2)
print ratio_27c
print exponent
.endc
.end
