* bias_startup: the bias block alone with the pixel's loads on vbp and vcasn, from a supply ramp of 10 us, then of 1 ms

.param tramp=10u vref=0.45
XB vdd vss vbp vcasn aeg_bias
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VSS vss 0 0

* Every load device is sized as in its cell. Its other terminals are held at their levels in the
* running pixel and ramp with the supply, so that each gate sees the charge that it takes there.
VTAIL drains 0 pwl(0 0 {tramp} {vdd/2})
VOUT outs 0 pwl(0 0 {tramp} {vref})
VFOLLOW follow 0 pwl(0 0 {tramp} {vref+0.4})
VMIRROR mirror 0 pwl(0 0 {tramp} 0.2)
VFOLD fold 0 pwl(0 0 {tramp} 0.6)

* LNA op-amp: eight tail units, the tail cascode and two second-stage units
XLT1 ltail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLT2 ltail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLT3 ltail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLT4 ltail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLT5 ltail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLT6 ltail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLT7 ltail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLT8 ltail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC drains vbp ltail vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XLL1 outs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLL2 outs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VGA op-amp: two tail units, the tail cascode and two second-stage units
XVT1 vtail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVT2 vtail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVC drains vbp vtail vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVL1 outs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVL2 outs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower: six units
XFS1 follow vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS2 follow vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS3 follow vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS4 follow vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS5 follow vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS6 follow vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nfet cascodes on vcasn, LNA pair and VGA pair
XLNP fold vcasn mirror vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XLNN fold vcasn mirror vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XVNP fold vcasn mirror vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XVNN fold vcasn mirror vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* the pixel's wiring estimate on vbp
CWVBP vbp vss 20f

* one more unit, whose current is the bias
XUNIT unit vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VUNIT unit 0 0

* The extracted netlist renames the devices, so the injector's current into ngate is read from a copy
* whose source a follower holds at ngate. Once the loop runs the copy carries only its junctions' leakage.
XCOPY vdd vbp sensed vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
VSENSE sensed copied 0
EGATE copied 0 xb.ngate 0 1

.control
save i(vunit) i(vsense) v(vcasn)

* 10 us ramp, timed from its start
tran 0.1u 300u 0 0.2u
let final = 0
meas tran final avg i(vunit) from=280u to=300u
let injected = 0
meas tran injected avg i(vsense) from=280u to=300u
let outside = abs(i(vunit) - final) gt 0.05 * abs(final)
let settle_us = 1e6 * vecmax(outside * time)
if abs(final) lt 50n
  let settle_us = 1e6
end
print settle_us
let bias_na = 1e9 * abs(final)
print bias_na
let injector_pct = 100 * abs(injected) / abs(final)
print injector_pct
let injector_peak_na = 1e9 * vecmax(i(vsense))
print injector_peak_na
meas tran vcasn_v avg v(vcasn) from=280u to=300u

* 1 ms ramp, timed from its end, since the bias cannot reach its final current before the supply does
alterparam tramp=1m
reset
tran 0.5u 1.3m 0 0.5u
let final = 0
meas tran final avg i(vunit) from=1.28m to=1.3m
let outside = abs(i(vunit) - final) gt 0.05 * abs(final)
let slow_from_start_us = 1e6 * vecmax(outside * time)
let slow_settle_us = slow_from_start_us - 1000
if slow_settle_us lt 0
  let slow_settle_us = 0
end
if abs(final) lt 50n
  let slow_settle_us = 1e6
end
print slow_settle_us
print slow_from_start_us
.endc

.end
