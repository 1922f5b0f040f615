.subckt buffer_core inp inn out ibias vdd vss

* BIAS MIRROR
Xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, tt_27 L=2 gm/ID 13: 1.37 uA/um
Xtail1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, 20 uA
Xtail2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail4 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
Xinp first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA, VSB 0.2 tt_27 L=1 gm/ID 20: 0.51 uA/um
Xinn mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS MIRROR
* The source resistors cut the mirror's share of the input noise, because the
* pair alone takes most of the 25 nV/rtHz at ss and 125 C.
Xdiode mirror mirror diode_source vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ tt_27 L=1 gm/ID 12: 0.45 uA/um
Xload first mirror load_source vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrdiode diode_source vdd vss sky130_fd_pr__res_high_po_0p35 l=12 $ 12.9 kOhm, 0.13 V at tt
Xrload load_source vdd vss sky130_fd_pr__res_high_po_0p35 l=12

* OUTPUT STAGE
* Xdrive is drawn at L = 1 so that its VSG keeps Xload out of triode at ff,
* 1.62 V and 125 C, where the lvt threshold is lowest.
Xdrive out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 35 uA, tt_27 L=1 gm/ID 9: 1.17 uA/um
Xsink1 out ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ seven units, 35 uA
Xsink2 out ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink3 out ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink4 out ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink5 out ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink6 out ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink7 out ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MILLER COMPENSATION
Xcc comp out sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF
Xrz first comp vss sky130_fd_pr__res_high_po_0p35 l=9 $ 9.9 kOhm, zero below the output pole

* WIRE LOADS
Cw_first first vss 5f $ 30 um of met1
Cw_mirror mirror vss 5f $ 30 um of met1
Cw_tail tail vss 3f
Cw_out out vss 10f $ 60 um of met2 to the pin
.ends
