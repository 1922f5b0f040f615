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
Xcdeg s1 s2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 0.98 pF, set on the lag of the extracted core (gm_phase)

* LOADS WITH LOCAL COMMON-MODE FEEDBACK
* Every PMOS driven from m, A or B has a source resistor that drops the same voltage, so
* the gain from A to the outputs is close to the ratio Rf/Rsrc over temperature. The loads
* are cascoded so that M4 and M6 see the same VSD.
Xrf1a a fa1 vss sky130_fd_pr__res_high_po_1p41 l=14.95     $ four sections of 3.75 kOhm, 15 kOhm sets Gm = 25 uS
Xrf1b fa1 fa2 vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf1c fa2 ta vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf1d ta m vss sky130_fd_pr__res_high_po_1p41 l=14.95      $ ta carries a quarter of the signal at A
Xrf2a b fb1 vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf2b fb1 fb2 vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf2c fb2 tb vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xrf2d tb m vss sky130_fd_pr__res_high_po_1p41 l=14.95
Xr4 vdd e4 vss sky130_fd_pr__res_high_po_1p41 l=33.3                                         $ 7.7 kOhm, 0.115 V at 15 uA
Xm4 q4 m e4 vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=1 ad=15.66 as=15.66 pd=108.58 ps=108.58   $ tt_27 L=1 gm/ID 13.5: 0.28 uA/um at 15 uA
Xc4 a vbpc q4 vdd sky130_fd_pr__pfet_01v8_lvt w=34 l=1 ad=9.86 as=9.86 pd=68.58 ps=68.58   $ VSDSAT 0.155 V at ss_hot, for the swing at A near the cutoff
Xr5 vdd e5 vss sky130_fd_pr__res_high_po_1p41 l=33.3
Xm5 q5 m e5 vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=1 ad=15.66 as=15.66 pd=108.58 ps=108.58
Xc5 b vbpc q5 vdd sky130_fd_pr__pfet_01v8_lvt w=34 l=1 ad=9.86 as=9.86 pd=68.58 ps=68.58

* RANGE SELECT
* The output gates take node A (B) in the 1 MHz range and the quarter tap of Rf in the
* 250 kHz range, which divides Gm by four. The gates carry no current, so only Ron
* times the output gate capacitance adds lag (0.1 degree at 1 MHz). A PMOS switch
* across Rf would sit below threshold at ss_cold, where node A is near 0.77 V.
Xinv1p rb range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ NOT range
Xinv1n rb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xinv2p rr rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26       $ range, buffered
Xinv2n rr rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsan a rb ga vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ on at range = 0
Xsap a rr ga vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xstan ta rr ga vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ on at range = 1
Xstap ta rb ga vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsbn b rb gb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsbp b rr gb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xstbn tb rr gb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xstbp tb rb gb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS OUTPUTS
* The output branches run at 5.6 uA, since their noise current lands on n1 and n2 through
* Gm2; HD3 at ss_cold sets the floor. M4 to M9 run at gm/ID 13.5 for a low VSDAT, which
* M6 needs at the signal peak at ss_cold.
Xr6a vdd r6_1 vss sky130_fd_pr__res_high_po_1p41 l=28.76                                         $ 20 kOhm, 0.115 V at 5.6 uA
Xr6b r6_1 r6_2 vss sky130_fd_pr__res_high_po_1p41 l=28.76
Xr6c r6_2 e6 vss sky130_fd_pr__res_high_po_1p41 l=28.76
Xm6 p6 ga e6 vdd sky130_fd_pr__pfet_01v8_lvt w=20.25 l=1 ad=5.87 as=5.87 pd=41.08 ps=41.08    $ tt_27 L=1 gm/ID 13.5: 0.28 uA/um at 5.6 uA
Xc6 outp vbpc p6 vdd sky130_fd_pr__pfet_01v8_lvt w=20.25 l=1 ad=5.87 as=5.87 pd=41.08 ps=41.08    $ as M6, so that the higher vbpc leaves M6 room at ss_cold
Xr8a vdd r8_1 vss sky130_fd_pr__res_high_po_1p41 l=28.76
Xr8b r8_1 r8_2 vss sky130_fd_pr__res_high_po_1p41 l=28.76
Xr8c r8_2 e8 vss sky130_fd_pr__res_high_po_1p41 l=28.76
Xm8 p8 gb e8 vdd sky130_fd_pr__pfet_01v8_lvt w=20.25 l=1 ad=5.87 as=5.87 pd=41.08 ps=41.08
Xc8 outn vbpc p8 vdd sky130_fd_pr__pfet_01v8_lvt w=20.25 l=1 ad=5.87 as=5.87 pd=41.08 ps=41.08

