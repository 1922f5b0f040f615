.subckt buffer_core inp inn out ibias vdd vss

* BIAS
Xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, tt_27 L=2 gm/ID 13: 1.37 uA/um
Xtail1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, 20 uA
Xtail2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail4 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpsink pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit each for the PMOS gates
Xcsink pcasc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ tt_27 L=4 gm/ID 6: 0.70 uA/um, low gm for quiet sources
Xpcd pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA/um, gm/ID 3.6 at tt, 90 to 130 mV of margin on Xfold_p and Xfold_n

* The bias current carries supply ripple at 1 to 2 MHz, which Xsource would
* put on out. Xrfilt and the gate capacitance of the PMOS sources low-pass it.
Xrfilt pbias pgate vss sky130_fd_pr__res_high_po_0p35 l=93 $ 100 kOhm, about 2 pF of gates to vdd

* INPUT PAIR
Xinp fold_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA, VSB 0.2 tt_27 L=1 gm/ID 20: 0.51 uA/um
Xinn fold_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* FOLDED CASCODE
* The pair folds into an NMOS mirror, so first is referred to vss like the
* source of Xdrive. The Miller capacitor then ties out to a quiet node, where
* a PMOS second stage would tie it to a gate that has to follow vdd.
Xfold_p fold_p pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ 15 uA, three times Xpdiode
Xfold_n fold_n pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4 ad=6.09 as=6.09 pd=42.58 ps=42.58
Xcas_p first pcasc fold_p vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 5 uA, tt_27 L=1 gm/ID 12: 0.45 uA/um
Xcas_n mirror pcasc fold_n vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58

* NMOS MIRROR
* lvt devices with a 54 mV source drop keep the mirror node low enough for
* Xcas_n at ff, 1.62 V and 125 C, and the drop cuts the mirror's noise.
Xmdiode mirror mirror mdiode_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, gm/ID 9 at tt
Xmout first mirror mout_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrmdiode mdiode_source vss vss sky130_fd_pr__res_high_po_0p35 l=10 $ 10.8 kOhm
Xrmout mout_source vss vss sky130_fd_pr__res_high_po_0p35 l=10

* OUTPUT STAGE
Xdrive out first vss vss sky130_fd_pr__nfet_01v8_lvt w=7.4 l=1 ad=2.15 as=2.15 pd=15.38 ps=15.38 $ 35 uA, tt_27 L=1 gm/ID 10: 4.75 uA/um
Xsource out pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=49 l=4 ad=14.21 as=14.21 pd=98.58 ps=98.58 $ seven times Xpdiode, 35 uA

* MILLER COMPENSATION
Xcc comp out sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF
Xrz first comp vss sky130_fd_pr__res_high_po_0p35 l=9 $ 9.9 kOhm, zero below the output pole

* WIRE LOADS
Cw_first first vss 5f $ 30 um of met1
Cw_mirror mirror vss 5f $ 30 um of met1
Cw_fold_p fold_p vss 5f $ 30 um of met1
Cw_fold_n fold_n vss 5f $ 30 um of met1
Cw_pgate pgate vss 10f $ 60 um of met1 along the PMOS row
Cw_tail tail vss 3f
Cw_out out vss 10f $ 60 um of met2 to the pin
.ends
