.subckt transconductor inp inn outp outn cmc ibias range vdd vss

* BIAS INPUT AND SPLIT TAILS
* The pair runs at three times the bias current with a third of the degeneration, which
* cuts the input noise power of the tails, Rdeg and the pair to a third; the output current
* gain gm6*Rf drops to a third to hold Gm. Every device on ibias drops 40 mV in a source
* resistor, which cuts the tail noise current and keeps the ratios. A larger drop takes
* the tails of Gm1 into triode at ss_hot on a negative input peak.
Xnb ibias ibias snb vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ tt_27 L=4 gm/ID 18: 0.23 uA/um at 5 uA
Xrnb snb vss vss sky130_fd_pr__res_high_po_1p41 l=34.4                                       $ 8 kOhm, 40 mV at 5 uA
Xt1 s1 ibias st1 vss sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58    $ 15 uA, ss_m40 L=4 gm/ID 20: vdsat 0.08 V
Xrt1 st1 vss vss sky130_fd_pr__res_high_po_1p41 l=11.5                                       $ 2.7 kOhm, 40 mV at 15 uA
Xt2 s2 ibias st2 vss sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xrt2 st2 vss vss sky130_fd_pr__res_high_po_1p41 l=11.5

* INPUT PAIR
* Keep L at 2.5 um. At L = 4 um the pair's floating
* capacitance across n1, n2 sits in parallel with the gyrator inductor and raises the
* ladder_ac shape error to 0.43 dB at 2 MHz.
Xm1 a inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=14.1 l=2.5 ad=4.09 as=4.09 pd=28.78 ps=28.78    $ W/L 5.6 at 15 uA, 1.5 times the bias core W/L to leave the tails room at ss_hot
Xm2 b inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=14.1 l=2.5 ad=4.09 as=4.09 pd=28.78 ps=28.78

* DEGENERATION
* Long resistors are written as the straight bars that are drawn, each with its own contact
* head, and the bars are shortened to hold the value.
* The MIM capacitor across Rdeg adds phase lead that cancels the lag of node A, the
* PMOS cascodes and the NMOS mirrors at 1 MHz.
Xrdega s1 rdeg_1 vss sky130_fd_pr__res_high_po_1p41 l=31.4   $ 15 kOhm, gm1*Rdeg/2 near 1
Xrdegb rdeg_1 s2 vss sky130_fd_pr__res_high_po_1p41 l=31.4
Xcdeg s1 s2 sky130_fd_pr__cap_mim_m3_1 w=36.5 l=24   $ 1.8 pF, set on the lag of the extracted core (gm_phase) and the inductor's loss

