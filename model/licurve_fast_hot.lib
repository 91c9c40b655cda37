* Model card of Licurve at fast_hot, fitted by the model bench to the transistors at that corner.
* Made by make model-sweeps (tools/model_sweeps.py) on commit 1b68963. Load model/licurve.va
* compiled by OpenVAF (make model) with pre_osdi, then place nNAME vdd vss vref range trim0 trim1
* trim2 trim3 trim4 licurve_fit.
.model licurve_fit licurve
+ t0=308.15 vdd_fit=1.89 vbe_ref=0.702733480221 i_ref=1e-05
+ eta=3.33273491002 eg_offset=-0.0390287867727 r_base0=38558.0866383 r_base_tc1=0.0336548255358
+ r_base_tc2=0.00785695126373 r_step0=7610.0935601 r_step_tc1=0.0338738162706 r_step_tc2=0.00842985835954
+ i_core0=1.08322622453e-05 core_p1=-0.0574843721311 core_p2=0.00310493784965 ratio_a0=0.0497914230937
+ ratio_a1=0.0156391701941 ratio_a2=-0.000103855203509 ratio_a3=0.00105999988498 ratio_b0=0.0490781493152
+ ratio_b1=0.0154546682882 ratio_b2=-0.000107335305353 ratio_b3=0.00102897561287 line=0.00445622924
+ tau_supply=1.59972974934e-05 idd0=6.09299504541e-05 idd1=0.340607448249 idd2=0.00642482944443
+ gdd=2.8738020908e-06 r_out0=51189.9416767 noise_white=1.19073504108e-13 noise_flicker=5.38959315161e-10
+ noise_rise=2.50844460997e-24 c_fit=5e-12
