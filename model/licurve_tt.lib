* Model card of Licurve at tt, fitted by the model bench to the transistors at that corner.
* Made by make model-sweeps (tools/model_sweeps.py) on commit 1b68963. Load model/licurve.va
* compiled by OpenVAF (make model) with pre_osdi, then place nNAME vdd vss vref range trim0 trim1
* trim2 trim3 trim4 licurve_fit.
.model licurve_fit licurve
+ t0=308.15 vdd_fit=1.8 vbe_ref=0.707586507785 i_ref=1e-05
+ eta=3.33376907459 eg_offset=-0.0383744874304 r_base0=44648.3097699 r_base_tc1=0.0339686103032
+ r_base_tc2=0.00792971737067 r_step0=8812.03569135 r_step_tc1=0.0341871879605 r_step_tc2=0.00850269643251
+ i_core0=9.36471125611e-06 core_p1=-0.0591266712513 core_p2=0.00342106792165 ratio_a0=0.0430598277055
+ ratio_a1=0.0132951727143 ratio_a2=-0.000448414487797 ratio_a3=0.000493437219198 ratio_b0=0.0424382315452
+ ratio_b1=0.0131439204185 ratio_b2=-0.00044827495046 ratio_b3=0.000462694814954 line=0.00332756238
+ tau_supply=2.51883096534e-05 idd0=5.04010618919e-05 idd1=0.328614362542 idd2=-0.000297790695658
+ gdd=2.4891669614e-06 r_out0=56127.7676716 noise_white=9.29360514219e-14 noise_flicker=4.99792610942e-10
+ noise_rise=4.16590340617e-24 c_fit=5e-12
