* licurve_amp
.subckt licurve_amp vdd vss da db tail pg ibn ibs
* TAIL AND CASCODE BIAS
* The core-derived current on ibn flows through xd1 and then xnb1 to xnb3, so ibn sits at VGS(xnb) + VGS(xd1)
* and drives the input cascodes. xd1 matches a cascode in current density, so the pair's drains sit
* one VGS(xnb) above ground, 0.50 to 0.61 V over the corners, whatever the second stage does.
xd1 ibn ibn nb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica of a cascode at its current density
xnb1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ diode for 2.7 uA from the core, three units, l=1 falls in a bin with negative eta0 at ss
xnb2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ diode unit
xnb3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ diode unit

* Nine units carry 8.1 uA, three times ibn, because the pair's thermal noise leads the output noise
* when hot. At 0.9 uA a unit the tail keeps 50 mV beyond saturation at 125 C and 1.71 V, where the
* pair's VGS leaves it only 0.12 V.
xnt1 tail nb vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ tail unit
xnt2 tail nb vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ tail unit
xnt3 tail nb vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ tail unit
xnt4 tail nb vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ tail unit
xnt5 tail nb vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ tail unit
xnt6 tail nb vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ tail unit
xnt7 tail nb vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ tail unit
xnt8 tail nb vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ tail unit
xnt9 tail nb vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ tail unit

* INPUT CASCODES
* The pair's output conductance (0.24 uS) was ten times the load's, so it carried most of the
* balance error; the cascodes hold both drains at the same voltage.
xca la ibn da vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ lvt for VDS at slow_cold, 1.5 times xd1 for half the tail, small area keeps the ibn pole high
xcb lb ibn db vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matched to xca

* FIRST STAGE LOAD
xpl1 la la vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lvt keeps la near 1 V at 1.71 V, area for offset, W/L 1.5 for half the tail at the density that balances xp2
xpl2 lb la vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matched to xpl1

* SECOND STAGE
* The sink is biased from the divider, not from pg. A sink copied from pg closes a positive loop
* through the gate line, whose negative conductance put a right-half-plane pole near 300 kHz.
xsb ibs ibs vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for about 1.2 uA from the turnaround
xp2 pg lb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=3 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ small gate on lb, and weak enough that the start-up kick outpulls it
xn21 pg ibs vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit
xn22 pg ibs vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit
xn23 pg ibs vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit

* MILLER
* The gate line carries about 20 pF of mirror gates, so the second pole sits near 350 kHz and the
* zero of the series resistor has to cancel it while ibs moves by 40% either way. The capacitor is
* sized with the pair's gm, for a unity gain of 0.4 to 1.4 MHz over the corners.
xcc1 lb cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, 21.6 pF in all
xcc2 lb cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Miller unit
xcc3 lb cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Miller unit
xcc4 lb cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Miller unit
xcc5 lb cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Miller unit
xcc6 lb cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Miller unit
xcc7 lb cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Miller unit
xcc8 lb cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Miller unit
xcc9 lb cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Miller unit
xcc10 lb cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Miller unit
xcc11 lb cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Miller unit
xcc12 lb cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Miller unit
xrz cz pg vss sky130_fd_pr__res_high_po w=0.35 l=52 $ about 49 kOhm puts the zero on the gate line pole over a 0.6 to 1.4 range of ibs
.ends licurve_amp
