* thermometer MOS-varactor bank on the taps, 31 units

* one unit: a varactor on each tap, source and drain on the code bit
.subckt dco_medium_unit VSS tap_p tap_n control
XM_varactor_p control tap_p control VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=6.7p ad=5.7p ps=42.68u pd=32.28u  ; six 5u fingers: a span of 15 counts at tt, 13 at slow and 18 at fast on the extracted bank, so that one trim count moves the starting code by about two units
XM_varactor_n control tap_n control VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=6.7p ad=5.7p ps=42.68u pd=32.28u
.ends dco_medium_unit

.subckt dco_medium_bank VDD VSS tap_p tap_n
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30

Xunit0 VSS tap_p tap_n m0 dco_medium_unit
Xunit1 VSS tap_p tap_n m1 dco_medium_unit
Xunit2 VSS tap_p tap_n m2 dco_medium_unit
Xunit3 VSS tap_p tap_n m3 dco_medium_unit
Xunit4 VSS tap_p tap_n m4 dco_medium_unit
Xunit5 VSS tap_p tap_n m5 dco_medium_unit
Xunit6 VSS tap_p tap_n m6 dco_medium_unit
Xunit7 VSS tap_p tap_n m7 dco_medium_unit
Xunit8 VSS tap_p tap_n m8 dco_medium_unit
Xunit9 VSS tap_p tap_n m9 dco_medium_unit
Xunit10 VSS tap_p tap_n m10 dco_medium_unit
Xunit11 VSS tap_p tap_n m11 dco_medium_unit
Xunit12 VSS tap_p tap_n m12 dco_medium_unit
Xunit13 VSS tap_p tap_n m13 dco_medium_unit
Xunit14 VSS tap_p tap_n m14 dco_medium_unit
Xunit15 VSS tap_p tap_n m15 dco_medium_unit
Xunit16 VSS tap_p tap_n m16 dco_medium_unit
Xunit17 VSS tap_p tap_n m17 dco_medium_unit
Xunit18 VSS tap_p tap_n m18 dco_medium_unit
Xunit19 VSS tap_p tap_n m19 dco_medium_unit
Xunit20 VSS tap_p tap_n m20 dco_medium_unit
Xunit21 VSS tap_p tap_n m21 dco_medium_unit
Xunit22 VSS tap_p tap_n m22 dco_medium_unit
Xunit23 VSS tap_p tap_n m23 dco_medium_unit
Xunit24 VSS tap_p tap_n m24 dco_medium_unit
Xunit25 VSS tap_p tap_n m25 dco_medium_unit
Xunit26 VSS tap_p tap_n m26 dco_medium_unit
Xunit27 VSS tap_p tap_n m27 dco_medium_unit
Xunit28 VSS tap_p tap_n m28 dco_medium_unit
Xunit29 VSS tap_p tap_n m29 dco_medium_unit
Xunit30 VSS tap_p tap_n m30 dco_medium_unit

.ends dco_medium_bank
