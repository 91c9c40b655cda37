* Model card of Licurve at slow_cold, fitted by the model bench to the transistors at that corner.
* Made by make model-sweeps (tools/model_sweeps.py) on commit 1b68963. Load model/licurve.va
* compiled by OpenVAF (make model) with pre_osdi, then place nNAME vdd vss vref range trim0 trim1
* trim2 trim3 trim4 licurve_fit.
.model licurve_fit licurve
+ t0=308.15 vdd_fit=1.71 vbe_ref=0.711769978472 i_ref=1e-05
+ eta=3.33051200693 eg_offset=-0.0376547466162 r_base0=50426.862453 r_base_tc1=0.0341085643302
+ r_base_tc2=0.00796216746719 r_step0=9952.38271982 r_step_tc1=0.0343268085965 r_step_tc2=0.00853514302123
+ i_core0=8.30307851267e-06 core_p1=-0.0605648129247 core_p2=0.00387032168038 ratio_a0=0.038282272916
+ ratio_a1=0.0116558118453 ratio_a2=-0.000502737780594 ratio_a3=0.000334018585506 ratio_b0=0.0377219959816
+ ratio_b1=0.0115237995752 ratio_b2=-0.000503290767725 ratio_b3=0.000301965816064 line=0.00298352122
+ tau_supply=3.47547413803e-05 idd0=4.31440294253e-05 idd1=0.320450257542 idd2=-0.00396333066089
+ gdd=2.2467948646e-06 r_out0=61931.3955634 noise_white=7.56233839789e-14 noise_flicker=4.65613458437e-10
+ noise_rise=5.79326807035e-24 c_fit=5e-12
