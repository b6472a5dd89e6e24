* LNA core as drawn: op-amp, C1, C2, diode string and settle switch
* The op-amp's output (amp) is apart from the feedback node (out), so that a loop bench can break
* the loop between them, and its + input (inp) is apart from vref. inn and the string's inner nodes
* are ports, labelled in the layout, for the wells' junctions of aeg_lna_wells and the benches' helpers.
.subckt aeg_lna_core pad amp out inp vref on inn n1 n2 n3 n4 n5 n6 n7 n8 n9 vbp vcasn vdd vss
XA inp inn amp vbp vcasn vdd vss aeg_ota_lna

* C1/C2 = 200 from one 40 fF unit cell; top plates on the op-amp input
XC1 inn pad sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 mult=200 m=200 $ 8 pF: 8.7 times the electrode path, gain division 0.11
XC2 inn out sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 mult=1 m=1 $ 40 fF sets the gain and, with the string, f1
XS inn n1 n2 n3 n4 n5 n6 n7 n8 n9 out aeg_string_lna
XSW inn out on vref aeg_settle_lna
.ends aeg_lna_core
