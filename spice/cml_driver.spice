* CML clock driver: pre-amplifier from the tank, back-terminated output pair
.subckt cml_driver VDD VSS in_p in_n out_p out_n vbn

* input common mode, 0.75 VDD
XRCT VDD in_cm VSS rppd w=0.5u l=19.4u b=0  ; 10 kohm
XRCB in_cm VSS VSS rppd w=0.5u l=58.8u b=0  ; 30 kohm, 30 uA through the divider
XCCM in_cm VSS cap_cmim w=26u l=26u  ; 1 pF

* AC coupling
* With the gate capacitance the coupling capacitor divides the tank swing by about 1.4,
* which keeps the gate peak at 1.25 V for a 0.5 V tank peak (1.47 V at 0.8 V) and the tank
* load near 21 fF a side.
XCCP in_p gate_p cap_cmim w=7u l=7u  ; 73 fF
XCCN in_n gate_n cap_cmim w=7u l=7u
XRGP gate_p in_cm VSS rppd w=0.5u l=39u b=0  ; 20 kohm
XRGN gate_n in_cm VSS rppd w=0.5u l=39u b=0

* pre-amplifier, 2 mA
XM1 pre_n gate_p pre_tail VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=4.8p ad=3.8p ps=31.92u pd=21.52u  ; wide for tail headroom
XM2 pre_p gate_n pre_tail VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=4.8p ad=3.8p ps=31.92u pd=21.52u
XRP1 VDD pre_p VSS rppd w=4u l=2.7u b=0  ; 190 ohm, 0.65 Vpp differential
XRP2 VDD pre_n VSS rppd w=4u l=2.7u b=0
XMT1 pre_tail vbn VSS VSS sg13_lv_nmos w=80u l=0.5u ng=20 as=16p ad=15.2p ps=96u pd=87.6u  ; 20 units

* output pair, 8 mA
XM3 out_n pre_p out_tail VSS sg13_lv_nmos w=80u l=0.13u ng=16 as=16.2p ad=15.2p ps=96.48u pd=86.08u  ; switches fully on the pre-amplifier swing
XM4 out_p pre_n out_tail VSS sg13_lv_nmos w=80u l=0.13u ng=16 as=16.2p ad=15.2p ps=96.48u pd=86.08u
XRO1 VDD out_p VSS rppd w=20u l=3.6u b=0  ; 50 ohm back-termination
XRO2 VDD out_n VSS rppd w=20u l=3.6u b=0
XMT2 out_tail vbn VSS VSS sg13_lv_nmos w=344u l=0.5u ng=86 as=66.16p ad=65.36p ps=385.1u pd=376.7u  ; 86 units, about 93 uA each at a 0.34 V drain, 8 mA
.ends cml_driver
