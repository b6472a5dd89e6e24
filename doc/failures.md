# Design failures

Each note gives what failed, why, and what was changed. All runs were plain ngspice 45 on the schematic.

## Operating point of the strings below about 50 C

At 0 and 27 C the DC operating point of the chain did not converge with gmin = 1e-20.
ngspice went through dynamic and true gmin stepping and source stepping, then either gave up or returned a point with the LNA input near -1 V.
A bare ten-pair string between two 0.45 V sources failed the same way at 0 C, while two and three pairs converged, and larger gmin (up to 1e-16) did not help.
A diode pair conducts about 1e-15 S at 0 C and 6e-14 S at 27 C, and every pfet diode brings BSIM4's body-resistance network of 50 Ohm with it, so the matrix spans 13 decades and double-precision Newton steps on the string nodes wander by millivolts.
Loosening reltol to 1e-2 made it converge to a point that was off by several millivolts.

The small-signal benches (chain_ac, chain_noise, chain_psrr, chain_thd, the loop benches) now include `benches/dc_helpers.spice`, one resistor across each diode pair that exists for the operating point only.
Its `ac=1e30` removes it from AC analyses and its `noisy=0` from noise analyses, and `tce=9` makes it about 0.1 TOhm at 0 C, 1 TOhm at 27 C and 45 TOhm at 70 C, where the pairs need no help and the helpers must not carry the leakage that sets the hot offset.
chain_thd's transient starts from that operating point, so there the helpers stay in circuit: they move its 100 Hz response by well under 1 % and leave the distortion alone.
The transient benches that start from a supply ramp (power, settle, function) need no helpers.
A consequence is that the stage offsets printed at tt are smaller than the real ones, which take seconds to build up at 27 C.

## A phantom current in vref