* LOADS WITH LOCAL COMMON-MODE FEEDBACK
* Every PMOS driven from m, A or B has a source resistor that drops the same voltage, so
* the gain from A to the outputs is close to the ratio Rf/Rsrc over temperature. The loads
* are cascoded so that M4 and M6 see the same VSD.
Xrf1a a fa1 vss sky130_fd_pr__res_high_po_1p41 l=14.95     $ eight sections of 3.75 kOhm, the 15 kOhm from xa to m sets Gm = 25 uS
Xrf1b fa1 fa2 vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf1c fa2 fa3 vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf1d fa3 xa vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf1e xa fa5 vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf1f fa5 fa6 vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf1g fa6 fa7 vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf1h fa7 m vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf2a b fb1 vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf2b fb1 fb2 vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf2c fb2 fb3 vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf2d fb3 xb vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf2e xb fb5 vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf2f fb5 fb6 vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf2g fb6 fb7 vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf2h fb7 m vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xr4 vdd e4 vss sky130_fd_pr__res_high_po_1p41 l=33.3                                         $ 7.7 kOhm, 0.115 V at 15 uA
Xm4 q4 m e4 vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=1 ad=15.66 as=15.66 pd=108.58 ps=108.58   $ tt_27 L=1 gm/ID 13.5: 0.28 uA/um at 15 uA
Xc4 a vbpc q4 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ narrow for a high VSG, which leaves the cascode room for the swing at A at ss_hot
Xr5 vdd e5 vss sky130_fd_pr__res_high_po_1p41 l=33.3
Xm5 q5 m e5 vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=1 ad=15.66 as=15.66 pd=108.58 ps=108.58
Xc5 b vbpc q5 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* RANGE SELECT
* Every output group is eight equal fingers, a unit finger with its own source resistor
* of eight times the group's and a rest of seven fingers on the group's resistor. In the
* 250 kHz range the rest is off and the unit's gate moves from the middle of Rf to A,
* which divides Gm by four and the output noise power by eight. Both gains come from
* resistor ratios, so the ratio of the ranges holds with the output resistance at A.
Xinv1p rb range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ NOT range
Xinv1n rb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xinv2p rr rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26       $ range, buffered
Xinv2n rr rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsan xa rb ga vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ unit gates on the middle of Rf at range = 0
Xsap xa rr ga vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xstan a rr ga vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ on A at range = 1
Xstap a rb ga vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsra xa rb ra vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ rest gates on the middle of Rf at range = 0, wide for less Ron noise on 7/8 of the gates
Xsrap xa rr ra vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xoffa ra rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ rest off at range = 1
Xsbn xb rb gb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsbp xb rr gb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xstbn b rr gb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xstbp b rb gb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsrb xb rb rb_gate vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsrbp xb rr rb_gate vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xoffb rb_gate rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xs7n d7 rb r7 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ not lvt, which would leak off the unit diode at ff and 125 C
Xs7p d7 rr r7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xoff7 r7 rr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs9n d9 rb r9 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xs9p d9 rr r9 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xoff9 r9 rr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS OUTPUTS
* The output branches run at 5.6 uA, since their noise current lands on n1 and n2 through
* Gm2; HD3 at ss_cold sets the floor. M4 to M9 run at gm/ID 13.5 for a low VSDAT, which
* M6 needs at the signal peak at ss_cold. Each rest is seven fingers of the unit's size,
* and each cascode is split the same way so that the unit keeps its VSD in both ranges.
Xu6a vdd u6_1 vss sky130_fd_pr__res_high_po_0p35 l=22.81                                    $ unit: seven bars, 166 kOhm
Xu6b u6_1 u6_2 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu6c u6_2 u6_3 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu6d u6_3 u6_4 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu6e u6_4 u6_5 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu6f u6_5 u6_6 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu6g u6_6 eu6 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xr6a vdd r6_1 vss sky130_fd_pr__res_high_po_0p35 l=22.81                                    $ rest: the same bars two by two, 1/7 of the unit
Xr6b r6_1 e6 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xr6c vdd r6_2 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xr6d r6_2 e6 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xm6 pu6 ga eu6 vdd sky130_fd_pr__pfet_01v8_lvt w=2.53 l=1 ad=0.73 as=0.73 pd=6.14 ps=6.14    $ tt_27 L=1 gm/ID 13.5: 0.28 uA/um at 0.7 uA
Xc6 outp vbpc pu6 vdd sky130_fd_pr__pfet_01v8_lvt w=2.53 l=1 ad=0.73 as=0.73 pd=6.14 ps=6.14
Xm6r p6 ra e6 vdd sky130_fd_pr__pfet_01v8_lvt w=2.53 l=1 m=7 ad=0.73 as=0.73 pd=6.14 ps=6.14
Xc6r outp vbpc p6 vdd sky130_fd_pr__pfet_01v8_lvt w=2.53 l=1 m=7 ad=0.73 as=0.73 pd=6.14 ps=6.14

