* buffer_gain: follower gain at 100 Hz from in to out, at vref, into the select switch and column line
.include ../cells/aeg_bias.spice
.include ../cells/aeg_select.spice

VDD vdd 0 {vdd}
VSS vss 0 0

* bias from the channel's own bias block
XB vdd vss vbp vcasn aeg_bias

* follower and select switch, selected through a kit inverter
XF in out vbp vdd vss aeg_buffer
XS out col sel vdd vss aeg_select
XISE sel_n vss vss vdd vdd sel sky130_fd_sc_hd__inv_1
VSE sel_n 0 0

* input at the VGA output's DC level (vref)
VIN drive 0 dc 0.45 ac 1
RIN drive in 10k

* column line and the column multiplexer's switch, as in fixture.spice
RCOL col col_far 5k
CCOL col_far 0 2p
XMUXN col_far vdd col_out 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUXP col_far 0 col_out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CREAD col_out 0 1p

.control
op
let out_dc_v = v(out)
let source_vsd_v = v(vdd) - v(out)
print out_dc_v source_vsd_v

ac dec 20 10 1k
let gain = vm(out)/vm(in)
meas ac gain_vv find gain at=100
print gain_vv
.endc
.end
