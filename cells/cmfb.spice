.subckt cmfb cp cn vcm cmc cmr ibias bias_on vdd vss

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
* Each load is four fingers of the unit that the large-signal path copies.
Xp1a d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08   $ tt_27 L=2 gm/ID 11: 0.29 uA/um at 5 uA
Xp1b d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xp1c d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xp1d d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xp2a d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xp2b d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xp2c d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xp2d d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08

* OUTPUT
* The fixed sink takes most of the mirrored current, so the diode at cmc runs near 0.4 uA
* and the loop gain is high for the current spent in the cmc devices.
Xp3a cmc d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xp3b cmc d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xp3c cmc d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xp3d cmc d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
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

* LARGE-SIGNAL PATH ON CP AND CN
* One finger of d1 is compared with fixed sinks. Inside the window each
* comparison node sits within 0.1 V of its rail, so the switches it drives
* pass only leakage at the operating point.
Xhigh_copy high d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08     $ a finger of Xp1, 1.25 uA at balance
Xhigh_ref high ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 1.85 uA: high rises once d1 carries 7.4 of the 10 uA
Xlow_copy low_b d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xlow_refa low_b ibias low_ref vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ two in series and a fraction, about 1.1 uA: low_b falls once d1 carries less than 4.2 uA
Xlow_refb low_ref ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlow_refc low_b ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=2.0 ps=2.0

* Sinks for a common mode above the window
Xsink_p sink_sp ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58      $ 12 uA
Xsink_n sink_sn ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xsink_p_switch cp high sink_sp vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ standard VT and L = 1 for picoamperes near VGS = 0
Xsink_n_switch cn high sink_sn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sources for a common mode below the window, five fingers of d2 each
Xsource_pa source_sp d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08   $ d2 carries 5.8 uA at the edge of the window and up to 10 uA beyond it, so 7 to 12.5 uA
Xsource_pb source_sp d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xsource_pc source_sp d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xsource_pd source_sp d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xsource_pe source_sp d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xsource_na source_sn d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xsource_nb source_sn d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xsource_nc source_sn d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xsource_nd source_sn d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xsource_ne source_sn d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xsource_p_switch cp low_b source_sp vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_n_switch cn low_b source_sn vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CMR DRIVE
* When cmc and cmr are more than about 10 mV apart, either comparison node
* charges hold, and hold switches on a unity follower from cmc into cmr. Hold
* then decays for a few microseconds, so the follower leaves cmr within its own
* offset of cmc rather than at the edge of the window.
Xdet_taila det_s ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1.8 uA, L = 8 fingers at half the current of the others
Xdet_tailb det_s ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdet1 det_d1 cmc det_s vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ weak inversion, gm/ID near 22, for a narrow window
Xdet2 det_d2 cmr det_s vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdet_p1 det_d1 det_d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xdet_p2 det_d2 det_d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xcmc_high_copy cmc_high det_d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xcmc_high_refa cmc_high ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1.1 fingers: trips once one side carries 56% of the tail, near 10 mV
Xcmc_high_refb cmc_high ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=2.0 ps=2.0
Xcmr_high_copy cmr_high det_d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08
Xcmr_high_refa cmr_high ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmr_high_refb cmr_high ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=2.0 ps=2.0

* Hold, charged through either source follower and emptied slowly
Xcharge_cmc vdd cmc_high hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcharge_cmr vdd cmr_high hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhold hold vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF
Xhold_sink hold ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ about 0.1 uA

* Follower, on while hold is up
Xfollow_taila follow_s ibias follow_t vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 3.7 uA, about 1 V/us into cmr
Xfollow_tailb follow_s ibias follow_t vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfollow_switch follow_t hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ below the tail, so hold needs only about 0.6 V
Xfollow1 follow_d1 cmc follow_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfollow2 cmr cmr follow_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The mirror is standard VT, because an lvt one passes up to 9 nA into cmr at 125 C while the
* follower is off. Its diode then has no VSD, while Xfollow_p2 keeps the full VSD to cmr.
Xfollow_p1 follow_d1 follow_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08   $ VSG 1.27 V at ss_cold, still 0.13 V of VDS for Xfollow1
Xfollow_p2 cmr follow_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.25 l=2 ad=1.23 as=1.23 pd=9.08 ps=9.08

* PRECHARGE
* Until the bias reports bias_on, cp, cn and the sense node mid are held at vcm
* and cmr at cmc. mid is held too, or the slow RC of the sense resistors leaves
* the loop a false common mode after release. lvt switches, since standard VT
* ones barely conduct at 0.9 V at 1.62 V and -40 C.
Xbias_off_p bias_off bias_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xbias_off_n bias_off bias_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpre_cp_n cp bias_off vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpre_cp_p cp bias_on vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpre_cn_n cn bias_off vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpre_cn_p cn bias_on vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpre_mid_n mid bias_off vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpre_mid_p mid bias_on vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xpre_cmr_n cmr bias_off cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpre_cmr_p cmr bias_on cmc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
Cw_mid mid vss 3f      $ 30 um of met1
Cw_d1 d1 vss 3f
Cw_cmc cmc vss 5f      $ 50 um of met1 inside the cell
Cw_high high vss 4f    $ 40 um of met1 to the sink switches
Cw_low_b low_b vss 4f
Cw_hold hold vss 3f

.ends cmfb