* NMOS OUTPUTS, FROM A INTO OUTN
Xr7a vdd r7_1 vss sky130_fd_pr__res_high_po_1p41 l=28.76
Xr7b r7_1 r7_2 vss sky130_fd_pr__res_high_po_1p41 l=28.76
Xr7c r7_2 e7 vss sky130_fd_pr__res_high_po_1p41 l=28.76
Xm7 p7 ga e7 vdd sky130_fd_pr__pfet_01v8_lvt w=20.25 l=1 ad=5.87 as=5.87 pd=41.08 ps=41.08
Xc7 d7 vbpc p7 vdd sky130_fd_pr__pfet_01v8_lvt w=20.25 l=1 ad=5.87 as=5.87 pd=41.08 ps=41.08
Xk7 d7 vbnc n7 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ tt_27 L=0.5 gm/ID 18: 0.93 uA/um, low VGS so that vbnc leaves Xbn room
Xd7 n7 d7 sd7 vss sky130_fd_pr__nfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58          $ tt_27 L=4 gm/ID 12.8: 0.62 uA/um at 5.6 uA
Xkn outn vbnc xn vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsn xn d7 ssn vss sky130_fd_pr__nfet_01v8 w=8.4 l=4 ad=2.44 as=2.44 pd=17.38 ps=17.38        $ 0.93 of the PMOS current
Xcn xn cmc scn vss sky130_fd_pr__nfet_01v8 w=2.39 l=8.5 ad=0.69 as=0.69 pd=5.36 ps=5.36       $ the remaining 0.375 uA at 0.16 uA/um, L=8.5 for 20 um2 of gate against flicker noise

* NMOS OUTPUTS, FROM B INTO OUTP
Xr9a vdd r9_1 vss sky130_fd_pr__res_high_po_1p41 l=28.76
Xr9b r9_1 r9_2 vss sky130_fd_pr__res_high_po_1p41 l=28.76
Xr9c r9_2 e9 vss sky130_fd_pr__res_high_po_1p41 l=28.76
Xm9 p9 gb e9 vdd sky130_fd_pr__pfet_01v8_lvt w=20.25 l=1 ad=5.87 as=5.87 pd=41.08 ps=41.08
Xc9 d9 vbpc p9 vdd sky130_fd_pr__pfet_01v8_lvt w=20.25 l=1 ad=5.87 as=5.87 pd=41.08 ps=41.08
Xk9 d9 vbnc n9 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xd9 n9 d9 sd9 vss sky130_fd_pr__nfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
Xkp outp vbnc xp vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsp xp d9 ssp vss sky130_fd_pr__nfet_01v8 w=8.4 l=4 ad=2.44 as=2.44 pd=17.38 ps=17.38
Xcp xp cmc scp vss sky130_fd_pr__nfet_01v8 w=2.39 l=8.5 ad=0.69 as=0.69 pd=5.36 ps=5.36

* NMOS SOURCE DEGENERATION
* Every NMOS mirror device drops 0.15 V in its source resistor, which cuts its thermal and
* flicker noise current into the outputs, where Gm2 puts it straight onto n1 and n2.
Xrd7a sd7 rd7_1 vss sky130_fd_pr__res_high_po_1p41 l=27.3   $ 27 kOhm at 5.6 uA, more leaves Xc9 and Xbn no room at ss_hot
Xrd7b rd7_1 rd7_2 vss sky130_fd_pr__res_high_po_1p41 l=27.3
Xrd7c rd7_2 rd7_3 vss sky130_fd_pr__res_high_po_1p41 l=27.3
Xrd7d rd7_3 vss vss sky130_fd_pr__res_high_po_1p41 l=27.3
Xrd9a sd9 rd9_1 vss sky130_fd_pr__res_high_po_1p41 l=27.3
Xrd9b rd9_1 rd9_2 vss sky130_fd_pr__res_high_po_1p41 l=27.3
Xrd9c rd9_2 rd9_3 vss sky130_fd_pr__res_high_po_1p41 l=27.3
Xrd9d rd9_3 vss vss sky130_fd_pr__res_high_po_1p41 l=27.3
Xrsna ssn rsn_1 vss sky130_fd_pr__res_high_po_1p41 l=29.3   $ 28 kOhm at 5.25 uA
Xrsnb rsn_1 rsn_2 vss sky130_fd_pr__res_high_po_1p41 l=29.3
Xrsnc rsn_2 rsn_3 vss sky130_fd_pr__res_high_po_1p41 l=29.3
Xrsnd rsn_3 vss vss sky130_fd_pr__res_high_po_1p41 l=29.3
Xrspa ssp rsp_1 vss sky130_fd_pr__res_high_po_1p41 l=29.3
Xrspb rsp_1 rsp_2 vss sky130_fd_pr__res_high_po_1p41 l=29.3
Xrspc rsp_2 rsp_3 vss sky130_fd_pr__res_high_po_1p41 l=29.3
Xrspd rsp_3 vss vss sky130_fd_pr__res_high_po_1p41 l=29.3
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
Xbnt vbnc vbnc z vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.5 ad=1.57 as=1.57 pd=11.38 ps=11.38        $ at the density of the NMOS cascodes
Xbnba z bnb_1 vss sky130_fd_pr__res_high_po_0p35 l=28.36   $ 87 kOhm, I*R follows the NMOS overdrive plus the 0.15 V of degeneration
Xbnbb bnb_1 bnb_2 vss sky130_fd_pr__res_high_po_0p35 l=28.36
Xbnbc bnb_2 vss vss sky130_fd_pr__res_high_po_0p35 l=28.36
Xbp vbpc ibias sbp vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrsbp sbp vss vss sky130_fd_pr__res_high_po_1p41 l=34.4                                      $ as Xrnb
Xrbpa vdd rbp_1 vss sky130_fd_pr__res_high_po_1p41 l=22   $ 15.6 kOhm, splits the load headroom between M4 at ss_cold and Xc4 at ss_hot
Xrbpb rbp_1 rbp_2 vss sky130_fd_pr__res_high_po_1p41 l=22
Xrbpc rbp_2 ebp vss sky130_fd_pr__res_high_po_1p41 l=22
Xbpd vbpc vbpc ebp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 0.21 V across M4 and M5 at tt

.ends transconductor
