.subckt terminations in n1 n2 vcm vss

* RS AND RL
* Four 10.0 kohm segments each (40.0 kohm at tt), placed ABBA ABBA in one row
* so that Rs and RL share one centroid. The 1.41 um width holds the Rs to RL
* mismatch near 0.2% (one sigma).
XRs1 in rs_1 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL1 n2 rl_1 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL2 rl_1 rl_2 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRs2 rs_1 rs_2 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRs3 rs_2 rs_3 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL3 rl_2 rl_3 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL4 rl_3 vcm vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRs4 rs_3 n1 vss sky130_fd_pr__res_high_po_1p41 l=42.215

* WIRE ESTIMATES
Cw_in in vss 10f  $ 80 um of met2 from the pin
Cw_n1 n1 vss 5f   $ 40 um of met2 to the C1 bank
Cw_n2 n2 vss 5f   $ 40 um of met2 to the C2 bank
Cw_vcm vcm vss 10f  $ 80 um of met2 from the pin

.ends terminations
