* Model card of Licurve at fast_hot, fitted by the model bench to the transistors at that corner.
* Made by make model-sweeps (tools/model_sweeps.py) on commit a858e1b. Load model/licurve.va
* compiled by OpenVAF (make model) with pre_osdi, then place nNAME vdd vss vref range trim0 trim1
* trim2 trim3 trim4 licurve_fit.
.model licurve_fit licurve
+ t0=308.15 vdd_fit=1.89 vbe_ref=0.702733481374 i_ref=1e-05
+ eta=3.33273521531 eg_offset=-0.0390287889682 r_base0=38558.0866383 r_base_tc1=0.033654825536
+ r_base_tc2=0.00785695126343 r_step0=7610.09355996 r_step_tc1=0.0338738162782 r_step_tc2=0.00842985836562
+ i_core0=1.08322843014e-05 core_p1=-0.0574882485332 core_p2=0.00310613785885 ratio_a0=0.0497912691798
+ ratio_a1=0.0156393115523 ratio_a2=-0.000103851415627 ratio_a3=0.00105997394116 ratio_b0=0.0490779972638
+ ratio_b1=0.0154548071019 ratio_b2=-0.000107331252374 ratio_b3=0.00102895091664 line=0.00445695842
+ tau_supply=1.53877040058e-05 idd0=6.39963816745e-05 idd1=0.337204451803 idd2=0.00455817563683
+ gdd=2.8915413508e-06 r_out0=51189.8416774 noise_white=1.00281989355e-13 noise_flicker=5.36139872904e-10
+ noise_rise=1.48521268227e-24 c_fit=5e-12
