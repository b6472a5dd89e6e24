* LNA core as drawn: op-amp, C1, C2, diode string, settle switch and the replica network on the + input
* The op-amp's output (amp) is apart from the feedback node (out), so that a loop bench can break
* the loop between them, and its + input (inp) is apart from vref. inn and the string's inner nodes
* and the replica string's nodes are ports, labelled in the layout, for the wells' junctions of aeg_lna_wells
* and the benches' helpers.
.subckt aeg_lna_core pad amp out inp vref on inn n1 n2 n3 n4 n5 n6 n7 n8 n9 replica r1 r2 r3 r4 r5 r6 r7 r8 r9 vbp vcasn vdd vss
XA inp inn amp vbp vcasn vref vdd vss aeg_ota_lna

* C1/C2 = 200 from one 40 fF unit cell; top plates on the op-amp input
XC1 inn pad sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 mult=200 m=200 $ 8 pF: 8.7 times the electrode path, gain division 0.11
XC2 inn out sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 mult=1 m=1 $ 40 fF sets the gain and, with the string, f1
XS inn n1 n2 n3 n4 n5 n6 n7 n8 n9 out aeg_string_lna
XSW inn out on vref aeg_settle_lna

* replica network on inp
* A copy of the string and its wells, fed from vref, puts the same hot well current on inp as the
* string puts on inn, so the op-amp sees it as common mode. XCR sets how much of it reaches the
* output: 1.16 pF (C1 in series with the pad, plus C2) would cancel all of it, but the copy's noise
* would then equal the string's. Twice that cancels half and adds a quarter of that noise.
* XCX keeps the copy's leakage drop (about 115 mV at 70 C) off inp, since a forward bias on the
* settle switches' junctions there would raise their noise. XSWR holds inp at vref while settling.
XCR inp vref sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 mult=58 m=58 $ 2.3 pF, half of the wells' coupling at 100 Hz and 70 C
XCX inp replica sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 mult=1 m=1 $ 40 fF: with the copy's 1.5 TOhm, a corner near the stage's own 3 Hz at 70 C
XR replica r1 r2 r3 r4 r5 r6 r7 r8 r9 vref aeg_string_lna
XSWR inp vref on vref aeg_settle_lna
.ends aeg_lna_core
