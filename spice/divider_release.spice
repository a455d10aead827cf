* divider release: the run request retimed on ref_clock, then a trimmed delay to both dividers
.subckt divider_release VDD VSS ref_clock request d0 d1 d2 d3 d4 d5 d6 d7 run

* local clocks
* ref_clock sees one small gate; the latches' own gates would add 3.5 fF to the detector's
* reference input
XMclock_b_n clock_b ref_clock VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; 0.5 fF on ref_clock
XMclock_b_p clock_b ref_clock VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMclock_n clock clock_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; the latches' true clock
XMclock_p clock clock_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* master latch, transparent while ref_clock is low
XMmaster_pass_n request clock_b master_in VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMmaster_pass_p request clock master_in VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMmaster_n master_out master_in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMmaster_p master_out master_in VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMmaster_keep_p1 master_keep_p master_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; weak keeper, static while the reference stops
XMmaster_keep_p2 master_in clock_b master_keep_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMmaster_keep_n2 master_in clock master_keep_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMmaster_keep_n1 master_keep_n master_out VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* slave latch, transparent while ref_clock is high
XMslave_pass_n master_out clock slave_in VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; drives the delay driver too
XMslave_pass_p master_out clock_b slave_in VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMslave_n slave_out slave_in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMslave_p slave_out slave_in VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMslave_keep_p1 slave_keep_p slave_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; weak keeper
XMslave_keep_p2 slave_in clock slave_keep_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMslave_keep_n2 slave_in clock_b slave_keep_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMslave_keep_n1 slave_keep_n slave_out VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
cwire_slave_in slave_in VSS 1f

* delay, all eight bits on one node
* The loaded node rises at release and each capacitor's bottom plate is switched to VSS, so every
* switch has its full gate drive and a disabled capacitor starts each release from the same charge.
XMdelay_p delay slave_in VDD VDD sg13_lv_pmos w=0.85u l=0.13u ng=1 as=0.2465p ad=0.2465p ps=2.28u pd=2.28u  ; about 5 ps a code at fast and 10 at slow
XMdelay_n delay slave_in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; hold edge only
XCbit0 delay bottom0 cap_cmim w=1.14u l=1.14u m=1  ; smallest MIM, 2.1 fF a unit
XCbit1 delay bottom1 cap_cmim w=1.14u l=1.14u m=2
XCbit2 delay bottom2 cap_cmim w=1.14u l=1.14u m=4
XCbit3 delay bottom3 cap_cmim w=1.14u l=1.14u m=8
XCbit4 delay bottom4 cap_cmim w=1.14u l=1.14u m=16
XCbit5 delay bottom5 cap_cmim w=1.14u l=1.14u m=32
XCbit6 delay bottom6 cap_cmim w=1.14u l=1.14u m=64
XCbit7 delay bottom7 cap_cmim w=1.14u l=1.14u m=128
XMbit0 bottom0 d0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  ; a minimum switch for two units halves the off load and keeps the weights
XMbit1 bottom1 d1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMbit2 bottom2 d2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMbit3 bottom3 d3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMbit4 bottom4 d4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMbit5 bottom5 d5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMbit6 bottom6 d6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMbit7 bottom7 d7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMrestore_n delay_b delay VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; low threshold, takes the slow ramp early
XMrestore_p delay_b delay VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
cwire_delay delay VSS 5f  ; 255 units of MIM in a block some 30 um across

* output, both dividers' run buffers and the route between them
XMout_n run delay_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; two run buffers and 10 fF of route
XMout_p run delay_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
cwire_run run VSS 3f
.ends divider_release
