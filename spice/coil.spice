* centre-tapped differential coil, pi model, 1.13 nH and Q 11.1 at 4.8 GHz and 27 C
.subckt coil a b ct

* turns
* The turn loss rises about 0.1 %/K, so Q falls from about 11.8 at -40 C to 10.2 at 125 C.
L_half_a a turn_a 0.354n  ; the extracted banks' fixed load took the top band down, so the coil is smaller
R_half_a turn_a ct 1.38 tc1=1e-3  ; the same Q at the higher frequency
L_half_b ct turn_b 0.354n
R_half_b turn_b b 1.38 tc1=1e-3
K_turns L_half_a L_half_b 0.6

* winding to winding
C_winding a b 8f

* oxide and substrate
C_oxide_a a substrate_a 45f
R_substrate_a substrate_a 0 400
C_substrate_a substrate_a 0 12f
C_oxide_b b substrate_b 45f
R_substrate_b substrate_b 0 400
C_substrate_b substrate_b 0 12f
C_oxide_ct ct substrate_ct 30f
R_substrate_ct substrate_ct 0 400
C_substrate_ct substrate_ct 0 8f
.ends coil
