* Model card of Licurve at tt, fitted by the model bench to the transistors at that corner.
* Made by make model-sweeps (tools/model_sweeps.py) on commit 238f41a. Load model/licurve.va
* compiled by OpenVAF (make model) with pre_osdi, then place nNAME vdd vss vref range trim0 trim1
* trim2 trim3 trim4 licurve_fit.
.model licurve_fit licurve
+ t0=308.15 vdd_fit=1.8 vbe_ref=0.707586510963 i_ref=1e-05
+ eta=3.33376826104 eg_offset=-0.0383744652991 r_base0=44648.3097699 r_base_tc1=0.0339686103023
+ r_base_tc2=0.00792971736895 r_step0=8812.03569138 r_step_tc1=0.0341871879511 r_step_tc2=0.00850269639152
+ i_core0=9.3647663336e-06 core_p1=-0.0591298275401 core_p2=0.00342242648538 ratio_a0=0.0430595287425
+ ratio_a1=0.0132952119692 ratio_a2=-0.000448422211611 ratio_a3=0.000493421922108 ratio_b0=0.0424379366977
+ ratio_b1=0.013143958716 ratio_b2=-0.000448282453069 ratio_b3=0.000462680060797 line=0.00332077564
+ tau_supply=2.42871173523e-05 idd0=5.3043878247e-05 idd1=0.325576978756 idd2=-0.00200843951495
+ gdd=2.502513341e-06 r_out0=56127.6676711 noise_white=7.81070373857e-14 noise_flicker=4.99820313607e-10
+ noise_rise=2.7385623853e-24 c_fit=5e-12
