Licurve supply rejection bench
.include blocks/licurve.spice

* SUPPLY AND PINS
vsup vsupply 0 dc {vdd} ac 1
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
set wr_singlescale
set wr_vecnames
save vref vsupply xdut.a xdut.b

* OPERATING POINT
op
let va = v(xdut.a)
let vb = v(xdut.b)
if (va < 0.4) or (abs(va - vb) > 0.005)
  echo psrr: core not in its operating state
  quit 1
end

* SUPPLY TO VREF
ac dec 20 10 100meg
let rejection_db = vdb(vsupply) - vdb(vref)
wrdata psrr.txt rejection_db
let vref_db = 1e9
let input_db = 1e9
meas ac vref_db find vdb(vref) at=10k
meas ac input_db find vdb(vsupply) at=10k
if (vref_db > 1e8) or (input_db > 1e8)
  echo psrr: no response at 10 kHz
  quit 1
end
let psrr_10k_db = input_db - vref_db
print psrr_10k_db
.endc
.end
