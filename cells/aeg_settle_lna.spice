* LNA settle switch: thick-oxide nfet in its own p-well over deep n-well
.subckt aeg_settle_lna a b on vref
* Side a is the op-amp input. The p-well sits at vref (its junctions to the deep n-well
* and the substrate are placed beside each instance), so the junction on a has no bias
* at any temperature and the switch adds no leakage to the string.
* The off channel sits across the 1.5 TOhm string, so the device is long.
* A thick-oxide nfet: its n+ junction saturates at 16 fA at 70 C against 71 fA for an
* nfet_01v8 of the same geometry, and that junction's 2q(If + Ir) was the largest noise
* source of the chain when hot.
XM1 b on a vref sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=1: off at sf and 70 C it conducts a few percent of the string, where l=0.5 conducted 0.9 pS; l=2 left the closed loop 53 degrees
.ends aeg_settle_lna
