* Model card of Licurve at fast_hot, fitted by the model bench to the transistors at that corner.
* Made by make model-sweeps (tools/model_sweeps.py) on commit 238f41a. Load model/licurve.va
* compiled by OpenVAF (make model) with pre_osdi, then place nNAME vdd vss vref range trim0 trim1
* trim2 trim3 trim4 licurve_fit.
.model licurve_fit licurve
+ t0=308.15 vdd_fit=1.89 vbe_ref=0.70273348137 i_ref=1e-05
+ eta=3.33273521167 eg_offset=-0.039028788873 r_base0=38558.0866383 r_base_tc1=0.0336548255362
+ r_base_tc2=0.00785695126261 r_step0=7610.09356009 r_step_tc1=0.0338738162717 r_step_tc2=0.00842985833266
+ i_core0=1.08322842997e-05 core_p1=-0.0574882484521 core_p2=0.00310613796311 ratio_a0=0.0497912641905
+ ratio_a1=0.0156393061268 ratio_a2=-0.000103846946406 ratio_a3=0.00105998693114 ratio_b0=0.0490779923384
+ ratio_b1=0.0154548019227 ratio_b2=-0.000107327072098 ratio_b3=0.00102896307393 line=0.00445696028
+ tau_supply=1.53894807805e-05 idd0=6.39963796356e-05 idd1=0.337204461927 idd2=0.0045582223786
+ gdd=2.8915408946e-06 r_out0=51189.841679 noise_white=1.00281922609e-13 noise_flicker=5.36139432986e-10
+ noise_rise=1.4832245459e-24 c_fit=5e-12
