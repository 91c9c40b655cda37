* Model card of Licurve at tt, fitted by the model bench to the transistors at that corner.
* Made by make model-sweeps (tools/model_sweeps.py) on commit a858e1b. Load model/licurve.va
* compiled by OpenVAF (make model) with pre_osdi, then place nNAME vdd vss vref range trim0 trim1
* trim2 trim3 trim4 licurve_fit.
.model licurve_fit licurve
+ t0=308.15 vdd_fit=1.8 vbe_ref=0.707586510929 i_ref=1e-05
+ eta=3.33376828773 eg_offset=-0.0383744657334 r_base0=44648.3097699 r_base_tc1=0.033968610301
+ r_base_tc2=0.00792971737145 r_step0=8812.03569137 r_step_tc1=0.034187187942 r_step_tc2=0.00850269642326
+ i_core0=9.36476633536e-06 core_p1=-0.0591298275476 core_p2=0.00342242622845 ratio_a0=0.0430595336851
+ ratio_a1=0.0132952173153 ratio_a2=-0.000448426721504 ratio_a3=0.00049340920224 ratio_b0=0.0424379415896
+ ratio_b1=0.0131439638625 ratio_b2=-0.000448286738902 ratio_b3=0.000462668021114 line=0.00332077722
+ tau_supply=2.42861076313e-05 idd0=5.30438799695e-05 idd1=0.325576969032 idd2=-0.0020084874499
+ gdd=2.5025128898e-06 r_out0=56127.6676711 noise_white=7.81068311683e-14 noise_flicker=4.99820995206e-10
+ noise_rise=2.74069980971e-24 c_fit=5e-12
