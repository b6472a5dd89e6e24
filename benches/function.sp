* function: the whole pixel with its logic from a supply ramp, its holds, a settle request, writes of 0000 and 1111, then a 1 mV, 1 kHz tone
.include fixture.spice
.include logic.spice

* supply, reference and bath ramp together; the bath follows vref
VDD vdd 0 pwl(0 0 10u {vdd})
VSS vss 0 0
VREF vref_in 0 pwl(0 0 10u {vref})
VBATH bath 0 pwl(0 0 10u {vref})
VS src bath sin(0 1m 1k 3m)

* Wells charged
* At power-up the strings' inner wells charge from 0 V through the diodes, which takes minutes at 0 C
* with the switches closed, far beyond this run. We preset them to vref, their closed-switch level, so
* the bench writes a power-up hold of a millisecond instead of the controller's minutes. The LNA's
* input node is left to the op-amp, since a preset there while the bath is still at 0 V would leave its
* charge on C1 (see benches/settle.sp).
* The replica string gets the same preset, although no switch shorts it (see benches/settle.sp).
.ic v(xpix.xl.xst.n1)={vref} v(xpix.xl.xst.n2)={vref} v(xpix.xl.xst.n3)={vref}
.ic v(xpix.xl.xst.n4)={vref} v(xpix.xl.xst.n5)={vref} v(xpix.xl.xst.n6)={vref}
.ic v(xpix.xl.xst.n7)={vref} v(xpix.xl.xst.n8)={vref} v(xpix.xl.xst.n9)={vref}
.ic v(xpix.xl.xst.replica)={vref} v(xpix.xl.xst.r1)={vref} v(xpix.xl.xst.r2)={vref} v(xpix.xl.xst.r3)={vref}
.ic v(xpix.xl.xst.r4)={vref} v(xpix.xl.xst.r5)={vref} v(xpix.xl.xst.r6)={vref}
.ic v(xpix.xl.xst.r7)={vref} v(xpix.xl.xst.r8)={vref} v(xpix.xl.xst.r9)={vref}
.ic v(xpix.xv.xst.inn)={vref}
.ic v(xpix.xv.xst.n1)={vref} v(xpix.xv.xst.n2)={vref} v(xpix.xv.xst.n3)={vref}
.ic v(xpix.xv.xst.n4)={vref} v(xpix.xv.xst.n5)={vref} v(xpix.xv.xst.n6)={vref}
.ic v(xpix.xv.xst.n7)={vref} v(xpix.xv.xst.n8)={vref} v(xpix.xv.xst.n9)={vref}
.ic v(xpix.xv.xst.n10)={vref} v(xpix.xv.xst.n11)={vref} v(xpix.xv.xst.n12)={vref}
.ic v(xpix.xv.xst.n13)={vref}

* configuration port
* The sequencer runs from a 50 kHz clock, a tenth of the array's, to save the pixel a time step at
* every edge, so each hold lasts 2^N times 20 us. The logic bench checks the product at 500 kHz.
XLOGIC clk rst_n wr a0 a1 d0 d1 d2 d3 d4 g0 g1 g2 g3 settle_lna settle_vga vdd vss pixel_logic
VCLK clk_run 0 pulse(0 {vdd} 30u 20n 20n 9.98u 20u)
VGATE clk_on 0 pwl(0 1 2.7m 1 2.701m 0)
BCLK clk_gate 0 v = v(clk_run)*v(clk_on)
RCLK clk_gate clk 1k
CCLK clk 0 10f
VRST rst_n 0 pwl(0 0 50u 0 50.01u {vdd})

* Writes, each high across one rising edge
* 0.11 ms LNA hold 2^5 (0.64 ms), 0.13 ms rebuild hold 2^5, 0.15 ms write hold 2^4 (0.32 ms),
* 0.17 ms settle request with code 1111, 1.63 ms code 0000, 2.13 ms code 1111
.param t1=0.1m t2=0.12m t3=0.14m t4=0.16m t5=1.62m t6=2.12m
VWR wr 0 pwl(0 0 {t1} 0 {t1+0.1u} {vdd} {t1+20u} {vdd} {t1+20.1u} 0 {t2} 0 {t2+0.1u} {vdd} {t2+20u} {vdd} {t2+20.1u} 0
+ {t3} 0 {t3+0.1u} {vdd} {t3+20u} {vdd} {t3+20.1u} 0 {t4} 0 {t4+0.1u} {vdd} {t4+20u} {vdd} {t4+20.1u} 0
+ {t5} 0 {t5+0.1u} {vdd} {t5+20u} {vdd} {t5+20.1u} 0 {t6} 0 {t6+0.1u} {vdd} {t6+20u} {vdd} {t6+20.1u} 0)
VA0 a0 0 pwl(0 0 {t1} 0 {t1+0.1u} {vdd} {t2} {vdd} {t2+0.1u} 0 {t3} 0 {t3+0.1u} {vdd} {t4} {vdd} {t4+0.1u} 0)
VA1 a1 0 pwl(0 0 {t2} 0 {t2+0.1u} {vdd} {t4} {vdd} {t4+0.1u} 0)
VD0 d0 0 pwl(0 0 {t1} 0 {t1+0.1u} {vdd} {t3} {vdd} {t3+0.1u} 0 {t4} 0 {t4+0.1u} {vdd} {t5} {vdd} {t5+0.1u} 0 {t6} 0 {t6+0.1u} {vdd})
VD1 d1 0 pwl(0 0 {t4} 0 {t4+0.1u} {vdd} {t5} {vdd} {t5+0.1u} 0 {t6} 0 {t6+0.1u} {vdd})
VD2 d2 0 pwl(0 0 {t1} 0 {t1+0.1u} {vdd} {t5} {vdd} {t5+0.1u} 0 {t6} 0 {t6+0.1u} {vdd})
VD3 d3 0 pwl(0 0 {t4} 0 {t4+0.1u} {vdd} {t5} {vdd} {t5+0.1u} 0 {t6} 0 {t6+0.1u} {vdd})
VD4 d4 0 pwl(0 0 {t4} 0 {t4+0.1u} {vdd} {t4+20.1u} {vdd} {t4+20.2u} 0)
XISE 0 vss vss vdd vdd sel sky130_fd_sc_hd__inv_1

.control
tran 1u 10m 0 10u uic

* check that the sequence ran: both settle lines low and the code back at 1111 before the tone
meas tran settle_vga_end_v find v(settle_vga) at=2.9m
meas tran gain_bit3_v find v(g3) at=2.9m

* six whole periods; a line through the window's ends takes out the stages' drift
meas tran start_v find v(col_out) at=3.95m
meas tran end_v find v(col_out) at=9.95m
let detrended = v(col_out) - start_v - (end_v - start_v)*(time - 3.95m)/6m
let w = 2*pi*1k
let in_phase = detrended*sin(w*(time - 3m))
let quadrature = detrended*cos(w*(time - 3m))
meas tran a1 integ in_phase from=3.95m to=9.95m
meas tran b1 integ quadrature from=3.95m to=9.95m
let gain_vv = sqrt(a1^2 + b1^2)/3m/1m
print gain_vv
.endc
.end
