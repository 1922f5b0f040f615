.subckt cmfb cp cn vcm cmc cmr ibias vdd vss

* SENSE
Xrp1 cp rp1 vss sky130_fd_pr__res_high_po_0p35 l=1100   $ 6 x 1.1 MOhm, 6.6 MOhm in all
Xrp2 rp1 rp2 vss sky130_fd_pr__res_high_po_0p35 l=1100
Xrp3 rp2 rp3 vss sky130_fd_pr__res_high_po_0p35 l=1100
Xrp4 rp3 rp4 vss sky130_fd_pr__res_high_po_0p35 l=1100
Xrp5 rp4 rp5 vss sky130_fd_pr__res_high_po_0p35 l=1100
Xrp6 rp5 mid vss sky130_fd_pr__res_high_po_0p35 l=1100
Xrn1 cn rn1 vss sky130_fd_pr__res_high_po_0p35 l=1100
Xrn2 rn1 rn2 vss sky130_fd_pr__res_high_po_0p35 l=1100
Xrn3 rn2 rn3 vss sky130_fd_pr__res_high_po_0p35 l=1100
Xrn4 rn3 rn4 vss sky130_fd_pr__res_high_po_0p35 l=1100
Xrn5 rn4 rn5 vss sky130_fd_pr__res_high_po_0p35 l=1100
Xrn6 rn5 mid vss sky130_fd_pr__res_high_po_0p35 l=1100
Xfp cp mid sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7   $ 0.5 pF, holds the sense gain above the Rcm pole
Xfn cn mid sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* BIAS AND TAIL
Xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ tt_27 L=4 gm/ID 14: 0.54 uA/um at 5 uA
Xt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ 10 uA

* ERROR PAIR
Xe1 d1 mid tail vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=2 ad=0.99 as=0.99 pd=7.38 ps=7.38  $ tt_27 L=2 gm/ID 12: 1.49 uA/um at 5 uA
Xe2 d2 vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=2 ad=0.99 as=0.99 pd=7.38 ps=7.38
Xp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=2 ad=4.93 as=4.93 pd=34.58 ps=34.58   $ tt_27 L=2 gm/ID 11: 0.29 uA/um at 5 uA
Xp2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=2 ad=4.93 as=4.93 pd=34.58 ps=34.58

* OUTPUT
* The fixed sink takes most of the mirrored current, so the diode at cmc runs near 0.4 uA
* and the loop gain is high for the current spent in the cmc devices.
Xp3 cmc d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=2 ad=4.93 as=4.93 pd=34.58 ps=34.58
Xfix cmc ibias vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=4 ad=2.78 as=2.78 pd=19.78 ps=19.78  $ 4.8 uA
Xnd cmc cmc snd vss sky130_fd_pr__nfet_01v8 w=2.39 l=8.5 ad=0.69 as=0.69 pd=5.36 ps=5.36   $ a copy of one cmc device of the transconductor

Xrnd snd vss vss sky130_fd_pr__res_high_po_0p35 l=400   $ with its degeneration

* REPLICA FOR GM2
Xrl1 cmc rl1 vss sky130_fd_pr__res_high_po_0p35 l=1000   $ 4 x 1.0 MOhm
Xrl2 rl1 rl2 vss sky130_fd_pr__res_high_po_0p35 l=1000
Xrl3 rl2 rl3 vss sky130_fd_pr__res_high_po_0p35 l=1000
Xrl4 rl3 cmr vss sky130_fd_pr__res_high_po_0p35 l=1000
Xcr1 cmr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 4 x 1 pF, 10 kHz with the 4 MOhm
Xcr2 cmr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xcr3 cmr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xcr4 cmr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* WIRE LOADS
Cw_mid mid vss 3f      $ 30 um of met1
Cw_d1 d1 vss 3f
Cw_cmc cmc vss 5f      $ 50 um of met1 inside the cell

.ends cmfb
