* select_on: on resistance of the select switch over the follower's output levels

VDD vdd 0 {vdd}
VSS vss 0 0

* switch selected through a kit inverter
XS in col sel vdd vss aeg_select
XISE sel_n vss vss vdd vdd sel sky130_fd_sc_hd__inv_1
VSE sel_n 0 0

* level on in, 1 uA through the switch from the column side
VIN in 0 0.9
ITEST 0 col 1u

* column line and the column multiplexer's switch, as in fixture.spice
RCOL col col_far 5k
CCOL col_far 0 2p
XMUXN col_far vdd col_out 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUXP col_far 0 col_out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CREAD col_out 0 1p

.control
* The follower's output is the VGA's 0.2 to 0.8 V plus its |Vgs|, which the drawn follower holds between
* 0.07 V (fs_hot) and 0.44 V (ss_cold), so the sweep starts at 0.25 V and runs on to 1.5 V.
dc vin 0.25 1.5 0.01
let ron = (v(col) - v(in))/1u
let level = v(in)

* the largest and the level where it falls
let n = length(ron)
let i = 0
let ron_max = 0
let worst_level_v = 0
while i < n
  if ron[i] > ron_max
    let ron_max = ron[i]
    let worst_level_v = level[i]
  end
  let i = i + 1
end
let ron_kohm = ron_max/1000
print ron_kohm worst_level_v
.endc
.end
