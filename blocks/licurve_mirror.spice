* licurve_mirror
.subckt licurve_mirror vdd vss pg a b top base din dx tn ibn isu ibs
* CORE BRANCH A
xma1 ma pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit, 1.8 uA at tt, 640 um2 a side holds the A-B current error near 0.5% sigma
xma2 ma pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit
xma3 ma pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit
xma4 ma pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit
xca a pc ma vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ cascode, wide for a small VSG so the unit keeps its margin

* CORE BRANCH B
xmb1 mb pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit
xmb2 mb pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit
xmb3 mb pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit
xmb4 mb pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit
xcb b pc mb vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ cascode

* OUTPUT BRANCH, a = 5/4
* All five units feed the ladder's base, so the tap string carries I_C alone (f = 0).
xmo1 tb pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit
xmo2 tb pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit
xmo3 tb pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit
xmo4 tb pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit
xmo5 tb pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit
xcob base pc tb vdd sky130_fd_pr__pfet_01v8_lvt w=116 l=1 ad=33.64 as=33.64 pd=232.6 ps=232.6 $ cascode for the 9 uA into the base

* BIAS COPIES
xmi ibn pg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ amplifier bias, one and a half units, for the input pair's thermal noise
xms isu pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ start-up sense, half unit

* CASCODE BIAS
xmc ncb pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half unit
xnc1 ncb ncb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc2 pc ncb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1/2 holds the cascodes in saturation at 125 C and 1.71 V and leaves 70 mV or more to the units at -40 C
xnc3 pf ncb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpf pf pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback cascode bias, W/L 1/3 sits lower than pc so the feedback units keep 100 mV at 125 C

* TURNAROUND
xmt1 tn tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ diode, five units carry the degenerated side's current, l=3 sits mid-bin, where the divider's exponent moves least from corner to corner
xmt2 tn tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ diode
xmt3 tn tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ diode
xmt4 tn tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ diode
xmt5 tn tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ diode
xmf1 df tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ feedback into the divider diode's drain
xmf2 df tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ feedback
xmf3 df tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ feedback
xmf4 df tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ feedback
xcf dx pf df vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ cascode, dx would otherwise follow the supply
xmf5 df tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.25 l=3 ad=3.262 as=3.262 pd=23.08 ps=23.08 $ three quarters of the fifth unit
xmp din tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=6 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ quarter unit pulls din above dx through xrg, uncascoded, so it is kept small and long
xmc1 top tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44.16 l=12 ad=12.81 as=12.81 pd=88.9 ps=88.9 $ I_C into TOP, uncascoded because TOP leaves too little room for a cascode at 125 C and 1.71 V, l=12 keeps its drain's share of the supply small
xms1 ibs tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ second stage bias, two units
xms2 ibs tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ second stage bias
.ends licurve_mirror
