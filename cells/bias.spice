.subckt bias vdd vss ib_gm1 ib_gm2 ib_cmfb ib_buf

* BETA MULTIPLIER
Xn1 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=4 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ 5 uA, tt_27 L=4 gm/ID 12: 0.67 uA/um, wide enough to flatten Gm R over temperature (gm_temp)
Xn2a pc nb nr vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=4 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ K = 4, tt_27 L=4 gm/ID 19: 0.17 uA/um
Xn2b pc nb nr vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=4 ad=2.18 as=2.18 pd=15.58 ps=15.58
Xn2c pc nb nr vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=4 ad=2.18 as=2.18 pd=15.58 ps=15.58
Xn2d pc nb nr vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=4 ad=2.18 as=2.18 pd=15.58 ps=15.58
Xrb nr vss vss sky130_fd_pr__res_high_po_0p35 l=14.2 $ 15.0 kOhm, 5.0 uA at tt

Xp1 sa pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tt_27 L=2 gm/ID 10: 0.39 uA/um
Xc1 nb casc sa vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tt_27 L=1 gm/ID 12: 0.45 uA/um
Xp2 pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* CASCODE GATE
* Xp3 runs in strong inversion, so its overdrive sets 0.28 to 0.54 V across
* every mirror device and rises with their VDSAT at high temperature. A mirror
* diode taken from the cascode drain leaves no room for both devices at ff,
* 1.62 V and 125 C.
Xn3 casc nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.875 l=4 ad=0.54 as=0.54 pd=4.33 ps=4.33 $ 1.1 uA, a quarter of Xn1
Xp3 casc casc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2.5 uA/um, gm/ID 3.6 at tt

* START-UP
* Until nb rises, su is high. Xsi then pulls pc down and feeds nb, and Xsc
* pulls the cascode gate down so the outputs can conduct. Once nb is up, Xsn
* takes su low and both are off.
Xspa su_mid vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.6 uA pull-up at tt
Xspb su vss su_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsn su nb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.7 times the W/L of Xn1, far above the pull-up
Xsi pc su nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsc casc su vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUTS
Xo1 s1 pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copies Xp1
Xk1 ib_gm1 casc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copies Xc1
Xo2 s2 pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xk2 ib_gm2 casc s2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xo3 s3 pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xk3 ib_cmfb casc s3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xo4 s4 pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xk4 ib_buf casc s4 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* WIRE LOADS
Cw_nb nb vss 5f $ 30 um of met1
Cw_pc pc vss 10f $ 60 um of met1 along the PMOS row
Cw_casc casc vss 8f $ 50 um of met1
Cw_nr nr vss 2f
Cw_su su vss 2f
.ends
