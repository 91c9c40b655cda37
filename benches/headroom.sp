Licurve headroom bench
.include blocks/licurve.spice

* DIE THAT NEEDS CODE 0
* The code moves no DC current, so a nominal die forced to code 0 shows nothing. This copy of the
* top cell adds 18 ladder units under the base, which lifts the base and TOP by about the
* down-span, as on a die whose VREF at code 16 sits that far high. tests/test_benches.py keeps the
* copy equal to the top cell.
.subckt licurve_code0 vdd vss vref range trim0 trim1 trim2 trim3 trim4
xpnp a e2 e3 vss licurve_pnp
xrmatch a b e2 rd vss licurve_rmatch
xinpair a b da db tail vss licurve_inpair
xamp vdd vss da db tail pg ibn ibs licurve_amp
xmirror vdd vss pg a b top base din dx tn ibn isu ibs licurve_mirror
xcurv vdd vss din dx tn rd range licurve_curv
xtrim top base e3x vref trim0 trim1 trim2 trim3 trim4 vdd vss licurve_trim
xstartup vdd vss pg isu tail dx tn a b e3 licurve_startup
xrx1 e3 rx1 vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrx2 rx1 rx2 vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrx3 rx2 rx3 vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrx4 rx3 rx4 vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrx5 rx4 rx5 vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrx6 rx5 rx6 vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrx7 rx6 rx7 vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrx8 rx7 rx8 vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrx9 rx8 rx9 vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrx10 rx9 rx10 vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrx11 rx10 rx11 vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrx12 rx11 rx12 vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrx13 rx12 rx13 vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrx14 rx13 rx14 vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrx15 rx14 rx15 vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrx16 rx15 rx16 vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrx17 rx16 rx17 vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrx18 rx17 e3x vss sky130_fd_pr__res_high_po w=2.85 l=1.6
cwa a vss 20f
cwb b vss 20f
cwpg pg vss 50f
cwtop top vss 30f
cwtn tn vss 20f
cwdin din vss 20f
.ends licurve_code0

* SUPPLY AND PINS
* Code 0 and Range A.
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vrange rangein 0 0
rrange rangein range 1k
vt0 t0in 0 0
vt1 t1in 0 0
vt2 t2in 0 0
vt3 t3in 0 0
vt4 t4in 0 0
rt0 t0in trim0 1k
rt1 t1in trim1 1k
rt2 t2in trim2 1k
rt3 t3in trim3 1k
rt4 t4in trim4 1k

xdut vdd 0 vref range trim0 trim1 trim2 trim3 trim4 licurve_code0
cload vref 0 5p

.control
set num_threads=1
op
let va = v(xdut.a)
let vb = v(xdut.b)
if (va < 0.25) or (abs(va - vb) > 0.005) or (abs(v(vref) - 1.2) > 0.1)
  echo headroom: core not in its operating state
  quit 1
end

* SATURATION MARGINS
* |VDS| less |VDS,sat| of one device of each group, in mV.
let out_unit_mv = (abs(@m.xdut.xmirror.xmo1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmirror.xmo1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let base_cascode_mv = (abs(@m.xdut.xmirror.xcob.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmirror.xcob.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let ic_source_mv = (abs(@m.xdut.xmirror.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmirror.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let turnaround_mv = (abs(@m.xdut.xmirror.xmt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmirror.xmt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let feedback_mv = (abs(@m.xdut.xmirror.xmf1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmirror.xmf1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let feedback_cascode_mv = (abs(@m.xdut.xmirror.xcf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmirror.xcf.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let pullup_mv = (abs(@m.xdut.xmirror.xmp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmirror.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let degenerated_mv = (abs(@m.xdut.xcurv.xm10a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcurv.xm10a.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let divider_cascode_mv = (abs(@m.xdut.xcurv.xmk.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xdut.xcurv.xmk.msky130_fd_pr__nfet_03v3_nvt[vdsat]))*1e3
let tail_mv = (abs(@m.xdut.xamp.xnt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xnt1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let top_v = v(xdut.top)
print top_v
print out_unit_mv
print base_cascode_mv
print ic_source_mv
print turnaround_mv
print feedback_mv
print feedback_cascode_mv
print pullup_mv
print degenerated_mv
print divider_cascode_mv
print tail_mv
.endc
.end
