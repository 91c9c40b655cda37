Licurve dc bench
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
op
let vref_v = v(vref)
let va = v(xdut.a)
let vb = v(xdut.b)
let idd_ua = -i(vsup)*1e6
* Refuse the zero-current state: the core must conduct and the loop must hold A and B together.
if (va < 0.4) or (abs(va - vb) > 0.005)
  echo dc: core not in its operating state
  quit 1
end
let kick_na = abs(@m.xdut.xstartup.xk2.msky130_fd_pr__pfet_01v8[id])*1e9
print vref_v
print idd_ua
print kick_na
.endc
.end
