* CML to CMOS: mirror-loaded pair into two inverters
.subckt cml_to_cmos VDD VSS in_p in_n out vbn

* input pair
XMtail tail vbn VSS VSS sg13_lv_nmos w=12u l=0.5u ng=3 as=2.32p ad=2.32p ps=17.16u pd=17.16u  ; 3 units, 300 uA
XMin_p mirror in_p tail VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMin_n amp in_n tail VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMload_d mirror mirror VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMload_o amp mirror VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
cwire_amp amp VSS 2f

* inverters, first one sized to put its threshold at the middle of the amp swing
XMinv1_n amp_b amp VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
XMinv1_p amp_b amp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMinv2_n out amp_b VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u
XMinv2_p out amp_b VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=1 as=0.928p ad=0.928p ps=6.98u pd=6.98u
cwire_amp_b amp_b VSS 1f
cwire_out out VSS 4f
.ends cml_to_cmos
