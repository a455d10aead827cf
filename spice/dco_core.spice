* differential NMOS Colpitts core
.subckt dco_core VDD VSS out_p out_n tap_p tap_n vbn_dco en

* enable
XM_enable_n en_b en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_enable_p en_b en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* gate bias
* The gates sit on a core replica stacked on a varactor-like diode, so the taps' DC level is about
* one varactor Vgs and follows the varactors' threshold over process and temperature. A fixed
* fraction of VDD left the tap varactors below threshold at ss, 1.14 V and -40 C.
* Standby cuts the stack's current and pulls the gates to ground, which stops the core while the
* tail gates stay on their filtered bias.
XM_gate_enable gate_top en_b VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u  ; about 255 ohm at tt, 180 to 350 at fast and slow, a fifth of the top resistor
XR_gate_top gate_top gate_bias VSS rhigh w=1u l=0.7u b=0  ; about 1 kohm, low drop for the stack's headroom at 1.14 V
XM_gate_replica gate_bias gate_bias stack VSS sg13_lv_nmos w=13.5u l=0.2u ng=2 as=3.915p ad=2.565p ps=28.16u pd=14.26u  ; the core's current density, at 113 uA at tt, 92 at slow and 162 at fast
XM_gate_varactor stack stack VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u  ; the varactors' length; wide, so the taps sit only as high as ss at -40 C needs, for the core's drain headroom
XM_gate_off gate_bias en_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; empties the 2.7 pF of gate node within a few ns
XC_gate_bias gate_bias VSS cap_cmim w=30u l=30u  ; 1.4 pF, holds both gates at AC ground

* core pair
XM_core_p out_p gate_bias tap_p VSS sg13_lv_nmos w=400u l=0.2u ng=80 as=77p ad=76p ps=440.8u pd=430.4u  ; near weak inversion for gm, start-up needs about 4.5 over the tank conductance
XM_core_n out_n gate_bias tap_n VSS sg13_lv_nmos w=400u l=0.2u ng=80 as=77p ad=76p ps=440.8u pd=430.4u

* Colpitts divider
XC1_p out_p tap_p cap_cmim w=33u l=33u  ; 1.64 pF, lifts the slow corner's highest band to about 5.0 GHz
XC1_n out_n tap_n cap_cmim w=33u l=33u
XC2_p tap_p VSS cap_cmim w=28.3u l=28.3u  ; 1.20 pF, with the core and extracted banks about 1.1 C1 for start-up
XC2_n tap_n VSS cap_cmim w=28.3u l=28.3u

* tails, gates always on the filtered bias
XM_tail_p tap_p vbn_dco VSS VSS sg13_lv_nmos w=136u l=0.5u ng=34 as=26.64p ad=25.84p ps=157.32u pd=148.92u  ; 34 bias units, 3.4 mA for start-up at the slow corner's lowest band on the extracted banks
XM_tail_n tap_n vbn_dco VSS VSS sg13_lv_nmos w=136u l=0.5u ng=34 as=26.64p ad=25.84p ps=157.32u pd=148.92u
XC_tail_gate vbn_dco VSS cap_cmim w=20u l=20u  ; 0.6 pF beside the tails against their kickback

* wires
cwire_out_p out_p VSS 20f
cwire_out_n out_n VSS 20f
cwire_tap_p tap_p VSS 20f
cwire_tap_n tap_n VSS 20f
.ends dco_core
