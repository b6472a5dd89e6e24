* OTA_L: two-stage op-amp of the LNA
.subckt aeg_ota_lna inp inn out vbp vcasn vcasp vdd vss

* tail: eight bias units under a cascode
* The units are repeated w=2 devices, since one w=16 pfet at the same gate carries only 0.56 of
* eight units (narrow-width effect). The cascode's gate is vbp, which follows vdd, so the units
* keep their source-drain voltage when vdd moves. A change of tail current moves cs, and the
* pair's gate capacitance couples that into inn.
XMtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit, 250 nA: 125 nA/um at L=4 (tt 27C table), gm/ID 13.2; 2 uA in all
XMtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMtail1
XMtail3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMtail1
XMtail4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMtail1
XMtail5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMtail1
XMtail6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMtail1
XMtail7 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMtail1
XMtail8 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMtail1
XMtcas cs vbp tail vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 25 nA/um at L=0.5 (tt 27C table): |Vgs| 0.85 V, leaves the units 0.18 V at ss_cold

* input pair, in its own n-well tied to cs
* 150 um2 a side is the smallest total noise we found: a larger pair lowers its own flicker
* noise but its gate capacitance raises the noise gain of every other source and couples the
* tail's current noise into inn.
XMinp1 dp inp cs cs sky130_fd_pr__pfet_01v8 w=75 l=0.5 nf=1 ad=21.75 as=21.75 pd=150.6 ps=150.6 $ 3.3 nA/um at L=0.5 (tt 27C table): gm/ID 20.8, Cgg 1.22 fF/um, 0.37 pF a side
XMinp2 dp inp cs cs sky130_fd_pr__pfet_01v8 w=75 l=0.5 nf=1 ad=21.75 as=21.75 pd=150.6 ps=150.6 $ as XMinp1
XMinp3 dp inp cs cs sky130_fd_pr__pfet_01v8 w=75 l=0.5 nf=1 ad=21.75 as=21.75 pd=150.6 ps=150.6 $ as XMinp1
XMinp4 dp inp cs cs sky130_fd_pr__pfet_01v8 w=75 l=0.5 nf=1 ad=21.75 as=21.75 pd=150.6 ps=150.6 $ as XMinp1
XMinn1 dn inn cs cs sky130_fd_pr__pfet_01v8 w=75 l=0.5 nf=1 ad=21.75 as=21.75 pd=150.6 ps=150.6 $ as XMinp1
XMinn2 dn inn cs cs sky130_fd_pr__pfet_01v8 w=75 l=0.5 nf=1 ad=21.75 as=21.75 pd=150.6 ps=150.6 $ as XMinp1
XMinn3 dn inn cs cs sky130_fd_pr__pfet_01v8 w=75 l=0.5 nf=1 ad=21.75 as=21.75 pd=150.6 ps=150.6 $ as XMinp1
XMinn4 dn inn cs cs sky130_fd_pr__pfet_01v8 w=75 l=0.5 nf=1 ad=21.75 as=21.75 pd=150.6 ps=150.6 $ as XMinp1

* pfet cascodes, gates on vcasp (vref), bodies on cs
* The gates stay off inp, which the replica network drives. Their capacitance to first and mirror,
* which follow vss, brought vss rejection at fs_hot down to 21 dB with a replica on inp.
* They keep the pair's drains off the nfet side, which follows vss. The inn device's drain then
* moves 3e-3 of vss at tt and 6e-3 at ff_hot, and the op-amp's whole vss path equals about
* 0.3 fF from vss into inn.
XMpcp first vcasp dp cs sky130_fd_pr__pfet_01v8_lvt w=60 l=6 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 17 nA/um between the L=4 and L=8 rows (pfet_01v8_lvt tt 27C sweep): gm/ID 16, gm/gds 220 to 480; lvt so the pair keeps 0.17 V at ss_cold
XMpcn mirror vcasp dn cs sky130_fd_pr__pfet_01v8_lvt w=60 l=6 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ as XMpcp

* nfet cascodes
XMncp first vcasn sp vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 17 nA/um at L=1 (tt 27C table): gm/ID 24.5, Vgs 0.47 V; wide so the mirror keeps 0.09 V at vcasn 0.62 V and ss_cold
XMncn mirror vcasn sn vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ as XMncp

* load mirror, two l=20 devices in series a side
* At l=4 the mirror's flicker noise was the largest part of the op-amp's noise (15 uVrms at inn).
* l=20 is the model's longest, so two in series make the l=40 that brings it to 2.8 uVrms a side.
XMmirp1 sp mirror sp1 vss sky130_fd_pr__nfet_01v8 w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 33 nA/um at l=40 in all, weak inversion like the L=8 row (tt 27C table, gm/ID 22); Vgs 0.62 V
XMmirp2 sp1 mirror vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as XMmirp1
XMmirn1 sn mirror sn1 vss sky130_fd_pr__nfet_01v8 w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as XMmirp1
XMmirn2 sn1 mirror vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as XMmirp1

* second stage
XMcs out first vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 100 nA/um at L=1 (tt 27C table): gm/ID 22.8, Vgs 0.54 V
XMload1 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit, 0.5 uA with XMload2
XMload2 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMload1

* compensation
* Cc returns to the nfet cascode's source, so its current reaches first through the cascode.
* Returned to first (plain Miller) it left a second pole near the unity-gain frequency once the
* settle switch closes and the input network loads out: 8 degrees of margin.
XCc out sp sky130_fd_pr__cap_mim_m3_1 w=56 l=56 $ 6.3 pF: gm1/Cc 0.5 MHz; loop 14 kHz open, 75 degrees closed, 63 if the switch were 100 kOhm
.ends aeg_ota_lna
