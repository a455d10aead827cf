* vantank analog top: every block of the loop, the logic outside
.subckt vantank vdd_dco vdd_div vdd_ref vdd_det vdd_bias vdd_drv VSS ref_in ck_p ck_n
+ clock_logic bb bb_prev count_tap en run c0 c1 c2 c3 c4 m0 m1 m2 m3 m4
+ m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20
+ m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 f0 f1 f2 f3 f4 f5
+ f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21
+ f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37
+ f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53
+ f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 f64 f65 f66 f67 f68 f69
+ f70 f71 f72 f73 f74 f75 f76 f77 f78 f79 f80 f81 f82 f83 f84 f85
+ f86 f87 f88 f89 f90 f91 f92 f93 f94 p0 p1 p2 p3 p4 p5 p6
+ p7 p8 p9 p10 p11 p12 p13 p14 p15 d0 d1 d2 d3 d4 d5 d6 d7

* bias
xbias vdd_bias VSS vbn vbn_dco en bias

* oscillator and its banks
xcoil out_p out_n vdd_dco coil
xcore vdd_dco VSS out_p out_n tap_p tap_n vbn_dco en dco_core
xcoarse vdd_dco VSS out_p out_n c0 c1 c2 c3 c4 dco_coarse_bank
xmedium vdd_dco VSS tap_p tap_n
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30
+ dco_medium_bank
xfine vdd_dco VSS tap_p tap_n
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79
+ f80 f81 f82 f83 f84 f85 f86 f87 f88 f89 f90 f91 f92 f93 f94
+ dco_fine_bank
xprop vdd_dco VSS tap_p tap_n bb
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ dco_prop_bank

* feedback divider and count tap, released together on a reference edge
xrelease vdd_div VSS ref_clock run d0 d1 d2 d3 d4 d5 d6 d7 run_release divider_release
xdiv2 vdd_div VSS out_p out_n div_p div_n vbn run_release cml_div2
xconvert vdd_div VSS div_p div_n clock_div vbn cml_to_cmos
xdiv16 vdd_div VSS clock_div run_release fb tspc_div16
xtap vdd_div VSS fb count_tap counter_div2

* reference path and detector
xref vdd_ref VSS ref_in ref_clock ref_buffer
xlogic_clock vdd_ref VSS ref_clock clock_logic logic_clock_div
xdetector vdd_det VSS ref_clock fb bb bb_prev bang_bang_detector

* output driver
xdriver vdd_drv VSS out_p out_n ck_p ck_n vbn cml_driver

* top-level wires, from a 300 x 200 um floorplan
cwire_vbn vbn VSS 40f
cwire_fb fb VSS 15f
cwire_ref_clock ref_clock VSS 15f
cwire_bb bb VSS 20f
cwire_clock_logic clock_logic VSS 10f
cwire_count_tap count_tap VSS 10f
cwire_run_release run_release VSS 10f
.ends vantank
