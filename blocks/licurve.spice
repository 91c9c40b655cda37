* licurve
.subckt licurve vdd vss vref range trim0 trim1 trim2 trim3 trim4
xpnp a e2 e3 vss licurve_pnp
xrmatch a b e2 rd vss licurve_rmatch
xinpair a b da db tail vss licurve_inpair
xamp vdd vss da db tail pg ibn ibs licurve_amp
xmirror vdd vss pg a b top base din dx tn ibn isu ibs licurve_mirror
xcurv vdd vss din dx tn rd range licurve_curv
xtrim top base e3 vref trim0 trim1 trim2 trim3 trim4 vdd vss licurve_trim
xstartup vdd vss pg isu tail dx tn a b e3 licurve_startup

* WIRE LOAD ESTIMATES
* Routing between the cells, which is not drawn. The drawn cells' own wiring comes with their
* extracted netlists.
cwa a vss 20f
cwb b vss 20f
cwpg pg vss 50f
cwtop top vss 30f
cwtn tn vss 20f
cwdin din vss 20f
.ends licurve
