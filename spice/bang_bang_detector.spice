* StrongARM bang-bang detector with SR latch and falling-edge retiming
.subckt bang_bang_detector VDD VSS ref fb bb bb_prev

* feedback delay and complement
* The latch decides some 30 ps after the ref edge. The two inverters show fb to the pair
* that much later, so the balance point sits at the ref mid-crossing.
XM1an fb_b fb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; long channel sets the delay
XM1ap fb_b fb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM1bn fb_delayed fb_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; drives the pair against its kickback
XM1bp fb_delayed fb_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* StrongARM latch on the rising ref edge
XM3 tail ref VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.76p ps=9.16u pd=4.76u  ; clock tail
XM4 int_n fb_delayed tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; input pair, sized for offset
XM5 int_p fb_b tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM6 sa_n sa_p int_n VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; regenerative pair
XM7 sa_p sa_n int_p VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM8 sa_n sa_p VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM9 sa_p sa_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* regeneration switches
* fb keeps moving after the edge and can turn off the winning input; these switches
* finish the decision from a delayed ref, so sa_n and sa_p always reach a full level.
XM22 int_n ref_late VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; pulls both sides alike once the decision has a lead
XM23 int_p ref_late VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* reset switches
* Reset starts only once ref_late has fallen too, after the retiming master has closed, and
* the regeneration switches are off by then. The ref device sits at VDD, so reset still ends
* at the rising ref edge; each node has its own stack, so no shared node couples the sides.
XM10 sa_n ref_late reset_sa_n VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; node side, keeps the latch load as before
XM10r reset_sa_n ref VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM11 sa_p ref_late reset_sa_p VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM11r reset_sa_p ref VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM12 int_n ref_late reset_int_n VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM12r reset_int_n ref VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM13 int_p ref_late reset_int_p VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM13r reset_int_p ref VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* output buffers
* Both buffers sit low before every decision, so the latch loads sa_n and sa_p alike
* whatever it last held. Their low trip point keeps a runt dip on the losing side out of the latch.
XM14n set sa_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; strong n side, trip point near 0.4 V
XM14p set sa_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM15n clear sa_p VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM15p clear sa_p VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* decision latch
XM20pa decision_stack clear VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; holds the decision through reset
XM20pb decision decision_b decision_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM20na decision clear VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM20nb decision decision_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM21pa decision_b_stack set VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM21pb decision_b decision decision_b_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM21na decision_b set VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM21nb decision_b decision VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* delayed ref for the regeneration switches
XM24n ref_late_b ref VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; about 40 ps after ref
XM24p ref_late_b ref VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM25n ref_late ref_late_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM25p ref_late ref_late_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* retiming clock phases
XM16n clock_b ref VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM16p clock_b ref VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM17n clock clock_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM17p clock clock_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* retiming flop, master open while ref is high
XM_retime_master_inpa retime_master_in_pull_up decision VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_retime_master_inpe retime_master clock_b retime_master_in_pull_up VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_retime_master_inne retime_master clock retime_master_in_pull_down VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_retime_master_inna retime_master_in_pull_down decision VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_retime_mastern retime_master_b retime_master VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_retime_masterp retime_master_b retime_master VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM_retime_master_holdpa retime_master_hold_pull_up retime_master_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_retime_master_holdpe retime_master clock retime_master_hold_pull_up VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_retime_master_holdne retime_master clock_b retime_master_hold_pull_down VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_retime_master_holdna retime_master_hold_pull_down retime_master_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_retime_slave_inpa retime_slave_in_pull_up retime_master_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_retime_slave_inpe retime_slave clock retime_slave_in_pull_up VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_retime_slave_inne retime_slave clock_b retime_slave_in_pull_down VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_retime_slave_inna retime_slave_in_pull_down retime_master_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_retime_slaven retime_slave_b retime_slave VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_retime_slavep retime_slave_b retime_slave VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM_retime_slave_holdpa retime_slave_hold_pull_up retime_slave_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_retime_slave_holdpe retime_slave clock_b retime_slave_hold_pull_up VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_retime_slave_holdne retime_slave clock retime_slave_hold_pull_down VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_retime_slave_holdna retime_slave_hold_pull_down retime_slave_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM18n bb retime_slave VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; drives 16 proportional gate inputs and the logic
XM18p bb retime_slave VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.76p ps=9.16u pd=4.76u

* previous decision
XM_previous_master_inpa previous_master_in_pull_up retime_slave_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_previous_master_inpe previous_master clock_b previous_master_in_pull_up VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_previous_master_inne previous_master clock previous_master_in_pull_down VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_previous_master_inna previous_master_in_pull_down retime_slave_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_previous_mastern previous_master_b previous_master VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_previous_masterp previous_master_b previous_master VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM_previous_master_holdpa previous_master_hold_pull_up previous_master_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_previous_master_holdpe previous_master clock previous_master_hold_pull_up VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_previous_master_holdne previous_master clock_b previous_master_hold_pull_down VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_previous_master_holdna previous_master_hold_pull_down previous_master_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_previous_slave_inpa previous_slave_in_pull_up previous_master_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_previous_slave_inpe previous_slave clock previous_slave_in_pull_up VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_previous_slave_inne previous_slave clock_b previous_slave_in_pull_down VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_previous_slave_inna previous_slave_in_pull_down previous_master_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_previous_slaven previous_slave_b previous_slave VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM_previous_slavep previous_slave_b previous_slave VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM_previous_slave_holdpa previous_slave_hold_pull_up previous_slave_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_previous_slave_holdpe previous_slave clock_b previous_slave_hold_pull_up VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_previous_slave_holdne previous_slave clock previous_slave_hold_pull_down VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM_previous_slave_holdna previous_slave_hold_pull_down previous_slave_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM19n bb_prev previous_slave VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM19p bb_prev previous_slave VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* wiring
Cwire_sa_n sa_n VSS 1f
Cwire_sa_p sa_p VSS 1f
Cwire_fb_b fb_b VSS 1f
Cwire_fb_delayed fb_delayed VSS 1f
Cwire_clock clock VSS 3f
Cwire_clock_b clock_b VSS 3f
.ends bang_bang_detector
