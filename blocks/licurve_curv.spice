* licurve_curv
.subckt licurve_curv vdd vss din dx tn rd range
* DIODE
* The gate sits one xrg drop above the drain, so the cascoded feedback into dx keeps its headroom
* at 125 C and 1.71 V while din carries the full overdrive.
xm9 dx din vss vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/19 mid-bin, as much overdrive as the pull-up's headroom at 125 C allows
xrg1 din rg1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ level shift, the pull-up's current through 20 units
xrg2 rg1 rg2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrg3 rg2 rg3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrg4 rg3 rg4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrg5 rg4 rg5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrg6 rg5 rg6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrg7 rg6 rg7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrg8 rg7 rg8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrg9 rg8 rg9 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrg10 rg9 rg10 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrg11 rg10 rg11 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrg12 rg11 rg12 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrg13 rg12 rg13 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrg14 rg13 rg14 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrg15 rg14 rg15 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrg16 rg15 rg16 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrg17 rg16 rg17 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrg18 rg17 rg18 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrg19 rg18 rg19 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrg20 rg19 dx vss sky130_fd_pr__res_high_po w=0.35 l=50

xcg din vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF, without it the loop peaks above its DC gain near 0.6 MHz in Range B

* DEGENERATED SIDE, K = 4
xm10a d10 din rd vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xm10b d10 din rd vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xm10c d10 din rd vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xm10d d10 din rd vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit

* RANGE SECTION
xm10r1 d10 gr rr1 vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sixteen units in series, on in Range A, about 1.4% of I_C
xm10r2 rr1 gr rr2 vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked unit
xm10r3 rr2 gr rr3 vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked unit
xm10r4 rr3 gr rr4 vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked unit
xm10r5 rr4 gr rr5 vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked unit
xm10r6 rr5 gr rr6 vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked unit
xm10r7 rr6 gr rr7 vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked unit
xm10r8 rr7 gr rr8 vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked unit
xm10r9 rr8 gr rr9 vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked unit
xm10r10 rr9 gr rr10 vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked unit
xm10r11 rr10 gr rr11 vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked unit
xm10r12 rr11 gr rr12 vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked unit
xm10r13 rr12 gr rr13 vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked unit
xm10r14 rr13 gr rr14 vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked unit
xm10r15 rr14 gr rr15 vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked unit
xm10r16 rr15 gr rd vss sky130_fd_pr__nfet_01v8 w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked unit
xsr1 din rangeb gr vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes din in Range A
xsr2 din range gr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, din sits near 1.2 V
xsr3 gr range vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the section off in Range B
xir1 rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xir2 rangeb range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* CASCODE
* A native device from dx holds d10 about 0.3 V under din, which leaves both the degenerated side
* and the cascode 100 mV beyond saturation at 125 C and 1.71 V. An lvt cascode from din would put
* the degenerated side in triode there.
xmk tn dx d10 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ l stays in the native's only length bin, 0.5 to 0.9 um
.ends licurve_curv
