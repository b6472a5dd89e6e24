* Bench fixture around the pixel
.include ../cells/aeg_pixel.spice
.param vref=0.45
XPIX pad col vref g0 g1 g2 g3 settle_lna settle_vga sel vdd vss aeg_pixel

* electrode, its noiseless leak, and the pad to the bath
* The bath sits at vref, where the culture's reference electrode holds it, and follows vref at power-up.
CE src pad 1p
RE src pad 10T noisy=0
CPB pad bath 0.1p

* vref feed from the chip's reference
RREF vref_in vref 10k

* column line and the column multiplexer's switch
RCOL col col_far 5k
CCOL col_far 0 2p
XMUXN col_far vdd col_out 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUXP col_far 0 col_out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CREAD col_out 0 1p

