* thermometer MOS-varactor bank on the taps, 95 units

* One unit: a varactor behind a series cap_cmim on each tap, its gate held at the tap's DC level
* through a short rhigh.
.subckt dco_fine_unit VSS tap_p tap_n control
XC_series_p tap_p gate_p cap_cmim w=2u l=2u  ; 6 fF, twice the varactor, so that the step grows with it
XR_bias_p tap_p gate_p VSS rhigh w=0.5u l=20u b=0  ; short, so its own parasitic (about 1 fF) stays small against the step
XM_varactor_p control gate_p control VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.57p ps=7.16u pd=3.76u  ; sets the step with the series cap. Two 1.5u fingers on the extracted bank, whose model (pre_layout=0) shortens the capacitance length, for a medium step of about 33 units
XC_series_n tap_n gate_n cap_cmim w=2u l=2u
XR_bias_n tap_n gate_n VSS rhigh w=0.5u l=20u b=0
XM_varactor_n control gate_n control VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.57p ps=7.16u pd=3.76u
.ends dco_fine_unit

* 95 units hold a medium step from any settled code with 4 codes of margin at the worst corner
.subckt dco_fine_bank VDD VSS tap_p tap_n
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79
+ f80 f81 f82 f83 f84 f85 f86 f87 f88 f89 f90 f91 f92 f93 f94

