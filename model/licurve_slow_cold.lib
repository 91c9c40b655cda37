* Model card of Licurve at slow_cold, fitted by the model bench to the transistors at that corner.
* Made by make model-sweeps (tools/model_sweeps.py) on commit 238f41a. Load model/licurve.va
* compiled by OpenVAF (make model) with pre_osdi, then place nNAME vdd vss vref range trim0 trim1
* trim2 trim3 trim4 licurve_fit.
.model licurve_fit licurve
+ t0=308.15 vdd_fit=1.71 vbe_ref=0.711769984778 i_ref=1e-05
+ eta=3.33051019652 eg_offset=-0.0376546952265 r_base0=50426.862453 r_base_tc1=0.0341085643312
+ r_base_tc2=0.00796216746372 r_step0=9952.38271978 r_step_tc1=0.034326808603 r_step_tc2=0.00853514298923
+ i_core0=8.30317836572e-06 core_p1=-0.0605725106509 core_p2=0.00387632612837 ratio_a0=0.0382817763996
+ ratio_a1=0.0116559483045 ratio_a2=-0.000502852370883 ratio_a3=0.000333936356009 ratio_b0=0.0377215066509
+ ratio_b1=0.0115239333844 ratio_b2=-0.000503403205769 ratio_b3=0.000301885536732 line=0.00290529404
+ tau_supply=3.43909984631e-05 idd0=4.54784373507e-05 idd1=0.317622813749 idd2=-0.00568149461529
+ gdd=2.249477532e-06 r_out0=61931.1955681 noise_white=6.34220212092e-14 noise_flicker=4.67187576626e-10
+ noise_rise=4.01369812597e-24 c_fit=5e-12
