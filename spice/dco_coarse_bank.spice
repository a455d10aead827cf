* binary switched-capacitor bank on the drains, bit k built from 2^k copies of one unit

* A bit at 1 opens its switches and lifts their plates to plate_bias through the plate resistors,
* so the plates never swing below ground and the frequency rises. The off plates sit below VDD
* because they follow most of the drain swing, and at VDD the off switch saw about 1.6 V from
* gate to drain.

* One unit carries its own plate resistors and switch, so every unit adds the same fixed
* parasitic and the carry into a bit equals the sum of the lower steps plus one unit.
.subckt dco_coarse_unit VSS out_p out_n switch lift
XC_p out_p plate_p cap_cmim w=4u l=4u  ; 25 fF, the bank spans fast's 4.62 to slow's 5.03 GHz
XC_n out_n plate_n cap_cmim w=4u l=4u
XM_switch plate_p switch plate_n VSS sg13_lv_nmos w=12.5u l=0.13u ng=2 as=3.625p ad=2.375p ps=26.16u pd=13.26u  ; on resistance keeps the unit's Q above the tank's
XR_plate_p lift plate_p VSS rhigh w=0.5u l=40u b=0  ; about 100 kohm, the plates settle within a few ns
XR_plate_n lift plate_n VSS rhigh w=0.5u l=40u b=0
.ends dco_coarse_unit

.subckt dco_coarse_bank VDD VSS out_p out_n c0 c1 c2 c3 c4

* plate bias
XR_plate_bias_top VDD plate_bias VSS rhigh w=0.5u l=40u b=0  ; about 5 uA
XR_plate_bias_bottom plate_bias VSS VSS rhigh w=0.5u l=80u b=0
XC_plate_bias plate_bias VSS cap_cmim w=20u l=20u  ; 0.6 pF against the plates' kickback

* bit 0, 1 unit
XM_invert_n0 switch_0 c0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; drives the switch gates of its units, grown with the square root of their count
XM_invert_p0 switch_0 c0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM_lift_n0 lift_0 switch_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_lift_p0 lift_0 switch_0 plate_bias VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; only leakage flows, the plates are DC-isolated
Xbit0_0 VSS out_p out_n switch_0 lift_0 dco_coarse_unit

* bit 1, 2 units
XM_invert_n1 switch_1 c1 VSS VSS sg13_lv_nmos w=0.707u l=0.13u ng=1 as=0.205p ad=0.205p ps=1.994u pd=1.994u
XM_invert_p1 switch_1 c1 VDD VDD sg13_lv_pmos w=1.414u l=0.13u ng=1 as=0.4101p ad=0.4101p ps=3.408u pd=3.408u
XM_lift_n1 lift_1 switch_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_lift_p1 lift_1 switch_1 plate_bias VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xbit1_0 VSS out_p out_n switch_1 lift_1 dco_coarse_unit
Xbit1_1 VSS out_p out_n switch_1 lift_1 dco_coarse_unit

* bit 2, 4 units
XM_invert_n2 switch_2 c2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM_invert_p2 switch_2 c2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM_lift_n2 lift_2 switch_2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_lift_p2 lift_2 switch_2 plate_bias VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xbit2_0 VSS out_p out_n switch_2 lift_2 dco_coarse_unit
Xbit2_1 VSS out_p out_n switch_2 lift_2 dco_coarse_unit
Xbit2_2 VSS out_p out_n switch_2 lift_2 dco_coarse_unit
Xbit2_3 VSS out_p out_n switch_2 lift_2 dco_coarse_unit

* bit 3, 8 units
XM_invert_n3 switch_3 c3 VSS VSS sg13_lv_nmos w=1.414u l=0.13u ng=1 as=0.4101p ad=0.4101p ps=3.408u pd=3.408u
XM_invert_p3 switch_3 c3 VDD VDD sg13_lv_pmos w=2.828u l=0.13u ng=1 as=0.8201p ad=0.8201p ps=6.236u pd=6.236u
XM_lift_n3 lift_3 switch_3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_lift_p3 lift_3 switch_3 plate_bias VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xbit3_0 VSS out_p out_n switch_3 lift_3 dco_coarse_unit
Xbit3_1 VSS out_p out_n switch_3 lift_3 dco_coarse_unit
Xbit3_2 VSS out_p out_n switch_3 lift_3 dco_coarse_unit
Xbit3_3 VSS out_p out_n switch_3 lift_3 dco_coarse_unit
Xbit3_4 VSS out_p out_n switch_3 lift_3 dco_coarse_unit
Xbit3_5 VSS out_p out_n switch_3 lift_3 dco_coarse_unit
Xbit3_6 VSS out_p out_n switch_3 lift_3 dco_coarse_unit
Xbit3_7 VSS out_p out_n switch_3 lift_3 dco_coarse_unit

* bit 4, 16 units
XM_invert_n4 switch_4 c4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM_invert_p4 switch_4 c4 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM_lift_n4 lift_4 switch_4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_lift_p4 lift_4 switch_4 plate_bias VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xbit4_0 VSS out_p out_n switch_4 lift_4 dco_coarse_unit
Xbit4_1 VSS out_p out_n switch_4 lift_4 dco_coarse_unit
Xbit4_2 VSS out_p out_n switch_4 lift_4 dco_coarse_unit
Xbit4_3 VSS out_p out_n switch_4 lift_4 dco_coarse_unit
Xbit4_4 VSS out_p out_n switch_4 lift_4 dco_coarse_unit
Xbit4_5 VSS out_p out_n switch_4 lift_4 dco_coarse_unit
Xbit4_6 VSS out_p out_n switch_4 lift_4 dco_coarse_unit
Xbit4_7 VSS out_p out_n switch_4 lift_4 dco_coarse_unit
Xbit4_8 VSS out_p out_n switch_4 lift_4 dco_coarse_unit
Xbit4_9 VSS out_p out_n switch_4 lift_4 dco_coarse_unit
Xbit4_10 VSS out_p out_n switch_4 lift_4 dco_coarse_unit
Xbit4_11 VSS out_p out_n switch_4 lift_4 dco_coarse_unit
Xbit4_12 VSS out_p out_n switch_4 lift_4 dco_coarse_unit
Xbit4_13 VSS out_p out_n switch_4 lift_4 dco_coarse_unit
Xbit4_14 VSS out_p out_n switch_4 lift_4 dco_coarse_unit
Xbit4_15 VSS out_p out_n switch_4 lift_4 dco_coarse_unit

.ends dco_coarse_bank
