.subckt bias vdd vss enable ib_gm1 ib_gm2 ib_cmfb ib_buf bias_on

* ENABLE
Xen_p enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standard VT and L=0.5 for low leakage, drives only gates
Xen_n enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BETA MULTIPLIER
Xn1 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=12 ad=6.53 as=6.53 pd=45.58 ps=45.58 $ 5 uA at gm/ID 12; W/L = 1.875 flattens Gm R over temperature (gm_temp), 270 um^2 of gate for matching
Xn2a pc nb nr vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=12 ad=6.53 as=6.53 pd=45.58 ps=45.58 $ K = 4, gm/ID 19
Xn2b pc nb nr vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=12 ad=6.53 as=6.53 pd=45.58 ps=45.58
Xn2c pc nb nr vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=12 ad=6.53 as=6.53 pd=45.58 ps=45.58
Xn2d pc nb nr vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=12 ad=6.53 as=6.53 pd=45.58 ps=45.58
Xrba1 nr ra1 vss sky130_fd_pr__res_high_po_0p35 l=14.46 $ 15.0 kOhm as four parallel strings of four bars, 5.0 uA at tt
Xrba2 ra1 ra2 vss sky130_fd_pr__res_high_po_0p35 l=14.46
Xrba3 ra2 ra3 vss sky130_fd_pr__res_high_po_0p35 l=14.46
Xrba4 ra3 vss vss sky130_fd_pr__res_high_po_0p35 l=14.46
Xrbb1 nr rb1 vss sky130_fd_pr__res_high_po_0p35 l=14.46
Xrbb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=14.46
Xrbb3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=14.46
Xrbb4 rb3 vss vss sky130_fd_pr__res_high_po_0p35 l=14.46
Xrbc1 nr rc1 vss sky130_fd_pr__res_high_po_0p35 l=14.46
Xrbc2 rc1 rc2 vss sky130_fd_pr__res_high_po_0p35 l=14.46
Xrbc3 rc2 rc3 vss sky130_fd_pr__res_high_po_0p35 l=14.46
Xrbc4 rc3 vss vss sky130_fd_pr__res_high_po_0p35 l=14.46
Xrbd1 nr rd1 vss sky130_fd_pr__res_high_po_0p35 l=14.46
Xrbd2 rd1 rd2 vss sky130_fd_pr__res_high_po_0p35 l=14.46
Xrbd3 rd2 rd3 vss sky130_fd_pr__res_high_po_0p35 l=14.46
Xrbd4 rd3 vss vss sky130_fd_pr__res_high_po_0p35 l=14.46

Xp1 sa pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ W/L = 6, 0.21 uA/um; L = 4 for four times the gate area of L = 2, for matching
Xc1 nb casc sa vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tt_27 L=1 gm/ID 12: 0.45 uA/um
Xp2 pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* CASCODE GATE
* Xp3 runs in strong inversion, so its overdrive sets 0.28 to 0.54 V across
* every mirror device and rises with their VDSAT at high temperature. A mirror
* diode taken from the cascode drain leaves no room for both devices at ff,
* 1.62 V and 125 C.
Xn3 casc nb vss vss sky130_fd_pr__nfet_01v8_lvt w=5.625 l=12 ad=1.63 as=1.63 pd=11.83 ps=11.83 $ 1.1 uA, a quarter of Xn1
Xp3 casc casc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2.5 uA/um, gm/ID 3.6 at tt

* START-UP
* Until nb rises, su is high. Xsi then pulls pc down and feeds nb, and Xsc
* pulls the cascode gate down so the outputs can conduct. Once nb is up, Xsn
* takes su low and both are off.
Xspa su_mid enable_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.6 uA pull-up at tt
Xspb su enable_b su_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsn su nb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.7 times the W/L of Xn1, far above the pull-up
Xsi pc su nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsc casc su vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUTS
Xo1 s1 pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ copies Xp1
Xk1 ib_gm1 casc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copies Xc1
Xo2 s2 pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xk2 ib_gm2 casc s2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xo3 s3 pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xk3 ib_cmfb casc s3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xo4 s4 pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xk4 ib_buf casc s4 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* POWER-DOWN
* With enable low every gate line goes to the rail that turns its devices off,
* and su is held low so the start-up devices stay off without the pull-up.
Xoff_pc pc enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only holds gates, so the smallest leakage is taken
Xoff_casc casc enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_nb nb enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_nr nr enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_su su enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_gm1 ib_gm1 enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off leakage below 10 pA at tt against 5 uA
Xoff_gm2 ib_gm2 enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_cmfb ib_cmfb enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_buf ib_buf enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* READY
* A copy of the loop current charges Cready once su has let go, so bias_on
* rises only after the loop has carried its current for about a microsecond.
* The charge stops when ready reaches vdd, and Xready_su and Xready_en empty
* Cready while start-up runs or enable is low. The NAND output is high from
* the first millivolts of the ramp, which holds bias_on low.
Xready_p ready pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ an eighth of Xp1, 0.62 uA at tt
Xready_su ready su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xready_en ready enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcready ready vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1.0 pF
Xnand_pa ready_b ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, so ready_b follows vdd from 0.4 V of the ramp
Xnand_pb ready_b enable vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xnand_na ready_b ready nand_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xnand_nb nand_mid enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xon_p bias_on ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small drain to the n-well, so the ramp couples little onto bias_on
Xon_n bias_on ready_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt and wide, holds bias_on low from 0.4 V of the ramp

* Below the threshold of every device the ramp reaches ready_b and bias_on
* only through capacitance. Xcready_b lifts ready_b with vdd, and Xcon keeps
* bias_on near vss against the junctions of Xon_p.
Xcready_b ready_b vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 55 fF
Xcon bias_on vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* WIRE LOADS
Cw_nb nb vss 5f $ 30 um of met1
Cw_pc pc vss 10f $ 60 um of met1 along the PMOS row
Cw_casc casc vss 8f $ 50 um of met1
Cw_nr nr vss 2f
Cw_su su vss 2f
.ends
