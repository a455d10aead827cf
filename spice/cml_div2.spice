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
XCp in_p clk_p cap_cmim w=6.3u l=6.3u  ; 60 fF, about twice the gate load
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

* release latch, transparent while clk_n is high
* hold_p moves only while the master latches, so the master force never changes mid-phase
XMsync_ct sync_track clk_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMsync_cl sync_latch clk_p VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMsync_dp hold_p run_i sync_track VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMsync_dn hold_n run_b sync_track VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMsync_lp hold_p hold_n sync_latch VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMsync_ln hold_n hold_p sync_latch VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XRsync_p VDD hold_p VSS rppd w=1u l=11.3u b=0  ; 3 k, full swing turns the force device off
XRsync_n VDD hold_n VSS rppd w=1u l=11.3u b=0
cwire_hold_p hold_p VSS 2f
cwire_hold_n hold_n VSS 2f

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
