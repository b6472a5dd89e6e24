* startup: the pixel's bias from a supply ramp of 10 us, then of 1 ms

.param tramp=10u
.include fixture.spice
.include controls.spice

* supply, reference and bath ramp together
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VSS vss 0 0
VREF vref_in 0 pwl(0 0 {tramp} {vref})
VBATH bath 0 pwl(0 0 {tramp} {vref})
VS src bath 0

* one more bias unit on the pixel's vbp, whose current is measured
xunit unit xpix.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunit unit 0 0

* The extracted bias renames its devices, so the injector's current into ngate is read from a copy
* whose source a follower holds at ngate.
XCOPY vdd xpix.vbp sensed vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
VSENSE sensed copied 0
EGATE copied 0 xpix.xb.ngate 0 1

.control
save i(vunit) v(xpix.vcasn) i(vsense)

* fast ramp, timed from its start
tran 0.1u 300u 0 0.2u
let final = 0
meas tran final avg i(vunit) from=280u to=300u
let injector = i(vsense)
meas tran injected avg injector from=280u to=300u
let outside = abs(i(vunit) - final) gt 0.05 * abs(final)
let settle_us = 1e6 * vecmax(outside * time)
if abs(final) lt 50n
  let settle_us = 1e6
end
print settle_us
let bias_na = 1e9 * final
print bias_na
let injector_pct = 100 * abs(injected) / abs(final)
print injector_pct
meas tran vcasn_v avg v(xpix.vcasn) from=280u to=300u

* slow ramp, timed from its end
* The bias cannot carry its final current before the supply is near its final value, so this run is timed from the end of the ramp.
alterparam tramp=1m
reset
tran 0.5u 1.3m 0 0.5u
let final = 0
meas tran final avg i(vunit) from=1.28m to=1.3m
let outside = abs(i(vunit) - final) gt 0.05 * abs(final)
let slow_settle_from_start_us = 1e6 * vecmax(outside * time)
let ramp_end_us = 1000
let settle_us = slow_settle_from_start_us - ramp_end_us
if settle_us lt 0
  let settle_us = 0
end
if abs(final) lt 50n
  let settle_us = 1e6
end
print settle_us
print slow_settle_from_start_us
.endc

.end
