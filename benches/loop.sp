Licurve loop gain bench
.include blocks/licurve.spice

* TOP CELL WITH PROBE
* A copy of the licurve top cell with the gate line split at the amplifier output: pgo is the
* amplifier side and pg the load side. tests/test_benches.py keeps this copy equal to the top cell.
.subckt licurve_probed vdd vss vref range trim0 trim1 trim2 trim3 trim4 pg pgo
xpnp a e2 e3 vss licurve_pnp
xrmatch a b e2 rd vss licurve_rmatch
xinpair a b da db tail vss licurve_inpair
xamp vdd vss da db tail pgo ibn ibs licurve_amp
xmirror vdd vss pg a b top base din dx tn ibn isu ibs licurve_mirror
xcurv vdd vss din dx tn rd range licurve_curv
xtrim top base e3 vref trim0 trim1 trim2 trim3 trim4 vdd vss licurve_trim
xstartup vdd vss pg isu tail dx tn a b e3 licurve_startup
cwa a vss 20f
cwb b vss 20f
cwpg pg vss 50f
cwtop top vss 30f
cwtn tn vss 20f
cwdin din vss 20f
.ends licurve_probed

* SUPPLY AND PINS
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vrange rangein 0 {range_b*vdd}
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

xdut vdd 0 vref range trim0 trim1 trim2 trim3 trim4 pg pgo licurve_probed
cload vref 0 5p

* PROBE
* Middlebrook's double injection: a series source and a shunt current source, both zero at DC.
vprobe pg pgo dc 0 ac 0
iprobe 0 pg dc 0 ac 0

.control
set num_threads=1
save vref pg pgo vprobe#branch xdut.a xdut.b

* OPERATING POINT
op
let va = v(xdut.a)
let vb = v(xdut.b)
if (va < 0.4) or (abs(va - vb) > 0.005)
  echo loop: core not in its operating state
  quit 1
end

* VOLTAGE INJECTION
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1 1g
let tv = -v(pgo)/v(pg)

* CURRENT INJECTION
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 1g
let ix = i(vprobe)
let ti = ix/(1 - ix)

* LOOP GAIN
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
if t_db[0] < 20
  echo loop: low-frequency loop gain below 20 dB
  quit 1
end
let pm_deg = -1e9
let k = 0
while k < length(frequency) - 1
  if (t_db[k] >= 0) and (t_db[k+1] < 0)
    let x = -t_db[k]/(t_db[k+1] - t_db[k])
    let pm_deg = 180 + t_deg[k] + x*(t_deg[k+1] - t_deg[k])
    let f_unity_khz = 1e-3*10^(log10(real(frequency[k])) + x*(log10(real(frequency[k+1])) - log10(real(frequency[k]))))
    break
  end
  let k = k + 1
end
if pm_deg < -1e8
  echo loop: no unity-gain crossing
  quit 1
end
let t0_db = t_db[0]
print t0_db
print f_unity_khz
print pm_deg
.endc
.end
