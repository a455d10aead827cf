* reference buffer, 50 ohm input to rail-to-rail ref_clock
.subckt ref_buffer VDD VSS ref_in ref_clock

* coupling and bias
XCc ref_in bias_in cap_cmim w=18u l=18u  ; about 0.49 pF, keeps the bias droop small over a half cycle
XRf gain_out bias_in VSS rppd w=0.5u l=19u b=9  ; about 100 kohm, bias corner well below 147 MHz

* self-biased gain stage
XM1n gain_out bias_in VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.76p ps=9.16u pd=4.76u  ; gain stage, biased at its own trip point
XM1p gain_out bias_in VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=1.92p ad=1.52p ps=13.92u pd=9.52u

* output inverters
XM2n stage2 gain_out VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; same p/n ratio as the gain stage, so the same trip point
XM2p stage2 gain_out VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.76p ps=9.16u pd=4.76u
XM3n ref_clock stage2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.76p ps=9.16u pd=4.76u  ; drives the detector, the divider and the wire
XM3p ref_clock stage2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=1.92p ad=1.52p ps=13.92u pd=9.52u

* wiring
Cwire_gain_out gain_out VSS 2f
Cwire_ref_clock ref_clock VSS 15f  ; about 100 um to the detector and the divider
.ends ref_buffer
