Licurve false-state bench
.include blocks/licurve.spice

* TOP CELL WITH OFFSET
* A copy of the licurve top cell with the amplifier's A input split at the input pair, so a series
* source can hold an adverse input offset. tests/test_benches.py keeps this copy equal to the top cell.
.subckt licurve_offset vdd vss vref range trim0 trim1 trim2 trim3 trim4 a ain
xpnp a e2 e3 vss licurve_pnp
xrmatch a b e2 rd vss licurve_rmatch
xinpair ain b da db tail vss licurve_inpair
xamp vdd vss da db tail pg ibn ibs licurve_amp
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
.ends licurve_offset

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

xdut vdd 0 vref range trim0 trim1 trim2 trim3 trim4 a ain licurve_offset
cload vref 0 5p

* ADVERSE OFFSET
* With Q1 and Q2 off, A = B through R2 alone. An input offset of this sign then holds the core
* below half its current unless the start-up circuit breaks the balance.
vos ain a dc -1m

* START FROM THE R2-ONLY STATE
* The operating point is taken with A clamped at 0.57 V, where Q1 and Q2 barely conduct at -40 C.
* The clamp opens at 1 us, and the core must then reach the 1.2 V state by itself. A state that
* holds without the clamp is an equilibrium of its own, whatever path the solver took.
vclamp clampv 0 0.57
sclamp clampv a hold 0 clampswitch
vhold hold 0 pwl(0 1 1u 1 1.1u 0)
.model clampswitch sw vt=0.5 vh=0 ron=100 roff=1e15

.control
set num_threads=1
save vref a xdut.b
op
tran 0.1u 200u
let last = length(time) - 1
let vref_v = v(vref)[last]
let core_a_v = v(a)[last]
let core_ab_mv = (v(a)[last] - v(xdut.b)[last])*1e3
print vref_v core_a_v core_ab_mv
.endc
.end
