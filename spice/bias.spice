* Beta-multiplier reference, 100 uA into the contract diode at tt (99 to 113 uA at fast and slow),
* RC-filtered copy for the DCO tails
.subckt bias VDD VSS vbn vbn_dco en

* core, K = 4
XMN1 core_n core_n VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  ; 100 uA diode
XMN2 core_p core_n core_s VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=3.84p ad=3.04p ps=25.92u pd=17.52u  ; 4 x MN1
XR1 core_s VSS VSS rppd w=2u l=10.1u b=0  ; sets the current, gm-constant
XMP3 core_n core_p VDD VDD sg13_lv_pmos w=32u l=1u ng=8 as=6.88p ad=6.08p ps=43.44u pd=35.04u  ; wide for headroom at slow, long for matching
XMP4 core_p core_p VDD VDD sg13_lv_pmos w=32u l=1u ng=8 as=6.88p ad=6.08p ps=43.44u pd=35.04u

* start-up
XMS1 kick VSS VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; weak pull-up, about 1 uA
XMS2 kick core_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; holds kick low once running
XMS3 core_p kick core_n VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; injects current from the zero state

* output leg into the contract diode
XMP5 vbn core_p VDD VDD sg13_lv_pmos w=32u l=1u ng=8 as=6.88p ad=6.08p ps=43.44u pd=35.04u  ; copy of MP3, 100 uA
XMN6 vbn vbn VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  ; contract diode
XC1 vbn VSS cap_cmim w=36u l=36u  ; 2 pF, holds vbn against tail kickback

* DCO tail filter
* A corner below 100 kHz keeps the reference's noise and the other blocks' kickback off the
* DCO tails from well inside the 2 MHz loop bandwidth; settling to 1 % takes about 9 us.
XR2 vbn vbn_dco VSS rppd w=0.5u l=389u b=0  ; 200 kohm
XC2 vbn_dco VSS cap_cmim w=73u l=73u  ; 8 pF, corner near 90 kHz with the tail gates

* filter bypass in standby and for about 100 ns after wake
* In standby the tails sit in deep triode, and at wake their channel charge lifts vbn_dco. Behind
* 200 kohm that took microseconds to leave and moved the DCO by megahertz, so the filter resistor
* is shorted until the core has started and the charge has gone back into the diode.
XM_enable_n en_b en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_enable_p en_b en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR_delay en wake_delay VSS rhigh w=0.5u l=42u b=0  ; about 110 kohm, with 1 pF the bypass opens 103 ns after wake at tt, 82 to 112 ns at fast and slow
XC_delay wake_delay VSS cap_cmim w=26u l=26u  ; 1 pF
XM_delay_reset wake_delay en_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; empties the delay at once in standby
XM_short_n short wake_delay VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_short_p short wake_delay VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM_short_b_n short_b short VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_short_b_p short_b short VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM_bypass_n vbn short vbn_dco VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  ; a few kohm against 200 kohm
XM_bypass_p vbn short_b vbn_dco VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u  ; carries the bypass where the NMOS has little overdrive at ss and hot
.ends bias
