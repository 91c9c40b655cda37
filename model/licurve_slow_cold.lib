* Model card of Licurve at slow_cold, fitted by the model bench to the transistors at that corner.
* Made by make model-sweeps (tools/model_sweeps.py) on commit a858e1b. Load model/licurve.va
* compiled by OpenVAF (make model) with pre_osdi, then place nNAME vdd vss vref range trim0 trim1
* trim2 trim3 trim4 licurve_fit.
.model licurve_fit licurve
+ t0=308.15 vdd_fit=1.71 vbe_ref=0.711769984781 i_ref=1e-05
+ eta=3.33051020134 eg_offset=-0.0376546953509 r_base0=50426.862453 r_base_tc1=0.0341085643309
+ r_base_tc2=0.00796216746426 r_step0=9952.38271978 r_step_tc1=0.0343268086058 r_step_tc2=0.0085351429788
+ i_core0=8.30317836696e-06 core_p1=-0.0605725107344 core_p2=0.00387632610505 ratio_a0=0.0382817812873
+ ratio_a1=0.0116559535828 ratio_a2=-0.00050285682003 ratio_a3=0.000333924012915 ratio_b0=0.037721511511
+ ratio_b1=0.0115239387615 ratio_b2=-0.000503407620575 ratio_b3=0.000301873010314 line=0.00290529468
+ tau_supply=3.43902992182e-05 idd0=4.54784388358e-05 idd1=0.31762280422 idd2=-0.00568154356032
+ gdd=2.2494774244e-06 r_out0=61931.1955696 noise_white=6.34216416185e-14 noise_flicker=4.67188756008e-10
+ noise_rise=4.01588456916e-24 c_fit=5e-12