The first transient from an operating point jumped in its first 15 us: the LNA output fell from 0.46 to 0.24 V and the VGA clipped.
At the operating point the vref feed carried 0.6 uA, 6 mV across its 10 kOhm, although no device on vref carried more than femtoamperes.
The culprit was the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` subcircuit for the settle switch's p-well, whose model card gives its diode a series resistance of 9e-10 Ohm.
The p-well and deep n-well junctions are now plain diodes of the kit's parasitic models (`pw2dn_noresistor` and `ps2dn`), placed beside each switch in `aeg_lna` and `aeg_vga`, since the sign-off netlister turns a diode inside a listed leaf cell into a subcircuit call.

## The function bench's run time

The first function bench, a 500 kHz pulse clock into d_cosim and the whole pixel, ran 0.1 ms in 120 s, so 10 ms would have taken over three hours.
XSPICE lowers trtol to 1 whenever an A device is present, and every clock edge restarts the pixel's time step.
`set xtrtol=7` in the simulator's start-up file keeps ngspice's usual truncation tolerance, which cut it to 30 s for 0.1 ms.
A sine clock had no breakpoints but was undersampled, and a clock made inside the Verilog was slower still, since d_cosim stops ngspice at each of its events.
The bench now runs the sequencer from a 50 kHz clock with a tenth of its cycle counts (`build/rtl/pixel_config_bench.vvp`), which keeps the settle times of 1 ms and 0.5 ms with a tenth of the clock edges.
A whole 10 ms run takes about 20 s at tt. The product's counts at 500 kHz are checked by the logic bench.

## The follower's current

The follower's source was one pfet of w = 12, l = 4 at vbp, meant as six 250 nA units. It carried 0.85 uA.
The bias defines its unit as a w = 2 device, and narrow pfets carry more current per micron, so a wide device is not a multiple of the unit.
The source is now six repeated w = 2 units, as in the op-amps.

## Offsets of the hot strings

The plan allowed 60 mV of LNA offset and 50 mV of VGA offset at 70 C.
With the wells drawn here (0.84 by 2.8 um with a tap, 2.4 um2 and 7.2 um of edge) each well leaks about 15 fA at 70 C, mostly through its perimeter, which is twice the figure the plan used.
Ten pairs give the LNA a lower corner near 2.5 Hz hot, and the VGA's fourteen pairs about 2 Hz.
With thin-oxide settle switches the LNA sat 115 mV and the VGA 219 mV above vref at ff_hot; with the thick-oxide LNA switch of the next note they sit 78 and 157 mV above it, and 111 and 212 mV at ss_cold and 70 C.
Fewer pairs raise the lower corner past what two stages in series may have, so the offsets were accepted and are held by the project's rows lna_offset_hot (130 mV) and vga_offset_hot (250 mV).
They matter only hot, where the follower's Vgs is small, so the output swing still fits.
The price is case R2-5 of the design review: the LNA drifts by that offset after its release.

## Noise of the LNA's settle switch

With the LNA's settle switch a minimum nfet_01v8, chain_noise gave 52.8 uVrms at ff_hot against 50, and 38.3 uVrms of it came from the switches' junctions on the op-amp inputs.
A junction on the LNA input refers to the source through the electrode's 0.87 pF of series coupling, whatever the string, so its noise falls only with its saturation current.
Three attempts on the string did not move the total: ten pairs gave 52.8 uVrms, eight pairs 53.2 and thirteen pairs 52.9, because fewer pairs make the string noisier and more pairs add wells.
A thick-oxide nfet_g5v0d10v5 of the same geometry saturates at 16 fA at 70 C against 71 fA, and with it the chain gives 41.4 uVrms.
Its on-resistance is 22 kOhm at ss_cold, and the LNA keeps 72 degrees of margin with it closed.

## A thick-oxide switch on the VGA distorts

The same thick-oxide switch on the VGA raised the THD at ff_hot from 0.19 to 0.82 %, almost all second harmonic, with the output drifting upward during the tone.
The VGA output swings 0.25 V below vref, which is the switch's p-well, and on those troughs the switch conducted from the VGA's input.
Returning the VGA's switch alone to nfet_01v8 brought the THD back to 0.19 %, so the two stages now have their own switch cells.

## Measuring a single pair

ngspice's default abstol of 1e-12 A lets Newton stop while femtoampere currents are still wrong.
A made-up diode of 1e-15 A read 0.73 fA instead of 27 fA at +100 mV.
The pair bench sets abstol to 1e-22 in its measurement lines. The chain's offsets did not change with it.

## Bias block

A plain PTAT beta multiplier would move about +0.3 %/K and follow the resistor's corners directly.
The loop now puts most of a diode's Vgs across the 2.3 MOhm res_high_po, so the current falls about 9 % from 0 to 70 C, which offsets the resistor's corners.
A pfet_01v8 diode sits at 0.55 V at ss, 0 C, below what the wide device's drain needs, so the loop mirror is pfet_01v8_lvt.
At w = 2, l = 4 that mirror's mismatch gave a 6.6 % spread of the output current over 20 samples; at w = 8, l = 16 it is 1.7 %.

## Op-amp compensation and noise

With plain Miller compensation to the first stage's output, the LNA loop kept 88 degrees with the settle switch open but only 8 degrees with it closed, where the input network loads the output through the switch.
The compensation capacitor now returns to the nfet cascode's source.
At l = 4 the nfet mirror's flicker noise was the largest part of the LNA op-amp's noise (15 uVrms at its input); two l = 20 devices in series a side bring it to 2.8 uVrms.

## A cascode on the bias output

The vss rejection at ff_hot is 40.6 dB, with 0.6 dB to spare; the op-amps' tail current follows vbp, which moves with the supplies through the output conductance of the nfet that sets it.
A cascode on that nfet, gated by vcasn, raised the vdd rejection by about 10 dB at every corner, but lowered the vss rejection to 43.3 dB at tt and 39.5 dB at ff_hot (chain_psrr), so it was taken out again.

## LNA core layout: taps within 15 um

Magic's full rules (LU.2 and LU.3) want every diffusion within 15 um of a tap of the other type, which the KLayout deck does not check.
The first drawn core had taps only at the ends of each row, so the middle of the 35 um input-pair rows and the whole folded-cascode row failed.
Every row now has a tap column at each end and between its groups, joined by a tap strip under the row.
The load mirror's fingers went from 15 to 7.5 um for the same reason, in four rows of four fingers, and the compensation capacitor now lies over them.

## LNA core layout: the diodes' poly contacts

The string's diodes first had their poly contact 0.21 um from the p+ diffusion.
Magic asks for 0.235 um (licon.9 with psdm.5a), so the contact heads were moved out, and the wells stay 0.84 by 2.77 um.

## LNA core layout: metal4 over the MIM units

With one metal4 plane over the C1 and C2 units, Magic's C-only extraction gave 0.63 pF from inn to pad on top of C1's 8 pF.
Magic counts metal4 over a MIM's bottom plate as wiring capacitance, although the capm plate at the metal4's own potential lies between them.
The top plates are now reached by one 0.34 um metal4 line a row and one spine column, and the bottom plates are joined down the columns and across two rows only, so the two networks cross in few places.
The extraction then gives 0.17 pF from inn to pad.
The vref shield moved from metal1 to local interconnect at the same time, which lowered the pad's capacitance to vref from 0.30 to 0.18 pF.

## The channel did not record for seconds after power-up

The first sequencer released the LNA 1 ms after reset and the VGA 0.5 ms later.
The strings' inner wells start at 0 V and charge through the diodes, and each stage then drifts to its rest offset, so the VGA multiplied the LNA's drift and sat at a rail: the column came within 50 mV of its final level after 0.3 s at 70 C, 28 s at 27 C and more than 60 s at 0 C.
A settle request and a gain write did the same on a smaller scale, since each erases a stage's rest offset, which returns through the string (about 100 mV for the LNA at 70 C, with a time constant near 50 ms).
No fixed count suits both 0 and 70 C, so `pixel_config` now keeps both switches closed from reset to the controller's first settle request and takes three hold lengths from the controller: the LNA hold, the rebuild hold that keeps settle_vga high after settle_lna falls, and the write hold.
With the 70 C holds (2^13 cycles at power-up, 2^16 rebuild, 2^9 write) the settle bench records 0.23 s after power-up, 0.22 s after a request and 0.09 s after a write at the hot corners, and the column never moves further from its final level than the VGA's own offset (0.21 V).
The time after a write is the VGA's own offset returning, which no hold shortens.

## The function bench read half the gain at fs_hot

At fs_hot the function bench read 120.9 V/V, because the wells were still charging during the tone and held the VGA at its lower rail.
The bench now presets the wells to vref, their level with the switches closed, and writes short holds through the logic before its writes of 0000 and 1111. It reads 279.8 V/V at fs_hot.

## LNA core layout: Miller coupling of out onto the pad

With the core's first extraction in the chain, the gain at tt fell from 255 to 217.5 V/V (chain_ac).
C2 sat in the middle of C1's array, so its bottom plate on out lay beside C1's plates on the pad, and out's metal2 left the array under a whole column of them: Magic gave 5.34 fF from out to pad.
The LNA output swings 200 times the pad, inverted, so that coupling loaded the pad like a 1.07 pF capacitor and divided the electrode's signal by 13 % more.
C2 now sits at the top edge of the array with the eight dummy units around it, and out leaves on metal2 through the gap beside it and the dummy ring, so it passes no C1 plate.
The extraction gives 0.0015 fF from out to pad, and chain_ac reads 245.3 V/V at tt.

## LNA core layout: the input's coupling to the substrate and to vdd

The same extraction gave 7.84 fF from inn to vss and 1.64 fF from inn to vdd, and chain_psrr at fs_hot read 33.6 dB of vss rejection and 45.9 dB of vdd rejection.
Magic sends the fringe field of a wire's edge to the substrate even over a wide shield, unless metal of the same level lies within its 8 um halo on that side, so a shield below is not enough.
Splitting inn into labelled pieces showed where the coupling sat: 3.6 fF under the upper input pair's gate bus, which ran outside the pair's n-well next to the cascode's vdd bus, 2.9 fF at the top-plate spine of the array, which had no neighbour on its left, and 1 fF under the input's route from the string and switch, which crossed the switch's vdd ring.
The top plates are now a metal4 mesh, with a line in every row and every column gap and the dummy ring's metal4 closed around it.
The input's exit and trunk run between vref lines, the upper pair's inn bus lies between its cs and inp buses over the pair's well, which now reaches 1 um past the gate buses, and the local interconnect shield continues under the route to the string and switch.
The switch's ring tap moved to the top of the ring, so the shield passes under the ring's lower side.
The extraction now gives 1.23 fF from inn to vss, of which about 0.2 fF is the end well of the string, and 0.105 fF from inn to vdd.
chain_psrr at fs_hot reads 37.4 dB of vss rejection and 50.5 dB of vdd rejection.

## The LNA settle switch's off channel at sf and 70 C

With the five locked corners, chain_ac gave a lower band edge of 5.23 Hz at sf_hot against 5 Hz, while every other hot corner stayed near 3 Hz.
The LNA rested only 36 mV above vref there instead of about 100 mV, because the thick-oxide switch across C2 (w = 0.42, l = 0.5) still conducted about 0.9 pS with its gate at 0 V, a second pseudo-resistor beside the 1.5 TOhm string.
The kit's thick-oxide nfet has its lowest threshold at sf, and its off current falls steeply with length.
At l = 2 the band edge came to 3.11 Hz, but the LNA loop with the switch closed (about 90 kOhm) kept only 52.8 degrees at fs_hot.
At l = 1 it is 3.14 Hz at sf_hot with 63.2 degrees (chain_ac and lna_loop, schematic), so the switch is now l = 1.
The channel still conducts more when little voltage sits across it: the lower band edge at 70 C rests on the LNA's own rest offset of about 90 to 115 mV, and it is higher during the rebuild after a settle request.

## vss rejection at fs_hot

The schematic first gave 39.84 dB at fs_hot.
Moving the input node's estimated 2 fF from the substrate to the vref shield, where the drawn route lies, gave 41.76 dB, and the string-only bench `string_vss` puts 7.5 fF of equivalent vss coupling on the input at fs_hot from the hot wells alone (3.9 fF at tt).
Its end well on the input alone is worth 3 dB, and halving every well's perimeter would give the same, which a minimum pfet diode in a minimum well cannot reach.
The drawn core's extraction then added its own couplings (see the two layout notes above), and the margin was gone.
The op-amp's + input is now fed from a replica of the string's well network: a copy of the string from vref, coupled onto the + input by one 40 fF unit, with 58 units (2.3 pF) from the + input to vref.
The copy puts the wells' vss current on the + input as common mode, and at twice the input node's own 1.16 pF it cancels half of the coupling while adding a quarter of the string's noise power.
A direct connection of the copy to the + input held both inputs 44 mV below vref at fs_hot through its leakage drop, which forward-biased the settle switches' junctions and raised the noise to 53 to 68 uVrms, hence the coupling unit.
The pfet cascodes' gates moved from the + input to their own node on vref, because their capacitance to nodes that follow vss brought the rejection down to 21 dB once the + input was no longer held hard.
On the schematic the replica gives 45.9 dB at fs_hot, with 41.2 uVrms of noise (chain_psrr and chain_noise, no wire loads).

## LNA core layout: the replica network's rules of the MIM layer

The replica network's first drawing failed DRC in both decks.
The vref plate under the + input's route along the top came 0.5 um from XCX's capm, where Magic wants 1.34 um of any unrelated metal3 (capm.11), and the + input's via stack down to the upper pair's bus stood 0.37 um from XCR's bottom plate, where KLayout wants 1.2 um (capm.2b_a).
The plate now starts 1.5 um from XCX, and the stack sits 2 um inside the end of the pair's inp bus.
`signoff run signoff/lna_core.toml --only drc,lvs` then passes with zero errors in both decks.

## LNA core layout: the + input's coupling to vdd

With the replica drawn, the extraction gave 1.87 fF from inp to vdd and 7.09 fF from inp to vss.
The upper pair's inp bus had become the row's top bus, 0.6 um from the cascode row's vdd bus, and the edges of XCR's metal4 plane lay over the second switch's ring and its vdd route with nothing of their own level beside them.
A vref line on metal2 now runs between the inp bus and the cascode row, and XCR's vref plate reaches 1 um past the plane on every side.
The extraction then gives 0.54 fF from inp to vdd and 6.06 fF from inp to vss, and chain_psrr at fs_hot reads 47.1 dB of vss rejection and 59.9 dB of vdd rejection.

## LNA core layout: the strings' coupling to the substrate

Each inner node of the string carried 0.77 to 0.81 fF to vss, against 0.28 fF for the area term of its well.
The rest came from the jumpers on metal1 and the poly heads between the wells, which lie over bare substrate with no metal of their own level nearby.
Each string now has vref lines on metal1 above and below it, and between every two wells a local interconnect strip tied to those lines runs under the jumpers, with a metal1 stub on it between the jumpers.
The replica string is drawn exactly as the main string, 4.4 um above it, and shares the vref line between them.
The extraction now gives 0.53 fF to vss on n2 to n8 and 0.54 fF on r2 to r8, and 0.93 fF to vref on both.
chain_psrr at fs_hot reads 47.5 dB of vss rejection and 59.9 dB of vdd rejection, chain_ac 246.1 V/V at tt, and core_loop 59.9 degrees at fs_hot, all with this extraction.

## The time to record after power-up with the replica network

The settle row record_after_power_up (0.3 s or less at the hot corners) was met at 0.23 s before the replica network, and reads 0.323 to 0.327 s with it (signoff run, extracted core).
The bench presets the wells to vref, their level with the settle switches closed, but no switch shorts the replica string: its far node, on the coupling unit, rests about 100 mV below vref at 70 C and only moves there after release, and the coupling unit puts a fifty-eighth of that on the + input, which the LNA and VGA multiply.
Three power-up holds were tried at ff_hot with `signoff sim signoff/aegnode.toml settle --corner ff_hot --at power_hold=N`: 2^14, 2^15 and 2^16 cycles gave 0.326, 0.328 and 0.356 s, so a longer hold does not help while the + input is held during it.
The rebuild hold does not help either: with the settle bench's ground at vref, rebuild holds of 2^15 and 2^17 cycles gave 0.332 and 0.363 s at the worst hot corner, against 0.328 s with 2^16, because the VGA's own offset then returns after its release in about 80 ms whatever the hold.
Not fixed. A third switch that shorts the replica string's far node to vref while settling would remove the drift, but its junction there would sit forward-biased by the rest offset once open; the row stays in `signoff/pending`.

## The closed VGA loop rang in long-step runs

The release-at-a-crest run steps at 160 us so that a 20 s record at 27 C stays within minutes.
With ngspice's trapezoidal rule the closed VGA loop then rang without decaying, which lifted the LNA output by 3 mV while settle_vga was high and moved the stored offset from 0.276 to 0.215 V at sf_hot.
The release and rebuild benches use `.option method=gear`, with which a step four times finer moved the stored offset by 1.5 %.
The settle bench keeps the trapezoidal rule: rerun with gear at sf_hot, its write record moved from 0.095 to 0.089 s and its power-up and request records barely moved.
The same runs showed that `meas avg` snaps its limits to time points and read a 0.25 V tone's mean 5 mV off, so those benches take period means as `meas integ` over the span.

## The LNA's rest level at 0 C

In `make settle-cold` the LNA output rose from vref to 0.70 V within 30 s of its release and stayed there for over an hour, with the + input at 0.4496 V.
At that level the junction currents that BSIM4 reports put about 0.5 fA down the string into the op-amp's input, no device took it out again, and still the output did not move, so the charge was being lost by the simulator.
Each pfet diode ties its well to BSIM4's 50 Ohm body network and about 800 Ohm of source and drain resistance, while the well reaches the rest of the circuit only through some 1e-14 S, and ngspice then solves the well's potential to about 1e-4 of its distance from ground.
At 0.45 V that is some 70 uV a step, and the error is biased, so it acts like a leakage current far above the real ones at 0 C.
One diode pair charging 3 fF shows it alone: near 0.45 V the floating node stops 0.5 to 4 mV short, near 0 V it settles to within 1e-15 V, and with the body and source/drain resistances raised to 1 MOhm it settles at 0.45 V too.
Moving the whole settle bench by a constant voltage, which changes nothing physical, moved the LNA's rest to 0.80 V with the wells 0.9 V from ground and to 0.4504 V with them at ground.
Neither ngspice's current or voltage tolerance, nor bypass, gear or a step ten times shorter, removed it, and current tolerances below 1e-18 A stopped the run at the release.

The settle bench now takes vref as the simulator's ground, ramps vss to -vref, and reads every level against vss, with its own copy of the fixture whose column load sits on vss.
Its records also run to the end of the holds, because the channel does not record while a switch is closed; before, a record shorter than its hold could read 0.
At ss_cold the LNA now rests at 0.4504 V on the extracted core and 0.4553 V on the schematic, within 1 mV with abstol 1e-12 or 1e-18, gear or a ten times shorter step.
The other benches keep the ground at vss and were not checked for this error. Most are small-signal benches, whose cold operating point the helpers set, or transients of milliseconds; release_crest runs 20 s windows at 27 C.

## Extracted diodes with no source area

Magic gives each string node's joined diffusion to one of its diodes and writes as=0 ps=0 on the other, and ngspice's BSIM4 4.5, which the kit's models select, then gives that junction a fixed 1e-14 A of saturation current at any temperature.
Nine of the twenty diodes in each string carry it, so at 0 C six of the ten extracted pairs conduct about 700 times more than drawn, and the cold drop sat in the other four.
With those devices given as=1e-6 by hand in a copy of the extracted netlist, the extracted core follows the schematic at 0 C, and at ff_hot the power-up record reads 0.345 s instead of 0.327 s and the request record 0.215 s instead of 0.210 s.
This stays open in `signoff/pending`, because the netlist is the sign-off extraction; the schematic's figures stand beside the extracted ones in `README.md`.

## The select switch at ss_cold

Once the select switch was drawn and held to its own row (a pole above 10 MHz on the column's 2 pF, so at most 7.9 kOhm), the standard-threshold pair read 79.6 kOhm at ss_cold.
At 1.7 V and 0 C, with the follower's output near 0.85 to 0.95 V, body effect leaves both devices at the edge of conduction, and four times the width still gave 33 kOhm.
The follower's output also reaches from about 0.27 to 1.24 V, not the 0.9 to 1.5 V that the switch was first sized for, so its bench now sweeps 0.25 to 1.5 V.
The switch is now an nfet_01v8_lvt (w=1 l=0.15) and a pfet_01v8_lvt (w=4 l=0.35, the lvt pfet's shortest length), 4.8 kOhm at worst.
A deselected lvt switch leaks more onto a shared column than the standard pair did; one pixel is on the column in every bench, so that leakage has not been simulated.

## The bias layout's shared tap

The vbp unit row sits against the lvt mirror's last tap, and both rows drew that tap's contact column, at 4 and 2 um heights with different contact pitches.
Their licons and mcons overlapped below the minimum spacing (KLayout licon.2 and ct.2, Magic mcon.2).
The second row now leaves its first tap to the row on its left.

## The startup bench on the drawn bias

`benches/startup.sp` read the injector's current as a device's drain current, and Magic renames the devices of an extracted block, so every run on the drawn bias stopped with no such vector.
The bench now reads it from a copy of the injector whose source a follower holds at the bias's ngate.

## The pixel's register in the flow

The pixel's own logic is about 500 um2 of cells, and the platform's power grid, with metal4 and metal5 straps at a 27 um pitch, found no room in a core 25 um wide (PDN-0185).
Both logic blocks now take a grid of their own, with metal1 rails and metal4 straps at a 10.9 um pitch and no metal5, so that the pixel's own wiring can use metal5 over them.

## VGA core layout

The kit's inverter cells came out five times too large, because gdstk copies a cell's coordinates as they are and the kit's file uses 1 nm database units against the script's 5 nm. The script's library now takes the kit file's units.
Magic keeps a MIM unit 1.34 um from metal3 of another net, which the KLayout deck does not check, and the dummies' ties and the plates' drops between units of different nets gave 48 errors. Each tie now faces a unit of its own net, and C2' leaves through two ring units whose plates are both on out.
The transmission gates' poly contacts sat 0.195 um from p+ diffusion, where Magic wants 0.235 um, and the gate rows moved up 0.04 um.
In the first LVS the switch strip's vref and settle_on lines reached their trunks without via1, so the op-amp's vref gates and the switch's body made a net of their own and the switch's gate floated.

## The VGA string in the extraction

The extraction writes as=0 on 13 of the 28 diodes of the VGA string, as it does on the LNA's (see "Extracted diodes with no source area"), so the hot string conducts too much.
With the VGA core drawn, the VGA's offset at 70 C falls from 218.5 to 132 mV and the lower band edge at sf_hot rises from 3.36 to 4.02 Hz, under the 5 Hz limit but with 0.98 Hz of margin against 1.63 Hz before.
A copy of the extraction with the schematic's junction sizes put back gives 3.08 Hz and 218.5 mV, so the drawn wiring is not the cause; the row stays met on the extraction, and the tool's part is in `signoff/pending`.
The project's time to record after power-up moves the same way: 0.268 s at fs_hot on the sign-off's extraction, where it was 0.328 s at ff_hot before the VGA core was drawn, and 0.326 s at ff_hot (0.325 s at fs_hot) on a copy of the extraction with the VGA string's junctions mended by hand (`signoff sim` of the settle bench on that copy). The row passes in the sign-off, so it has left `signoff/pending`, but the channel as drawn still records about 26 ms later than the project's 0.3 s after power-up; the three holds tried before stand.

## The pixel's area

The project's row pixel_area holds the whole drawn pixel, with its register, to the original site's 15,876 um2.
First attempt: the blocks assembled around the LNA core as it was drawn, 35,101 um2 (218.1 by 160.9 um, `signoff run signoff/channel.toml`).
The register, the LNA's settle inverters and the select switch fit in a pocket of the LNA core's box, and the rest adds a 37 um column; the LNA core's own 29,100 um2 is the cause, because its C1 array, replica array and compensation capacitor lie beside its op-amp.
Second attempt, a compact LNA core, drawn but not yet assembled or landed: the op-amp rows in a strip at the bottom, both strings and both switches under the array's ring with a metal2 vref plane over them, C1's units joined into one plate over the local-interconnect shield with no circuit under C1's interior, and the replica capacitor and Cc over the op-amp, with the ports on metal4 pads at the edge.
The core alone came to 113.1 by 138.9 um (15,709 um2, against 29,100), passing its own configuration (DRC, LVS, core_pm 61.7 degrees at fs_hot, the string_wells_merged fault caught) in scratch runs; with the other blocks beside it the pixel would still be over 15,876 um2.
Its first draw put 8.97 fF from the op-amp's input to vss (vss rejection 44.0 dB at fs_hot), because Magic sends a metal edge's fringe to the substrate unless metal of the same layer lies beside it; metal4 neighbours for every line and vref guards brought that to 2.8 fF and the rejection to 46.9 dB, under the 47.5 dB held before.
A metal1 strip of the + input over bare substrate, sized to give the + input a matching share of that coupling, brought it to 48.0 dB; it is tuned to Magic's fringe model and has not been reviewed, so this attempt is not in the committed design.
The capm layer of the LNA alone needs about 9,300 um2 (273 array units, the replica capacitor and Cc), and nothing may lie under C1's interior without adding capacitance to the pad (an m2 shield adds about 65 aF/um2, about 0.6 uVrms of input noise per 1,000 um2), so the LNA core cannot come near 9,000 um2 with these capacitors.

## Assembling the pixel

Via pads first landed 0.6 to 1.0 um from the VGA's MIM units, where Magic wants 1.34 um (capm.11); the channel between the follower and the VGA core was widened and the vias moved.
Extensions of the register's pins, drawn 0.4 um wide against its 0.3 um pins, came within 0.3 um of the register's own metal3; they now keep the pins' width.
The LNA's settle drive first ran 2.1 um beside the replica array's metal4 plane, the + input, and put 2.13 fF on it; it now runs in the gap beside the bias, with 1.10 fF.
Magic's full rules marked licon.8a twice in each of the flow's clkdlybuf4s15 hold buffers in the register, at a 0.01 um poly jog beside the cell's input contact, so the flow no longer uses that cell.

## Settle records at 27 and 0 C on the drawn junctions

The 27 and 0 C times to record were first taken from the settle bench on the sign-off's extraction, whose string diodes with no junction area charge the wells far too fast when cold (see "Extracted diodes with no source area").
The records now run on the schematic (`make settle-long`, `make settle-cold`), and the bench adds a 1 mV, 100 Hz tone at the VGA output's largest distance from vref after power-up.
At ss_cold the 0 C holds then in the datasheet (2^28 cycles each) did not hold.
The replica string's middle well was still 15.0 mV below vref when the LNA's switch opened, and its drift reached the + input after release.
The VGA output moved 0.115 V after its own release, and the column came within 50 mV only 2208.7 s after reset release, where the datasheet said 1074 s, and 930.8 s after a request, where it said 537 s.
The tone still read 0.128 % THD and 224.6 V/V there (`signoff sim benches/settle_cold.toml settle --at power_hold=28`).
A power-up hold of 2^29 cycles leaves that well 5.2 mV below vref, and the column then stays within 26 mV of its final level once the switches open, so the time to record is the holds, 1610.6 s.
Holds of 2^29 and 2^29 and of 2^30 and 2^28 also recorded at the end of their holds (2147.5 and 2684.4 s), so 2^29 and 2^28 is the shortest of the three (`signoff sim signoff/aegnode.toml settle --corner ss_cold --schematic` with those holds, `well_start=0`, `power_window=4000`, `window=20` and `longest_step=0.01`).
A copy of the extraction with every string diode's source junction set to its drawn 0.1218 um2 and 1.42 um (made by hand and run through a scratch configuration, neither committed) also records at 1610.6 s with the new holds, with the column within 32 mV, and the tone reads 0.122 % and 216.8 V/V there.

At 27 C the holds (2^25 and 2^22 cycles) are borne out at tt, at tt at 1.7 V and at ss, 1.7 V, 27 C: the column is within 50 mV once the switches open, the VGA moves at most 45 mV, and the tone reads 0.15 to 0.19 % THD.
A 27 C record at ss, 1.7 V with the VGA 0.43 V from vref and 3 to 6 % THD had been expected from the same cause.
It did not appear on the schematic, on the mended copy of the extraction (0.125 % THD at ss, 1.7 V, 27 C and 0.163 % at tt), or with the longest step anywhere from 4 ms to 0.5 s, so the 27 C holds stand.

The 0 C records depend on the time step.
With the bench's default longest step, a 30,000th of the run, the 2^28-cycle holds read 1258 s with a 2400 s window and 2095 s with longer windows after it, and the VGA's excursion 0.09 and 0.26 V.
Fixed longest steps of 20, 10 and 5 ms gave 1785, 2171 and 1852 s and 0.12, 0.10 and 0.13 V (the 10 ms run with a 4000 s window), and reltol 1e-4 at 20 ms gave 1747 s and 0.11 V. The 20 and 5 ms and the reltol runs were ngspice runs of the deck that `signoff sim` wrote, with its step edited by hand before the bench took `longest_step`.
The records therefore take a 10 ms longest step (`longest_step`), and with the 2^29-cycle hold the record is the holds at 5, 10 and 20 ms alike.
At 27 C longest steps from 4 ms to 0.5 s moved the VGA's excursion by 0.5 mV.
