* proportional varactor units, each switched by its own NAND of bb and its enable

* One unit: a varactor behind a series cap_cmim on each tap, a shunt cap_cmim from each gate to
* ground, and a NAND that drives the varactors' source and drain
.subckt dco_prop_unit VDD VSS tap_p tap_n bb enable control
XM_nand_pa control bb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_nand_pb control enable VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_nand_na control bb stack VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_nand_nb stack enable VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XC_series_p tap_p gate_p cap_cmim w=1.75u l=1.75u  ; the fine unit's series cap
XR_bias_p tap_p gate_p VSS rhigh w=0.5u l=20u b=0
XM_varactor_p control gate_p control VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.5075p ad=0.5075p ps=4.08u pd=4.08u  ; sized on the extracted bank, whose cards take 20 nm off the capacitance length: 0.0621 fF a unit at tt
XC_shunt_p gate_p VSS cap_cmim w=1.15u l=1.15u  ; smallest MIM the rules allow, as the drawn gate node adds about 1 fF to VSS
XC_series_n tap_n gate_n cap_cmim w=1.75u l=1.75u
XR_bias_n tap_n gate_n VSS rhigh w=0.5u l=20u b=0
XM_varactor_n control gate_n control VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.5075p ad=0.5075p ps=4.08u pd=4.08u  ; as on tap_p
XC_shunt_n gate_n VSS cap_cmim w=1.15u l=1.15u  ; as on tap_p
.ends dco_prop_unit

.subckt dco_prop_bank VDD VSS tap_p tap_n bb
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15

Xunit0 VDD VSS tap_p tap_n bb p0 control0 dco_prop_unit
Xunit1 VDD VSS tap_p tap_n bb p1 control1 dco_prop_unit
Xunit2 VDD VSS tap_p tap_n bb p2 control2 dco_prop_unit
Xunit3 VDD VSS tap_p tap_n bb p3 control3 dco_prop_unit
Xunit4 VDD VSS tap_p tap_n bb p4 control4 dco_prop_unit
Xunit5 VDD VSS tap_p tap_n bb p5 control5 dco_prop_unit
Xunit6 VDD VSS tap_p tap_n bb p6 control6 dco_prop_unit
Xunit7 VDD VSS tap_p tap_n bb p7 control7 dco_prop_unit
Xunit8 VDD VSS tap_p tap_n bb p8 control8 dco_prop_unit
Xunit9 VDD VSS tap_p tap_n bb p9 control9 dco_prop_unit
Xunit10 VDD VSS tap_p tap_n bb p10 control10 dco_prop_unit
Xunit11 VDD VSS tap_p tap_n bb p11 control11 dco_prop_unit
Xunit12 VDD VSS tap_p tap_n bb p12 control12 dco_prop_unit
Xunit13 VDD VSS tap_p tap_n bb p13 control13 dco_prop_unit
Xunit14 VDD VSS tap_p tap_n bb p14 control14 dco_prop_unit
Xunit15 VDD VSS tap_p tap_n bb p15 control15 dco_prop_unit

.ends dco_prop_bank
