.subckt terminations in n1 n2 vcm range vdd vss

* RS AND RL
* Sixteen 10.0 kohm segments each (160 kohm at tt), placed ABBA in one row so that Rs and
* RL share one centroid. The 1.41 um width holds the Rs to RL mismatch near 0.2% (one sigma).
* The four segments next to n1 (Rs) and next to n2 (RL) make the 40 kohm of the 1 MHz range.
XRs1 n1 rs_1 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL1 n2 rl_1 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL2 rl_1 rl_2 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRs2 rs_1 rs_2 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRs3 rs_2 rs_3 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL3 rl_2 rl_3 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL4 rl_3 rl_4 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRs4 rs_3 rs_4 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRs5 rs_4 rs_5 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL5 rl_4 rl_5 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL6 rl_5 rl_6 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRs6 rs_5 rs_6 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRs7 rs_6 rs_7 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL7 rl_6 rl_7 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL8 rl_7 rl_8 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRs8 rs_7 rs_8 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRs9 rs_8 rs_9 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL9 rl_8 rl_9 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL10 rl_9 rl_10 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRs10 rs_9 rs_10 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRs11 rs_10 rs_11 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL11 rl_10 rl_11 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL12 rl_11 rl_12 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRs12 rs_11 rs_12 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRs13 rs_12 rs_13 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL13 rl_12 rl_13 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL14 rl_13 rl_14 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRs14 rs_13 rs_14 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRs15 rs_14 rs_15 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL15 rl_14 rl_15 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRL16 rl_15 vcm vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRs16 rs_15 in vss sky130_fd_pr__res_high_po_1p41 l=42.215

* RANGE SWITCHES
* Each gate shorts the 120 kohm section at the driven end of its resistor (in, vcm) while range
* is 0. The source and the reference then swallow the gate's capacitance and that of the shorted
* section, which at n1 alone had made C1 larger than C2 and cost 0.5 dB of shape at 2 MHz.
Xinv1p rb range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ NOT range
Xinv1n rb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xinv2p rr rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26       $ range, buffered
Xinv2n rr rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsrn rs_4 rb in vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58    $ Ron under 0.5% of 40 kohm at ss_cold
Xsrp rs_4 rr in vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58
Xsln rl_4 rb vcm vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
Xslp rl_4 rr vcm vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58

* WIRE ESTIMATES
Cw_in in vss 10f     $ 80 um of met2 from the pin
Cw_n1 n1 vss 5f      $ 40 um of met2 to the C1 bank
Cw_n2 n2 vss 5f      $ 40 um of met2 to the C2 bank
Cw_vcm vcm vss 10f   $ 80 um of met2 from the pin
Cw_rs rs_4 vss 8f    $ 60 um of met2 along the row to the switch
Cw_rl rl_4 vss 8f
Cw_range range vss 5f

.ends terminations
