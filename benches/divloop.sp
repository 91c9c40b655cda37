Licurve divider loop bench
.include blocks/licurve.spice

* TOP CELL WITH PROBE
* A copy of the licurve top cell with the turnaround diode node split at the divider: tnc is the
* divider's degenerated side and tn the turnaround. tests/test_benches.py keeps this copy equal to
* the top cell.
.subckt licurve_divprobed vdd vss vref range trim0 trim1 trim2 trim3 trim4 tn tnc
xpnp a e2 e3 vss licurve_pnp
xrmatch a b e2 rd vss licurve_rmatch
xinpair a b da db tail vss licurve_inpair
xamp vdd vss da db tail pg ibn ibs licurve_amp
xmirror vdd vss pg a b top base din dx tn ibn isu ibs licurve_mirror
xcurv vdd vss din dx tnc rd range licurve_curv
xtrim top base e3 vref trim0 trim1 trim2 trim3 trim4 vdd vss licurve_trim
xstartup vdd vss pg isu tail dx tn a b e3 licurve_startup
cwa a vss 20f
cwb b vss 20f
cwpg pg vss 50f
cwtop top vss 30f
cwtn tn vss 20f
cwdin din vss 20f
.ends licurve_divprobed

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

xdut vdd 0 vref range trim0 trim1 trim2 trim3 trim4 tn tnc licurve_divprobed
cload vref 0 5p

* PROBE
* Middlebrook's double injection, as in the main loop bench. The divider's loop is a positive one,
* so its gain is below one in magnitude and shows no unity crossing.
vprobe tn tnc dc 0 ac 0
iprobe 0 tn dc 0 ac 0

.control
set num_threads=1
save tn tnc vprobe#branch xdut.a xdut.b

* OPERATING POINT
op
let va = v(xdut.a)
let vb = v(xdut.b)
let itn = vprobe#branch
if (va < 0.4) or (abs(va - vb) > 0.005) or (itn < 0.5e-6)
  echo divloop: core or divider not in its operating state
  quit 1
end

* VOLTAGE INJECTION
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1 1g
let tv = -v(tnc)/v(tn)

* CURRENT INJECTION
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 1g
let ix = i(vprobe)
let ti = ix/(1 - ix)

* PEAK LOOP GAIN
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db = db(t)
let peak_db = vecmax(t_db)
let dc_db = t_db[0]
print dc_db
print peak_db
.endc
.end