Xunit0 VSS tap_p tap_n f0 dco_fine_unit
Xunit1 VSS tap_p tap_n f1 dco_fine_unit
Xunit2 VSS tap_p tap_n f2 dco_fine_unit
Xunit3 VSS tap_p tap_n f3 dco_fine_unit
Xunit4 VSS tap_p tap_n f4 dco_fine_unit
Xunit5 VSS tap_p tap_n f5 dco_fine_unit
Xunit6 VSS tap_p tap_n f6 dco_fine_unit
Xunit7 VSS tap_p tap_n f7 dco_fine_unit
Xunit8 VSS tap_p tap_n f8 dco_fine_unit
Xunit9 VSS tap_p tap_n f9 dco_fine_unit
Xunit10 VSS tap_p tap_n f10 dco_fine_unit
Xunit11 VSS tap_p tap_n f11 dco_fine_unit
Xunit12 VSS tap_p tap_n f12 dco_fine_unit
Xunit13 VSS tap_p tap_n f13 dco_fine_unit
Xunit14 VSS tap_p tap_n f14 dco_fine_unit
Xunit15 VSS tap_p tap_n f15 dco_fine_unit
Xunit16 VSS tap_p tap_n f16 dco_fine_unit
Xunit17 VSS tap_p tap_n f17 dco_fine_unit
Xunit18 VSS tap_p tap_n f18 dco_fine_unit
Xunit19 VSS tap_p tap_n f19 dco_fine_unit
Xunit20 VSS tap_p tap_n f20 dco_fine_unit
Xunit21 VSS tap_p tap_n f21 dco_fine_unit
Xunit22 VSS tap_p tap_n f22 dco_fine_unit
Xunit23 VSS tap_p tap_n f23 dco_fine_unit
Xunit24 VSS tap_p tap_n f24 dco_fine_unit
Xunit25 VSS tap_p tap_n f25 dco_fine_unit
Xunit26 VSS tap_p tap_n f26 dco_fine_unit
Xunit27 VSS tap_p tap_n f27 dco_fine_unit
Xunit28 VSS tap_p tap_n f28 dco_fine_unit
Xunit29 VSS tap_p tap_n f29 dco_fine_unit
Xunit30 VSS tap_p tap_n f30 dco_fine_unit
Xunit31 VSS tap_p tap_n f31 dco_fine_unit
Xunit32 VSS tap_p tap_n f32 dco_fine_unit
Xunit33 VSS tap_p tap_n f33 dco_fine_unit
Xunit34 VSS tap_p tap_n f34 dco_fine_unit
Xunit35 VSS tap_p tap_n f35 dco_fine_unit
Xunit36 VSS tap_p tap_n f36 dco_fine_unit
Xunit37 VSS tap_p tap_n f37 dco_fine_unit
Xunit38 VSS tap_p tap_n f38 dco_fine_unit
Xunit39 VSS tap_p tap_n f39 dco_fine_unit
Xunit40 VSS tap_p tap_n f40 dco_fine_unit
Xunit41 VSS tap_p tap_n f41 dco_fine_unit
Xunit42 VSS tap_p tap_n f42 dco_fine_unit
Xunit43 VSS tap_p tap_n f43 dco_fine_unit
Xunit44 VSS tap_p tap_n f44 dco_fine_unit
Xunit45 VSS tap_p tap_n f45 dco_fine_unit
Xunit46 VSS tap_p tap_n f46 dco_fine_unit
Xunit47 VSS tap_p tap_n f47 dco_fine_unit
Xunit48 VSS tap_p tap_n f48 dco_fine_unit
Xunit49 VSS tap_p tap_n f49 dco_fine_unit
Xunit50 VSS tap_p tap_n f50 dco_fine_unit
Xunit51 VSS tap_p tap_n f51 dco_fine_unit
Xunit52 VSS tap_p tap_n f52 dco_fine_unit
Xunit53 VSS tap_p tap_n f53 dco_fine_unit
Xunit54 VSS tap_p tap_n f54 dco_fine_unit
Xunit55 VSS tap_p tap_n f55 dco_fine_unit
Xunit56 VSS tap_p tap_n f56 dco_fine_unit
Xunit57 VSS tap_p tap_n f57 dco_fine_unit
Xunit58 VSS tap_p tap_n f58 dco_fine_unit
Xunit59 VSS tap_p tap_n f59 dco_fine_unit
Xunit60 VSS tap_p tap_n f60 dco_fine_unit
Xunit61 VSS tap_p tap_n f61 dco_fine_unit
Xunit62 VSS tap_p tap_n f62 dco_fine_unit
Xunit63 VSS tap_p tap_n f63 dco_fine_unit
Xunit64 VSS tap_p tap_n f64 dco_fine_unit
Xunit65 VSS tap_p tap_n f65 dco_fine_unit
Xunit66 VSS tap_p tap_n f66 dco_fine_unit
Xunit67 VSS tap_p tap_n f67 dco_fine_unit
Xunit68 VSS tap_p tap_n f68 dco_fine_unit
Xunit69 VSS tap_p tap_n f69 dco_fine_unit
Xunit70 VSS tap_p tap_n f70 dco_fine_unit
Xunit71 VSS tap_p tap_n f71 dco_fine_unit
Xunit72 VSS tap_p tap_n f72 dco_fine_unit
Xunit73 VSS tap_p tap_n f73 dco_fine_unit
Xunit74 VSS tap_p tap_n f74 dco_fine_unit
Xunit75 VSS tap_p tap_n f75 dco_fine_unit
Xunit76 VSS tap_p tap_n f76 dco_fine_unit
Xunit77 VSS tap_p tap_n f77 dco_fine_unit
Xunit78 VSS tap_p tap_n f78 dco_fine_unit
Xunit79 VSS tap_p tap_n f79 dco_fine_unit
Xunit80 VSS tap_p tap_n f80 dco_fine_unit
Xunit81 VSS tap_p tap_n f81 dco_fine_unit
Xunit82 VSS tap_p tap_n f82 dco_fine_unit
Xunit83 VSS tap_p tap_n f83 dco_fine_unit
Xunit84 VSS tap_p tap_n f84 dco_fine_unit
Xunit85 VSS tap_p tap_n f85 dco_fine_unit
Xunit86 VSS tap_p tap_n f86 dco_fine_unit
Xunit87 VSS tap_p tap_n f87 dco_fine_unit
Xunit88 VSS tap_p tap_n f88 dco_fine_unit
Xunit89 VSS tap_p tap_n f89 dco_fine_unit
Xunit90 VSS tap_p tap_n f90 dco_fine_unit
Xunit91 VSS tap_p tap_n f91 dco_fine_unit
Xunit92 VSS tap_p tap_n f92 dco_fine_unit
Xunit93 VSS tap_p tap_n f93 dco_fine_unit
Xunit94 VSS tap_p tap_n f94 dco_fine_unit

.ends dco_fine_bank