Xu8a vdd u8_1 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu8b u8_1 u8_2 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu8c u8_2 u8_3 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu8d u8_3 u8_4 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu8e u8_4 u8_5 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu8f u8_5 u8_6 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu8g u8_6 eu8 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xr8a vdd r8_1 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xr8b r8_1 e8 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xr8c vdd r8_2 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xr8d r8_2 e8 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xm8 pu8 gb eu8 vdd sky130_fd_pr__pfet_01v8_lvt w=2.53 l=1 ad=0.73 as=0.73 pd=6.14 ps=6.14
Xc8 outn vbpc pu8 vdd sky130_fd_pr__pfet_01v8_lvt w=2.53 l=1 ad=0.73 as=0.73 pd=6.14 ps=6.14
Xm8r p8 rb_gate e8 vdd sky130_fd_pr__pfet_01v8_lvt w=2.53 l=1 m=7 ad=0.73 as=0.73 pd=6.14 ps=6.14
Xc8r outn vbpc p8 vdd sky130_fd_pr__pfet_01v8_lvt w=2.53 l=1 m=7 ad=0.73 as=0.73 pd=6.14 ps=6.14

* NMOS OUTPUTS, FROM A INTO OUTN
Xu7a vdd u7_1 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu7b u7_1 u7_2 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu7c u7_2 u7_3 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu7d u7_3 u7_4 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu7e u7_4 u7_5 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu7f u7_5 u7_6 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu7g u7_6 eu7 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xr7a vdd r7_1 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xr7b r7_1 e7 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xr7c vdd r7_2 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xr7d r7_2 e7 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xm7 pu7 ga eu7 vdd sky130_fd_pr__pfet_01v8_lvt w=2.53 l=1 ad=0.73 as=0.73 pd=6.14 ps=6.14
Xc7 d7 vbpc pu7 vdd sky130_fd_pr__pfet_01v8_lvt w=2.53 l=1 ad=0.73 as=0.73 pd=6.14 ps=6.14
Xm7r p7 ra e7 vdd sky130_fd_pr__pfet_01v8_lvt w=2.53 l=1 m=7 ad=0.73 as=0.73 pd=6.14 ps=6.14
Xc7r d7 vbpc p7 vdd sky130_fd_pr__pfet_01v8_lvt w=2.53 l=1 m=7 ad=0.73 as=0.73 pd=6.14 ps=6.14
Xk7 d7 vbnc nu7 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08      $ tt_27 L=0.5 gm/ID 18: 0.93 uA/um, low VGS so that vbnc leaves Xbn room
Xk7r d7 vbnc n7 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 m=7 ad=0.22 as=0.22 pd=2.08 ps=2.08
Xd7 nu7 d7 su7 vss sky130_fd_pr__nfet_01v8 w=1.125 l=4 ad=0.33 as=0.33 pd=2.83 ps=2.83       $ tt_27 L=4 gm/ID 12.8: 0.62 uA/um at 0.7 uA
Xd7r n7 r7 sd7 vss sky130_fd_pr__nfet_01v8 w=1.125 l=4 m=7 ad=0.33 as=0.33 pd=2.83 ps=2.83
Xkn outn vbnc xn vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
Xknr outn vbnc xnr vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 m=7 ad=0.22 as=0.22 pd=2.08 ps=2.08
Xsn xn d7 ssn vss sky130_fd_pr__nfet_01v8 w=1.05 l=4 ad=0.30 as=0.30 pd=2.68 ps=2.68           $ 0.93 of the PMOS current
Xsnr xnr r7 ssnr vss sky130_fd_pr__nfet_01v8 w=1.05 l=4 m=7 ad=0.30 as=0.30 pd=2.68 ps=2.68
Xcn xnr cmc scn vss sky130_fd_pr__nfet_01v8 w=2.39 l=8.5 ad=0.69 as=0.69 pd=5.36 ps=5.36      $ the remaining 0.375 uA at 0.16 uA/um, L=8.5 for 20 um2 of gate against flicker noise; on the rest's cascode, so the unit's keeps its density

