.subckt buffer_core inp inn out ibias enable vdd vss

* BIAS
Xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, tt_27 L=2 gm/ID 13: 1.37 uA/um
Xtail1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five units, 25 uA for the noise budget
Xtail2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail4 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpsink pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit each for the PMOS gates
Xcsink pcasc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ tt_27 L=4 gm/ID 6: 0.70 uA/um, low gm for quiet sources
Xpcd pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA/um, gm/ID 3.6 at tt, 95 to 130 mV of margin on Xfold_p and Xfold_n

* The bias current carries supply ripple at 1 to 2 MHz, which Xsource would
* put on out. Xrfilt and the gate capacitance of the PMOS sources low-pass it.
Xrfilt pbias pgate vss sky130_fd_pr__res_high_po_0p35 l=93 $ 100 kOhm, about 4.5 pF of gates to vdd

* INPUT PAIR
Xinp fold_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 12.5 uA, VSB 0.2 tt_27 L=1 gm/ID 22: 0.21 uA/um
Xinn fold_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* FOLDED CASCODE
* The pair folds into an NMOS mirror, so first is referred to vss like the
* source of Xdrive. The Miller capacitor then ties out to a quiet node, where
* a PMOS second stage would tie it to a gate that has to follow vdd.
* Each fold source carries more than the whole tail, so neither cascode cuts
* off when a sampling kick steers the pair fully.
Xfold_p fold_p pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=4 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ 30 uA, six times Xpdiode
Xfold_n fold_n pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=4 ad=12.18 as=12.18 pd=84.58 ps=84.58
Xcas_p first pcasc fold_p vdd sky130_fd_pr__pfet_01v8_lvt w=39 l=1 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ 17.5 uA, tt_27 L=1 gm/ID 12: 0.45 uA/um
Xcas_n mirror pcasc fold_n vdd sky130_fd_pr__pfet_01v8_lvt w=39 l=1 ad=11.31 as=11.31 pd=78.58 ps=78.58

* NMOS MIRROR
* lvt devices with an 88 mV source drop keep the mirror node low enough for
* Xcas_n at ff, 1.62 V and 125 C, and the drop cuts the mirror's noise. L=2
* keeps the mirror pole well above the loop bandwidth, where L=4 left a slow
* doublet in the settling after a sampling kick.
Xmdiode mirror mirror mdiode_source vss sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 17.5 uA, tt_27 L=2 gm/ID 9.7: 2.5 uA/um
Xmout first mirror mout_source vss sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xrmdiode mdiode_source vss vss sky130_fd_pr__res_high_po_0p35 l=4 $ 5.0 kOhm
Xrmout mout_source vss vss sky130_fd_pr__res_high_po_0p35 l=4

* OUTPUT STAGE
* After a kick to 0 V the pair steers the whole tail current out of first,
* which the Miller capacitor draws from out. Only the Xsource current less the
* tail current then lifts out, so Xsource sets the slew in that direction.
Xdrive out first vss vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ 80 uA, 2.4 uA/um, low VGS shortens the climb of first after a kick
Xsource out pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=4 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 16 times Xpdiode, 80 uA for the ss_cold kick

* MILLER COMPENSATION
Xcc comp out sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75 $ 1.6 pF
Xrz first comp vss sky130_fd_pr__res_high_po_0p35 l=2.25 $ 3.2 kOhm, zero near the output pole

* POWER-DOWN
* With enable low both output devices are held off, so out is left to the
* load. The switches sit on pgate and first, each with well under 1 fF of
* junction, and leave the Miller loop and the folding nodes alone.
Xen_p enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standard VT and L=0.5 for low leakage, drives only gates
Xen_n enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_source pgate enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_drive first enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOADS
Cw_first first vss 5f $ 30 um of met1
Cw_mirror mirror vss 5f $ 30 um of met1
Cw_fold_p fold_p vss 5f $ 30 um of met1
Cw_fold_n fold_n vss 5f $ 30 um of met1
Cw_pgate pgate vss 10f $ 60 um of met1 along the PMOS row
Cw_tail tail vss 3f
Cw_out out vss 10f $ 60 um of met2 to the pin
.ends
