* licurve_startup
.subckt licurve_startup vdd vss pg isu tail dx tn a b e3
* CORE KICK
xs1 isu isu vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ senses a half-unit copy of the core current
xs2 kick isu vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 with xs1 for margin at cold and 1.89 V
xs3 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ weak pull-up, about 0.7 uA at tt, w=0.42 falls in a bin with negative pclm at ss and cold
xs4 pg kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ pulls the gate line down while kick is high
xs5 tail kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ adds tail current while kick is high so the amplifier slews with the kick

* CONDUCTION SENSE
* Below about half the core current at cold, Q1 and Q2 carry almost nothing and A = B through R2
* alone, so mismatch can balance the amplifier there with the kick on or off. While A sits more
* than a few VT below Q3's emitter, a small sink on B makes the amplifier raise the current.
xs7 sense isu vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, a copy of xs1
xs8 pull e3 sense vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the tail once E3 - A exceeds n VT ln 8, 60 to 100 mV from -40 to 125 C
xs9 vdd a sense vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight times xs8, lvt for source room at 125 C
xs10 pull pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs11 nudge pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs12 nudge isu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half the tail, so nudge rises only when xs8 takes most of it
xs6 b nudge vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 1 uA, long for little leakage at 125 C

* DIVIDER KICK
* The switch opens once a copy of the divider current outruns a core-derived pull-down, so no
* kick current is left in the divider's law in operation.
* The kick feeds the divider diode's drain. Through xrg the diode then holds din near its own
* VGS at the kick current, so din cannot run up to the supply and starve the divider's cascode.
xk1 kf pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 3.6 uA charges the divider gates and xcg within a few us, short so it loads the gate line little
xk2 dx kg kf vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
xk3 kg tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ two turnaround units sense the divider
xk4 kg isu vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of xs1's current, so the sense wins by 4:1 or more once the divider runs
.ends licurve_startup
