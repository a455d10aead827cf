* four TSPC divide-by-2 stages, held at count 5 while run is low
.subckt tspc_div16 VDD VSS clk run out

* run buffer
* The qb bits count up, so holding qb at 0101 puts the first fb rise on the 11th clk edge, which
* takes back two of the three DCO periods of cml_div2's release synchroniser. Release is
* synchronous: cml_div2 holds clk low until its retimed release, stage 3 holds with its clock high
* in the state a running stage has after that clock's rising edge, and stages 1, 2 and 4 with their
* clock low; so no node moves at release and every stage first moves on a clock edge that the count
* makes.
XMrun1_n run_b run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMrun1_p run_b run VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMrun2_n run_i run_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMrun2_p run_i run_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* stage 1, positive edge, d = qb
XM1_p1 pstack1 qb1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM1_p2 latch1 clk pstack1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM1_n1 latch1 qb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM1_p3 eval1 clk VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM1_n2 eval1 latch1 nstack1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM1_n3 nstack1 clk VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM1_p4 qb1 eval1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XM1_n4 qb1 clk qstack1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM1_n5 qstack1 eval1 hstack1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM1_hold_n hstack1 run_i VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; hold blocks the fall of qb
XM1_hold_q qb1 run_i VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; hold sets qb high
XM1_hold_y eval1 run_i VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; hold keeps the evaluate node high
cwire_qb1 qb1 VSS 1f
XMclk2_n clk2 qb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMclk2_p clk2 qb1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; low in hold

* stage 2, positive edge, d = qb
XM2_p1 pstack2 qb2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM2_p2 latch2 clk2 pstack2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM2_n1 latch2 qb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM2_p3 eval2 clk2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM2_n2 eval2 latch2 nstack2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM2_n3 nstack2 clk2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM2_p4 qb2 eval2 VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2088p ad=0.2088p ps=2.02u pd=2.02u
XM2_n4 qb2 clk2 qstack2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM2_n5 qstack2 eval2 hstack2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM2_hold_n hstack2 run_i VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  ; hold blocks the fall of qb
XM2_hold_q qb2 run_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; hold sets qb low
XM2_hold_y eval2 run_i VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; hold keeps the evaluate node high
cwire_qb2 qb2 VSS 1f
XMclk3_n clk3 qb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMclk3_p clk3 qb2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; high in hold

* stage 3, positive edge, d = qb
XM3_p1 pstack3 qb3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM3_p2 latch3 clk3 pstack3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM3_n1 latch3 qb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM3_p3 eval3 clk3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM3_n2 eval3 latch3 nstack3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM3_n3 nstack3 clk3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM3_p4 qb3 eval3 VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2088p ad=0.2088p ps=2.02u pd=2.02u
XM3_n4 qb3 clk3 qstack3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM3_n5 qstack3 eval3 hstack3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM3_hold_n hstack3 run_i VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  ; hold blocks the fall of qb
XM3_hold_q qb3 run_i VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; hold sets qb high
XM3_hold_y eval3 run_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; hold keeps the evaluate node low, so qb stays high with its clock high
cwire_qb3 qb3 VSS 1f
XMclk4_n clk4 qb3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMclk4_p clk4 qb3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; low in hold

* stage 4, positive edge, d = qb
XM4_p1 pstack4 qb4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM4_p2 latch4 clk4 pstack4 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM4_n1 latch4 qb4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM4_p3 eval4 clk4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM4_n2 eval4 latch4 nstack4 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM4_n3 nstack4 clk4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM4_p4 qb4 eval4 VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2088p ad=0.2088p ps=2.02u pd=2.02u
XM4_n4 qb4 clk4 qstack4 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM4_n5 qstack4 eval4 hstack4 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM4_hold_n hstack4 run_i VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  ; hold blocks the fall of qb
XM4_hold_q qb4 run_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; hold sets qb low
XM4_hold_y eval4 run_i VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; hold keeps the evaluate node high
cwire_qb4 qb4 VSS 1f

* output buffer: fb is high in hold, falls on the 3rd count after release and rises on the 11th
XMbuf1_n buf1 qb4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMbuf1_p buf1 qb4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMbuf2_n buf2 buf1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMbuf2_p buf2 buf1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMbuf3_n out buf2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMbuf3_p out buf2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u  ; under 60 ps rise into the detector at tt
cwire_run_i run_i VSS 3f
cwire_out out VSS 3f
.ends tspc_div16
