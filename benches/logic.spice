* pixel_config in Icarus through d_cosim, with a kit inverter on every control

.subckt pixel_logic clk rst_n wr a0 a1 d0 d1 d2 d3 d4 g0 g1 g2 g3 settle_lna settle_vga vdd vss

* Inputs to logic levels
* We give the bridge one threshold, because a level between in_low and in_high reads as X,
* and Icarus counts 0 to X and X to 1 as two rising clock edges.
ain [%vd(clk vss) %vd(rst_n vss) %vd(wr vss) %vd(a1 vss) %vd(a0 vss) %vd(d4 vss) %vd(d3 vss) %vd(d2 vss) %vd(d1 vss)
+ %vd(d0 vss)] [dclk drst_n dwr da1 da0 dd4 dd3 dd2 dd1 dd0] pixel_logic_in
.model pixel_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* Register and sequencer
* Ports go in declaration order, inputs then outputs, each vector MSB first.
* Every output is taken inverted, so the kit inverter below restores its sense.
adut [dclk drst_n dwr da1 da0 dd4 dd3 dd2 dd1 dd0] [~dg3 ~dg2 ~dg1 ~dg0 ~dlna ~dvga] pixel_logic_cosim
.model pixel_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pixel_config.vvp"]

* Flop outputs
* The high level is the corner's {vdd}, not the vdd node, so during a supply ramp the inverter
* input sits above its own rail. Its gates take that without harm.
aout [dg3 dg2 dg1 dg0 dlna dvga] [%vd(ng3 vss) %vd(ng2 vss) %vd(ng1 vss) %vd(ng0 vss) %vd(nlna vss) %vd(nvga vss)]
+ pixel_logic_out
.model pixel_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* Drivers
xg3 ng3 vss vss vdd vdd g3 sky130_fd_sc_hd__inv_1
xg2 ng2 vss vss vdd vdd g2 sky130_fd_sc_hd__inv_1
xg1 ng1 vss vss vdd vdd g1 sky130_fd_sc_hd__inv_1
xg0 ng0 vss vss vdd vdd g0 sky130_fd_sc_hd__inv_1
xlna nlna vss vss vdd vdd settle_lna sky130_fd_sc_hd__inv_1
xvga nvga vss vss vdd vdd settle_vga sky130_fd_sc_hd__inv_1

.ends pixel_logic