* NMOS OUTPUTS, FROM B INTO OUTP
Xu9a vdd u9_1 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu9b u9_1 u9_2 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu9c u9_2 u9_3 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu9d u9_3 u9_4 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu9e u9_4 u9_5 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu9f u9_5 u9_6 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xu9g u9_6 eu9 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xr9a vdd r9_1 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xr9b r9_1 e9 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xr9c vdd r9_2 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xr9d r9_2 e9 vss sky130_fd_pr__res_high_po_0p35 l=22.81
Xm9 pu9 gb eu9 vdd sky130_fd_pr__pfet_01v8_lvt w=2.53 l=1 ad=0.73 as=0.73 pd=6.14 ps=6.14
Xc9 d9 vbpc pu9 vdd sky130_fd_pr__pfet_01v8_lvt w=2.53 l=1 ad=0.73 as=0.73 pd=6.14 ps=6.14
Xm9r p9 rb_gate e9 vdd sky130_fd_pr__pfet_01v8_lvt w=2.53 l=1 m=7 ad=0.73 as=0.73 pd=6.14 ps=6.14
Xc9r d9 vbpc p9 vdd sky130_fd_pr__pfet_01v8_lvt w=2.53 l=1 m=7 ad=0.73 as=0.73 pd=6.14 ps=6.14
Xk9 d9 vbnc nu9 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
Xk9r d9 vbnc n9 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 m=7 ad=0.22 as=0.22 pd=2.08 ps=2.08
Xd9 nu9 d9 su9 vss sky130_fd_pr__nfet_01v8 w=1.125 l=4 ad=0.33 as=0.33 pd=2.83 ps=2.83
Xd9r n9 r9 sd9 vss sky130_fd_pr__nfet_01v8 w=1.125 l=4 m=7 ad=0.33 as=0.33 pd=2.83 ps=2.83
Xkp outp vbnc xp vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
Xkpr outp vbnc xpr vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 m=7 ad=0.22 as=0.22 pd=2.08 ps=2.08
Xsp xp d9 ssp vss sky130_fd_pr__nfet_01v8 w=1.05 l=4 ad=0.30 as=0.30 pd=2.68 ps=2.68
Xspr xpr r9 sspr vss sky130_fd_pr__nfet_01v8 w=1.05 l=4 m=7 ad=0.30 as=0.30 pd=2.68 ps=2.68
Xcp xpr cmc scp vss sky130_fd_pr__nfet_01v8 w=2.39 l=8.5 ad=0.69 as=0.69 pd=5.36 ps=5.36

