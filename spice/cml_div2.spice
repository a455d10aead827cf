* CML latch of the release synchroniser, transparent while ck_track is high; q_p follows d_p
.subckt cml_sync_latch VDD VSS d_p d_n q_p q_n ck_track ck_latch
XMct track ck_track VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u  ; clock pair is the tail, 2 um races wider
XMcl latch ck_latch VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMdp q_n d_p track VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdn q_p d_n track VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMlp q_p q_n latch VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u  ; 6 um races wider
XMln q_n q_p latch VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMpp q_p q_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; cross-coupled load
XMpn q_n q_p VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XRp VDD q_p VSS rppd w=1u l=7.5u b=0  ; 2 k, 0.6 V swing
XRn VDD q_n VSS rppd w=1u l=7.5u b=0
cwire_q_p q_p VSS 2f
cwire_q_n q_n VSS 2f
.ends cml_sync_latch

* CML master-slave divide by 2 with a run hold retimed on the input clock
.subckt cml_div2 VDD VSS in_p in_n out_p out_n vbn run

* clock bias replica
* The clock pair is the tail: a stacked vbn tail leaves the data pairs below threshold at 1.14 V.
* The clock gates sit at a replica of the clock device fed by one vbn unit, so the tail current follows vbn.
XMbias_unit bias_mirror vbn VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  ; 1 unit, 100 uA
XMbias_pd bias_mirror bias_mirror VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMbias_pm clk_bias bias_mirror VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMbias_rep clk_bias clk_bias VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; clock device over 3
XCbias clk_bias VSS cap_cmim w=10u l=10u  ; 150 fF

* input coupling
XCp in_p clk_p cap_cmim w=6.3u l=6.3u  ; 60 fF, above the gate load
XCn in_n clk_n cap_cmim w=6.3u l=6.3u
XRbias_p clk_bias clk_p VSS rppd w=0.5u l=19u b=0  ; 10 k, corner near 200 MHz
XRbias_n clk_bias clk_n VSS rppd w=0.5u l=19u b=0
cwire_clk_p clk_p VSS 4f
cwire_clk_n clk_n VSS 4f

* run buffer
XMrun_n1 run_b run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMrun_p1 run_b run VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMrun_n2 run_i run_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMrun_p2 run_i run_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* release synchroniser
* run arrives at any DCO phase. A release latch still deciding while the master tracks half-forces
* it, and the first divided edge comes as a runt. Five latches ahead give a late decision two and a
* half DCO periods to resolve; each cuts the undecided window only about three times at slow.
Xsync1 VDD VSS run_i run_b sync1_t sync1_f clk_p clk_n cml_sync_latch
Xsync2 VDD VSS sync1_t sync1_f sync2_t sync2_f clk_n clk_p cml_sync_latch
Xsync3 VDD VSS sync2_t sync2_f sync3_t sync3_f clk_p clk_n cml_sync_latch
Xsync4 VDD VSS sync3_t sync3_f sync4_t sync4_f clk_n clk_p cml_sync_latch
Xsync5 VDD VSS sync4_t sync4_f sync5_t sync5_f clk_p clk_n cml_sync_latch

* release latch, transparent while clk_n is high
* hold_p moves only while the master latches, so the master force never changes mid-phase
Xhold VDD VSS sync5_t sync5_f hold_n hold_p clk_n clk_p cml_sync_latch

* master latch, tracks while clk_p is high
XMm_ct m_track clk_p VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMm_cl m_latch clk_n VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMm_dp m_n out_n m_track VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMm_dn m_p out_p m_track VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMm_force m_p hold_p m_track VSS sg13_lv_nmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u  ; outweighs the data device, holds m_p low
XMm_dummy m_n VSS m_track VSS sg13_lv_nmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u  ; balances the force device's drain
XMm_lp m_n m_p m_latch VSS sg13_lv_nmos w=7u l=0.13u ng=1 as=2.03p ad=2.03p ps=14.58u pd=14.58u
XMm_ln m_p m_n m_latch VSS sg13_lv_nmos w=7u l=0.13u ng=1 as=2.03p ad=2.03p ps=14.58u pd=14.58u
XRm_p VDD m_p VSS rppd w=2u l=5.9u b=0  ; 800 ohm, 0.6 V swing at 0.75 mA
XRm_n VDD m_n VSS rppd w=2u l=5.9u b=0
cwire_m_p m_p VSS 3f
cwire_m_n m_n VSS 3f

* slave latch, tracks while clk_n is high
XMs_ct s_track clk_n VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMs_cl s_latch clk_p VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMs_dp out_n m_p s_track VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMs_dn out_p m_n s_track VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMs_lp out_n out_p s_latch VSS sg13_lv_nmos w=7u l=0.13u ng=1 as=2.03p ad=2.03p ps=14.58u pd=14.58u
XMs_ln out_p out_n s_latch VSS sg13_lv_nmos w=7u l=0.13u ng=1 as=2.03p ad=2.03p ps=14.58u pd=14.58u
XRs_p VDD out_p VSS rppd w=2u l=5.9u b=0
XRs_n VDD out_n VSS rppd w=2u l=5.9u b=0
cwire_out_p out_p VSS 5f
cwire_out_n out_n VSS 5f
.ends cml_div2