* NMOS SOURCE DEGENERATION
* Every NMOS mirror device drops 0.15 V in its source resistor, which cuts its thermal and
* flicker noise current into the outputs, where Gm2 puts it straight onto n1 and n2. More
* leaves Xc9 and Xbn no room at ss_hot. The unit and rest resistors of a group are the same
* bars, so that their ratio holds over temperature.
Xv7a su7 v7_1 vss sky130_fd_pr__res_high_po_0p35 l=29.12                                    $ unit: 210 kOhm
Xv7b v7_1 v7_2 vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xv7c v7_2 v7_3 vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xv7d v7_3 v7_4 vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xv7e v7_4 v7_5 vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xv7f v7_5 v7_6 vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xv7g v7_6 vss vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xrd7a sd7 rd7_1 vss sky130_fd_pr__res_high_po_0p35 l=29.12                                  $ rest: 30 kOhm, 8/7 of the group's 26 kOhm
Xrd7b rd7_1 vss vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xrd7c sd7 rd7_2 vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xrd7d rd7_2 vss vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xv9a su9 v9_1 vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xv9b v9_1 v9_2 vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xv9c v9_2 v9_3 vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xv9d v9_3 v9_4 vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xv9e v9_4 v9_5 vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xv9f v9_5 v9_6 vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xv9g v9_6 vss vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xrd9a sd9 rd9_1 vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xrd9b rd9_1 vss vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xrd9c sd9 rd9_2 vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xrd9d rd9_2 vss vss sky130_fd_pr__res_high_po_0p35 l=29.12
Xwna ssn wn_1 vss sky130_fd_pr__res_high_po_0p35 l=31.30                                    $ unit: 224 kOhm
Xwnb wn_1 wn_2 vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xwnc wn_2 wn_3 vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xwnd wn_3 wn_4 vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xwne wn_4 wn_5 vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xwnf wn_5 wn_6 vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xwng wn_6 vss vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xrsna ssnr rsn_1 vss sky130_fd_pr__res_high_po_0p35 l=31.30                                 $ rest: 32 kOhm
Xrsnb rsn_1 vss vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xrsnc ssnr rsn_2 vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xrsnd rsn_2 vss vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xwpa ssp wp_1 vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xwpb wp_1 wp_2 vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xwpc wp_2 wp_3 vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xwpd wp_3 wp_4 vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xwpe wp_4 wp_5 vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xwpf wp_5 wp_6 vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xwpg wp_6 vss vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xrspa sspr rsp_1 vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xrspb rsp_1 vss vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xrspc sspr rsp_2 vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xrspd rsp_2 vss vss sky130_fd_pr__res_high_po_0p35 l=31.30
Xrcna scn rcn_1 vss sky130_fd_pr__res_high_po_0p35 l=32.45   $ 0.4 MOhm at 0.375 uA
Xrcnb rcn_1 rcn_2 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcnc rcn_2 rcn_3 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcnd rcn_3 rcn_4 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcne rcn_4 rcn_5 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcnf rcn_5 rcn_6 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcng rcn_6 rcn_7 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcnh rcn_7 rcn_8 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcni rcn_8 rcn_9 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcnj rcn_9 rcn_10 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcnk rcn_10 rcn_11 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcnl rcn_11 vss vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcpa scp rcp_1 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcpb rcp_1 rcp_2 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcpc rcp_2 rcp_3 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcpd rcp_3 rcp_4 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcpe rcp_4 rcp_5 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcpf rcp_5 rcp_6 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcpg rcp_6 rcp_7 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcph rcp_7 rcp_8 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcpi rcp_8 rcp_9 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcpj rcp_9 rcp_10 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcpk rcp_10 rcp_11 vss sky130_fd_pr__res_high_po_0p35 l=32.45
Xrcpl rcp_11 vss vss sky130_fd_pr__res_high_po_0p35 l=32.45

* CASCODE BIAS
Xrbna vdd rbn_1 vss sky130_fd_pr__res_high_po_1p41 l=32.53
Xrbnb rbn_1 rbn_2 vss sky130_fd_pr__res_high_po_1p41 l=32.53
Xrbnc rbn_2 ebn vss sky130_fd_pr__res_high_po_1p41 l=32.53
Xbn vbnc m ebn vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58      $ copy of M4, 5 uA
Xbnt vbnc vbnc z vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 m=7 ad=0.22 as=0.22 pd=2.08 ps=2.08        $ fingers of the NMOS cascodes, at their density
Xbnba z bnb_1 vss sky130_fd_pr__res_high_po_0p35 l=31.2   $ 96 kOhm, I*R follows the NMOS overdrive plus the 0.15 V of degeneration and 40 mV more for the class AB peak
Xbnbb bnb_1 bnb_2 vss sky130_fd_pr__res_high_po_0p35 l=31.2
Xbnbc bnb_2 vss vss sky130_fd_pr__res_high_po_0p35 l=31.2
Xbp vbpc ibias sbp vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrsbp sbp vss vss sky130_fd_pr__res_high_po_1p41 l=34.4                                      $ as Xrnb
Xrbpa vdd rbp_1 vss sky130_fd_pr__res_high_po_1p41 l=22   $ 15.6 kOhm, splits the load headroom between M4 at ss_cold and Xc4 at ss_hot
Xrbpb rbp_1 rbp_2 vss sky130_fd_pr__res_high_po_1p41 l=22
Xrbpc rbp_2 ebp vss sky130_fd_pr__res_high_po_1p41 l=22
Xbpd vbpc vbpc ebp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 0.21 V across M4 and M5 at tt

.ends transconductor
