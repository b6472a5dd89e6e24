# Aegnode datasheet

Aegnode records the membrane potential of one cell through a 1 pF nanoelectrode and drives it, amplified about 250 times, onto a column line.
The electrode's double-layer capacitance couples the signal onto the pad, C1 (8 pF) carries it into a capacitive-feedback LNA, and a 4-bit variable-gain stage and a pfet source follower follow.
Both stages set their gain with capacitor ratios and their lower band edge with a pseudo-resistor: a string of anti-parallel pfet diodes across the feedback capacitor.
A small register in the pixel (`pixel_register`) sets the gain code and shorts each string while the channel settles, timed by a settle sequencer that the column shares (`column_sequencer`).
The channel runs from one supply of 1.7 to 1.9 V at 0 to 70 C on SKY130 and draws about 11 uW with its configuration clock stopped.

Unless a row says otherwise, every figure is from `signoff run signoff/aegnode.toml` on the committed design, with code 1111 and referred to the electrode's source.
Every analog block is drawn, and every bench simulates each block's C-only extraction; the wires between the blocks are estimated loads, and the LNA's two settle inverters are schematic.
The corners are tt (1.8 V, 27 C), ss_cold (slow, 1.7 V, 0 C, resistors and capacitors high), ff_hot (fast, 1.9 V, 70 C), and sf_hot and fs_hot (skewed, 1.7 V, 70 C), the hot ones with resistors and capacitors low; some rows add 0 and 70 C at each corner.

## Pins

| Port of `aeg_pixel` | Direction | Function |
|---|---|---|
| pad | input | nanoelectrode pad |
| col | output | column line, through the select switch |
| vref | input | 0.45 V reference from the chip, the DC level of both op-amp inputs |
| g0 to g3 | input | VGA code, g3 the most significant; 1111 is the largest gain |
| settle_lna, settle_vga | input | high closes each stage's settle switch |
| sel | input | high connects the follower to the column |
| vdd, vss | supply | 1.7 to 1.9 V |

The bath, through the culture's reference electrode, must sit at vref and follow it at power-up, and every figure of this datasheet is taken so.

The pixel's register `pixel_register` drives g0 to g3 and the two settle lines from the array's 500 kHz configuration clock.
The hold lengths and the counter that times them are shared: one `column_sequencer` at the foot of each column tells every pixel of the column when a hold ends.

| Port of `pixel_register` | Direction | Function |
|---|---|---|
| clk | input | configuration clock |
| rst_n | input | asynchronous reset, active low; hold it low until the supply and vref are up |
| load | input | code write to this pixel: the column's code write gated by the pixel's row select |
| data[4:0] | input | data[3:0] is the code, and data[4] = 1 makes the write a settle request |
| lna_done, vga_done | input | from the column's sequencer: the LNA hold, or the VGA's hold, ends on this edge |
| gain[3:0] | output | VGA code, 1111 after reset |
| settle_lna | output | high from reset until the pixel's first settle request, then from each request until lna_done |
| settle_vga | output | high while settle_lna is high, and from then or from a code write until vga_done |

| Port of `column_sequencer` | Direction | Function |
|---|---|---|
| clk, rst_n | input | as the pixels' |
| wr | input | write strobe of the column's bus |
| addr[1:0] | input | register written: 0 a pixel's code and settle request, 1 LNA hold, 2 rebuild hold, 3 write hold |
| data[4:0] | input | at address 1 to 3, a hold of 2^data cycles |
| lna_done | output | the LNA hold after the last settle request ends on this edge |
| vga_done | output | the longer of the rebuild and write holds after the LNA hold, or the write hold after the last code write, ends on this edge |

A request or a write to any pixel of the column restarts the shared count, so a pixel already in a hold holds longer than its own sequence alone would.
No event moves a hold's end earlier: a request during an LNA hold keeps the longer of the two, and the VGA hold after it covers every pixel that was asked, at the hold lengths in force when it was asked.
A pixel that is recording is not touched by another pixel's request.
Because one counter serves the column, the controller should batch a column's requests and writes and then leave the column quiet for the LNA hold and the longer VGA hold; writes more often than the VGA hold keep every pixel of the column that is in a hold from recording, and one pixel's long hold (the 2^29-cycle power-up hold at 0 C) holds the others with it.
`pixel_config` joins one sequencer and one register for the testbenches and the function bench; the single-pixel logic bench checks it edge by edge against a model of these rules.

## Operation

### Power-up

Hold rst_n low until the supply and vref are up, with the bath at vref.
With the bath held at vss instead, C1 lifts the pad about 0.4 V at power-up and it drains through the electrode's leak for minutes, so at 27 C the column does not settle within the holds.
Reset closes both settle switches and keeps them closed, so the controller writes the three holds for its temperature and then sends the first settle request, whose LNA hold is the power-up hold.
During that hold the strings' floating wells charge from 0 V to about vref through the diodes themselves, which takes milliseconds at 70 C and minutes at 0 C.
The replica string on the LNA's + input, which no switch shorts, charges last, and until it has charged its drift reaches the + input, which the LNA and VGA multiply.
At ss_cold its middle well is still 15 mV below vref after 2^28 cycles (9 min), when the LNA string's is within 1.4 mV, and with that power-up hold the column came within 50 mV only 2209 s after reset release.
The 0 C power-up hold is therefore 2^29 cycles, which brings that well within 5.2 mV (`make settle-cold`, and the same record with `--at power_hold=28`, in `doc/crossings.md`).
The controller can write a shorter LNA hold for later requests once the first has started, because each length is taken when its count starts.
The reset values (2^9, 2^16 and 2^9 cycles) are the 70 C holds.

| Hold, cycles of 500 kHz | 70 C | 27 C | 0 C |
|---|---|---|---|
| LNA hold at power-up, wells from 0 V | 2^13 (16 ms) | 2^25 (67 s) | 2^29 (18 min) |
| LNA hold after a later request | 2^9 (1 ms) | 2^9 | 2^9 |
| rebuild hold | 2^16 (131 ms) | 2^22 (8.4 s) | 2^28 (9 min) |
| write hold | 2^9 (1 ms) | 2^9 | 2^9 |

### Settle requests and writes

A settle request erases the LNA's rest offset, which then returns through its string.
settle_vga therefore stays high after every fall of settle_lna for the rebuild hold, so that the VGA does not multiply that return.
A code write moves units of the VGA's input bank between the LNA output and vref, which would step the VGA output by the LNA's offset times the switched units, so every write raises settle_vga for the write hold.

| Time to record (column within 50 mV of its final level) | 70 C | 27 C | 0 C |
|---|---|---|---|
| after reset release | 0.33 s | 75.5 s | 1611 s (27 min) |
| after a settle request | 0.21 s | 8.4 s | 537 s (9 min) |
| after a gain write | 0.10 s | 5 ms | 5 ms |

The 70 C figures are the settle rows at ff_hot, sf_hot and fs_hot (worst of the three), with the wells preset charged.
The 27 and 0 C figures are records from empty wells on the schematic, whose strings keep their drawn junctions, taken with the bath at vref: `make settle-long` at tt and at ss, 1.7 V, 27 C, and `make settle-cold` at ss_cold (`doc/crossings.md`).
In those records the column is within 50 mV as soon as the switches open, so the times after power-up and after a request are the holds themselves.
A 1 mV, 100 Hz tone started at the VGA output's largest distance from vref after power-up, which comes later, reads at most 0.19 % THD and 223.9 to 255.2 V/V there.
A time to record counts until every switch has opened, because the channel does not record while one is closed.

### Releasing settle_vga

One rule is not carried out by the logic and must be kept by the array's controller: settle_vga must be released near the signal's mean.
At its release the VGA's input capacitors hold the LNA output of that instant, so the column's baseline moves by the LNA's distance from its mean times the VGA gain.
With a 1 mV, 122 Hz tone at the source and code 1111, a write released at the LNA output's crest moved the column by the tone's whole amplitude, 0.245 V at tt and 0.276 V at sf_hot, against a write released at a zero crossing.
That offset drains through the VGA string and stayed above 50 mV for 12.2 s at tt and 84 ms at sf_hot.
A settle request released at a zero crossing put the column within 4 mV of the zero-crossing write at tt (9 mV at sf_hot).
The controller should release at a quiet moment or at a zero crossing of a known tone, compare the column's mean over whole periods with its baseline, and repeat the write if they differ by more than 50 mV.
The figures are from `make release-crest` on the extracted core.

## Results

Each row of the specification, with the worst of the five corners and its margin to the limit.
The source says whether the figure comes from the model, the schematic or an extracted layout: "extracted" means the chain with every drawn block's C-only extraction.

| Row | Limit | Worst | Corner | Margin | Bench, source |
|---|---|---|---|---|---|
| passband gain at 100 Hz | 200 to 320 V/V | 216.6 and 280.9 V/V | ss_cold, sf_hot | 16.6 and 39.1 V/V | chain_ac, extracted |
| upper -3 dB frequency, 0 and 70 C | 5 kHz or more | 10.65 kHz | ss_cold at 70 C | 5.65 kHz | chain_ac, extracted |
| lower -3 dB frequency at 70 C | 5 Hz or less | 4.02 Hz | sf_hot | 0.98 Hz | chain_ac, extracted |
| lower -3 dB frequency at 70 C, 20 mismatch samples | 5 Hz or less | 4.10 Hz | sf_hot | 0.90 Hz | chain_ac, extracted |
| input noise, 1 Hz to 5 kHz | 50 uVrms or less | 45.3 uVrms | sf_hot | 4.7 uVrms | chain_noise, extracted |
| vdd rejection at 100 Hz | 40 dB or more | 55.1 dB | ss_cold | 15.1 dB | chain_psrr, extracted |
| vss rejection at 100 Hz | 40 dB or more | 49.2 dB | fs_hot | 9.2 dB | chain_psrr, extracted |
| vdd and vss rejection, 30 mismatch samples at tt | 40 dB or more | 59.2 and 64.3 dB | tt | 19.2 dB | chain_psrr, extracted |
| THD of 1 mV at 100 Hz | 1 % or less | 0.221 % | fs_hot | 0.78 % | chain_thd, extracted |
| THD, 10 mismatch samples at ss_cold | 1 % or less | 0.107 % | ss_cold | 0.89 % | chain_thd, extracted |
| power, configuration clock stopped | 15 uW or less | 10.65 uW | tt | 4.35 uW | power, extracted |
| LNA loop phase margin, switch open and closed | 50 degrees or more | 59.8 degrees | fs_hot | 9.8 degrees | lna_loop, extracted |
| drawn LNA core's loop alone (`signoff/lna_core.toml`) | 50 degrees or more | 61.8 degrees | fs_hot | 11.8 degrees | core_loop, extracted LNA core |
| drawn VGA core's loop alone, codes 0000 and 1111 (`signoff/vga_core.toml`) | 50 degrees or more | 73.3 degrees | fs_hot, code 0000 | 23.3 degrees | vga_core_loop, extracted VGA core |
| VGA loop phase margin, every code | 50 degrees or more | 71.7 degrees | fs_hot, code 0 | 21.7 degrees | vga_loop, extracted |
| bias start-up, 10 us and 1 ms ramps | 200 us or less | 21.6 us | ss_cold | 178.4 us | startup, extracted |
| drawn bias alone, 10 us ramp (`signoff/bias.toml`) | 200 us or less | 16.1 us | ss_cold | 183.9 us | bias_startup, extracted bias |
| bias start-up, 20 mismatch samples at ss_cold | 200 us or less | 22.1 us | ss_cold | 177.9 us | startup, extracted |
| whole pixel with its logic, at tt alone and at every corner | 200 to 320 V/V | 216.0 V/V (245.2 at tt) | ss_cold | 16.0 V/V | function, extracted |
| model's passband gain against the transistors, 16 codes | 5 % or less | 0.58 % | fs_hot | 4.42 % | model, model against the extracted chain |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | Icarus | | logic_bench, logic_reset, RTL |
| setup and hold slack of the routed logic, 5 % derate, clock at 50 MHz | 0 ns or more | 0.68 ns, 0.19 ns | slow, fast | 0.68 ns, 0.19 ns | logic_flow, routed layout of both blocks |
| violations left after routing | 0 | 0 | | | logic_flow, routed layout |

Stretch rows, printed and gating nothing: the lower corner at 70 C is 4.02 Hz against 1 Hz, and the noise 45.3 against 30 uVrms.

The power row stops the configuration clock.
With the array's 500 kHz clock running and the bus idle, the pixel's routed register draws 0.28 uW more at the typical corner, and the column's sequencer 2.1 uW, shared by every pixel of the column; this is OpenSTA's estimate on each block's routed netlist and parasitics (`flow/power.tcl`, written to `build/flow/BLOCK.power.rpt` by `make flow`).
The figure also leaves out the register's own leakage (0.2 nW by the same estimate).

The project's own rows hold the design to budgets that the specification leaves to it.

| Project row | Limit | Worst | Corner | Margin | Bench, source |
|---|---|---|---|---|---|
| diode pair, current at +100 mV over that at -100 mV | 0.9 to 1.1 | 1.0028 | ss_cold | 0.097 | pair, schematic |
| LNA output offset from vref at 70 C | 130 mV or less | 89.4 mV | fs_hot | 40.6 mV | chain_ac, extracted |
| the same, 20 mismatch samples at ff_hot | 130 mV or less | 85.8 mV | ff_hot | 44.2 mV | chain_ac, extracted |
| VGA output offset from vref at 70 C | 250 mV or less | 132.3 mV (218.5 mV with the string's junctions mended) | ss_cold at 70 C | 117.7 mV | chain_ac, extracted |
| the same, 20 mismatch samples at fs_hot | 250 mV or less | 139.5 mV | fs_hot | 110.5 mV | chain_ac, extracted |
| time to record after power-up, 70 C holds | 0.3 s or less | 0.268 s (0.326 s at ff_hot with the VGA string mended, missed) | fs_hot | 0.032 s | settle, extracted |
| time to record after a settle request | 0.3 s or less | 0.155 s (0.198 s mended) | fs_hot | 0.145 s | settle, extracted |
| time to record after a gain write | 0.12 s or less | 0.039 s (0.092 s mended) | ff_hot | 0.081 s | settle, extracted |
| largest distance from the final level after power-up, a request and a write | 0.3 V or less | 0.127, 0.129, 0.128 V | sf_hot, fs_hot | 0.171 V | settle, extracted |
| model's lower -3 dB frequency against the transistors at 70 C | 1 % or less | 0.065 % | sf_hot | 0.94 % | model, model against the extracted chain |
| model's gain at 10 Hz against the transistors | 0.1 dB or less | 0.006 dB | sf_hot | 0.094 dB | model, model against the extracted chain |
| model's input noise against the transistors | 5 % or less | 1.60 % | sf_hot | 3.40 % | model, model against the extracted chain |
| four pixels on one column sequencer, random writes | 0 failures | 0 | Icarus | | logic_column, RTL |

The distance after each event is the VGA's own hot offset, held against its rest level while settle_vga is high, not clipping.
The time to record after power-up passes on the sign-off's extraction only because the extracted VGA string, with 13 of its 28 diodes given no junction area, settles faster than the drawn one.
With those junctions mended by hand in a copy of the extraction it reads 0.326 s at ff_hot, 26 ms over the project's 0.3 s: after release the replica string's far node still moves towards its rest level, and the VGA multiplies what it couples onto the + input.
Power-up holds of 2^14, 2^15 and 2^16 cycles gave 0.326, 0.328 and 0.356 s at ff_hot before the VGA was drawn (`doc/failures.md`).
The mended figures in the table are from `signoff sim` of the settle bench on that copy, at ff_hot and fs_hot.

At sf_hot the noise splits into 29.4 uVrms from the LNA string, 12.4 from the replica network, 19.1 from the settle switches' junctions, 4.3 from the VGA string and 25.4 from everything else (op-amps, wells, resistors), as chain_noise prints them.
At tt the total is 13.1 uVrms, almost all of it the op-amps.

## Curves

Every plot is drawn by `doc/plots.py` (`make plots`) from the last `signoff run signoff/aegnode.toml`, a schematic run of chain_ac (`--schematic`), and `make replay`.
The plots below were drawn when the LNA core alone was drawn; they have not been redrawn since the VGA core, the bias, the follower and the switch were drawn, and the tables above are the newer figures.

![Gain from the electrode's source at the five corners](chain_gain.png)

The chain's gain at code 1111, extracted core (solid) and all-schematic chain (dashed), from the chain_ac decks.
At 70 C the strings' distributed RC lifts the gain near 10 Hz by 2.5 to 2.9 dB above the passband (model bench).
Below 10 mHz the curves show the electrode's own 10 TOhm leak: under about 2 mHz the pad follows the source resistively rather than through the 1 pF, so the gain rises above the passband before the LNA's high-pass takes over.
At 0 C this makes a peak of about five times the passband gain near 1 mHz.
At 0 and 27 C the extracted and schematic curves part below 1 Hz, because the extracted string has more junction than the drawn one (see the layout section) and so a lower resistance.

![Input noise density](noise.png)

The input noise density from the chain_noise decks, referred to the electrode's source.
When hot, the strings' and switches' junction noise dominates below about 1 kHz.

![Gain per code, model against transistors](gain_code.png)

The model bench's gain at 100 Hz at each of the 16 codes, transistor chain against the model, at the five corners.
The model's parameters come from LNA and VGA block runs at codes 0000 and 1111 only.

![A ten-second action-potential train through the model](replay.png)

`make replay`: a synthetic train (`tests/cases/ap_train.py`, fixed seed) of cardiomyocyte-like beats for 5 s and neuron-like spikes for 5 s, about 1 mV at the source with a baseline wander below 1 Hz, through the model in the bench fixture at tt and sf_hot.
At 27 C the lower band edge (0.08 Hz) passes the beats' plateaus and the wander; at 70 C the 3.4 Hz edge turns each plateau into a spike and its overshoot and removes the wander.
The column's largest excursion over its mean is 240 V/V times the source's largest spike at tt and 259 V/V at sf_hot.

![The whole pixel with its logic at tt](function.png)

The function bench at tt: reset, the holds written through the logic, the first settle request, a write of 0000 and one of 1111, then a 1 mV, 1 kHz tone.
The wells start preset to vref, so the drift that empty wells would cause after power-up is left to the settle records.

![The LNA core](lna_core.png)

## Area

Every analog block is drawn, and `layout/pixel.py` assembles them with the pixel's register into the cell `aeg_channel` (`make pixel`), which passes Magic's and KLayout's DRC and matches its schematic `cells/aeg_channel.spice` in netgen.
The figures are signoff's, from `signoff run` of each block's configuration and of `signoff/channel.toml`.

| Part | Area | Source |
|---|---|---|
| LNA core (op-amp, C1, C2, string, settle switch, replica network) | 29,100 um2 (180.8 by 160.9 um) | `aeg_lna_core.area_um2` |
| VGA core (op-amp, bank and switches, C2', string, settle switch) | 2,161 um2 (60.4 by 35.8 um) | `aeg_vga_core.area_um2` |
| bias | 2,606 um2 (78.6 by 33.2 um) | `aeg_bias.area_um2` |
| follower | 221 um2 | `aeg_buffer.area_um2` |
| select switch | 26 um2 | `aeg_select.area_um2` |
| pixel's register, as the flow placed it | 938 um2 (51.2 by 18.2 um) | the flow's die area |
| whole pixel, assembled | 35,101 um2 (218.1 by 160.9 um) | `aeg_channel.area_um2` |

![The assembled pixel](pixel.png)

The register, the LNA's two settle inverters and the select switch sit in an empty pocket of the LNA core's box, and the bias, follower and VGA core in a 37 um column at its right; the blocks are joined on metal5 lines that reach the LNA core's internal trunks through a band free of its metal4, and on metal3 and metal4 in the gaps.
The original site was 126 by 126 um, about 15,900 um2, for the amplifier, a stimulator and a 10-bit site memory (the doctoral thesis on CMOS-assisted nanoelectrode arrays, chapter 4), so the pixel as drawn is 2.2 times that area, and the project's row pixel_area (15,876 um2 at most) is not met; it stands in `signoff/pending`.
The LNA core's 8 pF C1, 2.3 pF replica capacitor and 6.3 pF compensation capacitor take most of it, and the core's MIM lies beside its op-amp rather than over it; a compact core is the next attempt (`doc/failures.md`).
The column's sequencer (12,284 um2) serves every pixel of a column and is not part of the pixel.

## Design

### LNA

The LNA is a two-stage op-amp with C1 = 8 pF from the pad to its inverting input and C2 = 40 fF back from its output, both from one 40 fF MIM unit, so the ratio of 200 holds at every capacitor corner.
The electrode (1 pF) and the pad's 0.1 pF to the bath divide the source by about 9.2 before C1, which is why C1 is large: the source sees about 0.87 pF in series into the op-amp's input.
The op-amp's input pair is 4 x w75/l0.5 a side, in its own n-well tied to the pair's common source, with pfet_01v8_lvt cascodes whose gates sit on vref (port vcasp) so that the pair's drains do not follow vss, and nfet cascodes on vcasn below them.
Its compensation capacitor (6.3 pF) returns to the nfet cascode's source, which keeps about 60 degrees of margin with the settle switch closed at fs_hot.
The string across C2 has ten pairs; each pair is about 16 TOhm at 27 C and 0.15 TOhm at 70 C (bench pair), so the stage's high-pass corner is near 2.5 Hz hot and far below 0.1 Hz cold.

The settle switch across C2 is a thick-oxide nfet (nfet_g5v0d10v5, w0.42/l1) in a p-well over deep n-well, with the p-well on vref.
Its junction on the op-amp input therefore has no bias, carries no leakage, and makes only 2q(If + Ir) of noise.
That noise is about a quarter of a thin-oxide switch's at 70 C, because the thick-oxide junction saturates at 16 fA against 71 fA.
It is 1 um long because its off channel sits across the string: at l = 0.5 it conducted 0.9 pS at sf and 70 C and raised the band edge to 5.2 Hz.
Even at l = 1 it conducts 0.39 pS at sf and 70 C with no voltage across it, so the band edge at 70 C relies on the LNA's rest offset of about 75 to 90 mV.
`make rebuild-edge` holds the voltage across the string at 0 to 130 mV, reads the band edge at each, and follows that voltage after a request.
At sf_hot the edge is 4.17 Hz with nothing across the switch, 3.68 Hz at 25 mV and 3.36 Hz at the rest value of 75 mV.
The voltage is back to half its rest value 27 ms after the request and to 99 % when settle_vga falls 132 ms after it, so the column never records with the higher edge.
The edge stays under 5 Hz at every hot corner (at most 3.57 Hz at ff_hot and 3.14 Hz at fs_hot) on the extracted core, and reaches 4.00 Hz on the schematic at sf_hot.

At 70 C the string's floating wells couple vss into the op-amp's input like a 7.5 fF capacitor (bench string_vss at fs_hot), against the 0.87 pF that carries the signal.
The op-amp's + input therefore sees a replica of that network: a second string of ten pairs from vref, with its own wells, coupled onto the + input by one 40 fF unit, and 58 units (2.3 pF) from the + input to vref.
The wells' current then reaches both inputs, and at twice the input node's own 1.16 pF the replica cancels half of it, for a quarter of the string's noise power.
A second thick-oxide switch holds the + input at vref while settle_lna is high; off, it is the + input's only DC path.
The coupling unit keeps the copy's own leakage drop (about 100 mV at 70 C) off the + input, where it would forward-bias both switches' junctions.

### Layout of the LNA core

`layout/lna_core.py` draws the core with gdstk (`make layout`), 180.8 by 160.9 um, 29,100 um2 by signoff's count.
It passes Magic's and KLayout's DRC with no error and matches its schematic in netgen (`signoff run signoff/lna_core.toml`).
C1's 200 units and C2 sit in one array inside a ring of dummy units, over a local-interconnect vref shield; C2 sits at the array's top edge inside eight dummies, so that out leaves the array without passing a C1 plate.
The top plates (inn) are joined by a metal4 mesh, and every piece of inn and of the + input runs between vref lines of its own level, because Magic sends a wire's edge field to the substrate even over a shield.
The input pair is a common-centroid array with dummies in its own n-well, the load mirror's series devices are interleaved finger by finger, and the compensation capacitor lies over the mirror.
The two strings lie side by side above the array, one well per node, with vref lines between them, and each switch has its own p-well and deep n-well.
The wells' junctions are not layout devices in the kit's Magic rules, so `cells/aeg_lna_wells.spice` places them on the core's labelled ports at the drawn sizes.

| Figure at 70 C | ff_hot extracted / schematic | sf_hot | fs_hot |
|---|---|---|---|
| LNA output offset | 83.9 / 108.0 mV | 75.0 / 96.9 mV | 89.4 / 114.9 mV |
| lower -3 dB frequency | 3.29 / 3.09 Hz | 3.37 / 3.14 Hz | 3.15 / 2.97 Hz |
| vss rejection | 50.7 / 47.5 dB | 50.9 / 47.7 dB | 47.5 / 45.9 dB |

Magic gives each string node's joined diffusion to one of its two diodes and writes no area on the other, and ngspice's BSIM4 gives a junction of no area a fixed 1e-14 A of saturation current, so the extracted string conducts more than the drawn one: its leakage drop and offset are lower and its band edge higher, and when cold it conducts about 700 times too much per such diode (`doc/failures.md`).

### VGA

The VGA is the same circuit with C2' = 40 fF (four 10 fF units) and an input bank of a fixed C0 = Cu = 30 fF and four binary units of 1, 2, 4 and 8 Cu.
Each switched unit's bottom plate goes either to the LNA output or to vref through transmission gates, so the VGA's feedback factor is the same at every code, and the gain is 0.75 (1 + k) for code k, 12.0 at 1111.
Its string has fourteen pairs and its settle switch is a thin-oxide nfet, because the VGA output swings 0.25 V below vref and a thick-oxide switch leaked on those troughs.

`layout/vga_core.py` draws the VGA core, 60.4 by 35.8 um (2,161 um2).
The bank's 45 units, C0's 3 and C2''s 4 sit in a 10 by 10 array of 2.1 um units inside a ring of dummies, with each bit's units in whole columns on the array's lower edge; a common-centroid split would need a metal2 line more per bit under the array, which already carries the op-amp's buses.
Under the array lie the string (15 wells), the op-amp's rows and a strip of the eight transmission gates over ten kit inverters; the 0.8 pF compensation capacitor lies over the settle switch and the input pair, which is interdigitated ABBAABBA with a dummy at each end.
The drawn core adds 2.6 fF from the op-amp's input to its sp node under Cc's plate and 5.3 fF to vss, which takes the loop's worst margin from 77.2 to 71.7 degrees.

### Follower, select and bias

The follower is a pfet_01v8_lvt (w20/l0.5) with its body on its source, fed with 1.5 uA by six bias units.
Its gate-source voltage is 0.47 V at ss_cold, and during the THD run's peaks its current source keeps at least 0.56 V (ss_cold), 0.76 V (tt) and 0.80 V (ff_hot), as chain_thd prints them.
The select switch is a transmission gate of lvt devices (nfet w1/l0.15, pfet w4/l0.35) with its own kit inverter; standard-threshold devices read 79.6 kOhm at ss_cold near 0.9 V, where body effect leaves both nearly off, and the lvt pair reads 4.8 kOhm at worst over the follower's 0.25 to 1.5 V.
A w2/l4 pfet unit on the bias network's vbp, loaded by the whole pixel, carries 252 nA at tt and 237 (ss_cold) to 296 nA (fs_hot) over the five corners, 5.9 % below to 17.5 % above tt (startup, extracted, in `signoff run signoff/aegnode.toml`). The network starts within 22 us of a supply ramp.

`layout/buffer.py`, `layout/select_switch.py` and `layout/bias.py` draw these blocks on local interconnect, metal1 and metal2 only.
The follower's six bias units share one diffusion and the follower is ten 2 um fingers in its own well (39.6 by 5.6 um).
The bias's 2.3 MOhm is ten snakes of fourteen high_po bodies at the kit's 0.21 um spacing, each snake one 250 um resistor of the schematic; the loop mirror and the vbp pair are each common-centroid on shared diffusion (78.6 by 33.2 um, 2,606 um2).

### Configuration logic

The logic is split between what each pixel must hold and what a column of pixels shares.
`pixel_register` keeps the pixel's gain code, a waiting flag and its two settle lines (seven flip-flops), and `column_sequencer` keeps the three hold lengths, a 32-bit down-counter, the exponent in use and the VGA hold owed after the LNA hold.
Both go from RTL to a routed layout through the kit's stock OpenROAD flow on sky130hd (`make flow`, about two minutes each), with a power grid of metal1 rails and metal4 straps that leaves metal5 to the pixel's own wiring.

| Block | Die | Cells | Setup slack, slow | Hold slack, fast | Power at 500 kHz, tt |
|---|---|---|---|---|---|
| `pixel_register`, in every pixel | 51.2 by 18.2 um, 938 um2 | 462 um2 | 6.48 ns | 0.19 ns | 0.28 uW |
| `column_sequencer`, once a column | 12,284 um2 | 5,239 um2 | 0.68 ns | 0.21 ns | 2.1 uW |

Timing is repaired and checked at a slow corner (ss, 1.60 V, 100 C) and a fast one (ff, 1.95 V, -40 C), which bracket the channel's range, with a 5 % early and late derate and the clock timed at 50 MHz, 100 times the array's 500 kHz.
The bus arrives 1 to 6 ns after the clock edge, the sequencer's done lines must be settled 10 ns after it and reach the farthest pixel's register by 12 ns, and the pixel's gain and settle lines must be settled 4 ns before the next edge.
The router leaves no violation in either block.
The flow does not use the kit's clkdlybuf4s15 delay cells, in which Magic's full rules find two licon.8a errors each.

### Model

`model/aegnode.va` is the channel as a Verilog-A model with the ports of `aeg_pixel`, compiled by OpenVAF (`make model`), so that a bench can put it in place of the transistors in the same fixture.
Each stage is written as its parts: the input capacitors (C1 from the pad, or C0 and k Cu from the LNA output), the feedback capacitor, the string as a ladder of equal sections with a well at each inner node, the settle switch as a conductance, and a one-pole op-amp.
Its gain at code k is therefore the LNA's gain from the pad times (C0 + k Cu)/C2' times the follower's gain.
Its noise is white and 1/f voltage noise at the LNA's input, the string's sections, and a white current for the switches' junctions.
The model bench (`model/bench.py`, a command bench run at every corner) takes the parameters from one run of the LNA block and one of the VGA block at codes 0000 and 1111, then compares the model with the transistor chain at all 16 codes and at code 1111 over frequency and noise.

| Figure, model against transistors | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| largest gain error over the 16 codes | 0.0016 % | 0.0003 % | 0.0005 % | 0.0005 % | 0.0003 % |
| lower -3 dB frequency, model / chain | 0.0781 / 0.0779 Hz | 0.31 / 0.31 mHz | 3.292 / 3.291 Hz | 3.367 / 3.367 Hz | 3.155 / 3.153 Hz |
| gain at 10 Hz, error | 0.0001 dB | 0.0001 dB | 0.014 dB | 0.015 dB | 0.011 dB |
| input noise, model / chain | 12.97 / 13.07 uVrms | 12.37 / 12.51 | 44.87 / 45.61 | 44.88 / 45.67 | 44.89 / 45.62 |
| upper -3 dB frequency, model / chain | 12.72 / 12.20 kHz | 12.08 / 11.67 | 12.98 / 12.49 | 12.55 / 12.05 | 14.17 / 13.63 |

Each block's gain at 100 Hz is the model's by construction, so the comparison tests that the blocks add up to the chain (pad divider, loading, follower) and that the gain follows the code between 0000 and 1111.
The upper edge is about 4 % high because each op-amp is one pole, and the VGA's noise is left out, which puts the model 0.8 to 1.7 % under the chain.
The model draws no current from vdd or vref, and its offsets are the block runs' operating points, which use the operating-point helpers below 50 C.

## Changes from the 5 V original

The original is the first-generation pixel of the doctoral thesis on CMOS-assisted nanoelectrode arrays (chapter 4): a 0.35 um, 5 V process, 12 uW a site, a passband gain near 180 to 400 V/V from the nanowire node and a lower band edge of 0.05 to 0.1 Hz.

| Change | Reason | Simulation behind it |
|---|---|---|
| 1.8 V supply, vref 0.45 V, pfet_01v8_lvt follower with its body on its source | the follower's Vgs and the op-amps' stacks must fit 1.7 V | chain_thd: the follower's current source keeps 0.56 V at ss_cold, and THD is 0.193 % or less |
| C1 = 8 pF, C2 = 40 fF | the pseudo-resistor's drop grows as the square of its length, and a larger C2 needs fewer pairs | chain_ac at 70 C: LNA offset 89.4 mV at most against the 130 mV budget, f_low 3.37 Hz |
| strings sized at 70 C (10 and 14 pairs) | a pair's resistance falls about 100 times from 27 to 70 C, so the hot corner sets the band edge | pair bench (16 TOhm at 27 C, 0.15 TOhm at 70 C), f_low at 70 C |
| settle switches in an isolated p-well at vref, thick oxide on the LNA, l = 1 | a biased junction on the LNA input leaks into the string; a thin-oxide junction's noise was 38.3 uVrms at ff_hot; at l = 0.5 the off channel raised f_low to 5.23 Hz at sf_hot | chain_noise: switches' part 38.3 uVrms before, 19.4 uVrms now; chain_ac at sf_hot: 5.23 Hz before, 3.37 Hz now |
| thin-oxide VGA settle switch | a thick-oxide switch leaked on the VGA's troughs | chain_thd at ff_hot: 0.82 % with thick oxide, 0.19 % with thin |
| pfet cascodes in the op-amps' first stage, gates on vref | the pair's drain-gate capacitance otherwise couples vss into the LNA input | chain_psrr: vss rejection 47.5 dB or more at five corners |
| compensation to the cascode's source | plain Miller compensation left 8 degrees with the settle switch closed | lna_loop: 59.9 degrees or more, switch open and closed |
| replica of the string's well network on the LNA's + input | the hot wells alone leave about 1.6 dB of vss rejection at fs_hot | chain_psrr at fs_hot: 41.8 dB on the schematic before, 47.5 dB on the extracted core after |
| holds written by the controller, switches closed from reset | the wells charge from 0 V through the diodes, minutes at 0 C; with fixed short holds the column sat at a rail for seconds | function at fs_hot: 120.9 V/V before, 216.5 to 283.0 V/V at the five corners now; settle rows, `make settle-long` |
| bias with a diode's Vgs across 2.3 MOhm of res_high_po and an lvt mirror | a PTAT current follows the resistor's corners; a pfet_01v8 diode left the wide devices no headroom at ss, 0 C | startup: 21.6 us at ss_cold; the bias unit carries 237 to 296 nA over the five corners |
| the 10-bit site memory becomes a register in each pixel and a settle sequencer with written holds shared by the column | the settle switches need timed holds that suit every temperature, and a counter in every pixel took 8,700 um2 | logic_bench, logic_reset, logic_column, function; logic_flow: no negative slack, no violation |
| gain referred to the electrode's source | the specification's rows include the electrode's division | every chain bench |

## Benches and their limits of use

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at each corner, except the model bench and the logic benches, which are commands.
The small-signal benches (chain_ac, chain_noise, chain_psrr, the loop benches) and chain_thd add a resistor across each diode pair for the operating point only, because ngspice cannot settle the string nodes below about 50 C; `doc/failures.md` gives the reason and the values.
So the cold offsets that these benches print are the helpers', not the strings' own.
chain_noise adds the junction noise that ngspice leaves out: 2q(If + Ir) for every diode pair and for the settle switches' junctions on the op-amp inputs, from replica junctions at the corner.
ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure is from .noise with the switches open.
The function bench runs `pixel_config` in d_cosim from a 50 kHz clock, to cut its run time, and writes holds of 2^4 and 2^5 of its cycles (0.32 and 0.64 ms); the logic bench checks the product at 500 kHz.
It and the settle bench start with the strings' wells preset to vref, their level with the switches closed, because charging them from 0 V takes minutes at 0 C; the records of `make settle-long` and `make settle-cold` start from empty wells instead.
The settle bench takes vref as the simulator's ground, because ngspice solves a string well only to about 1e-4 of its distance from ground, which at 0 C acted as a femtoampere leak (`doc/failures.md`).
The release and rebuild runs (`make release-crest`, `make rebuild-edge`) use ngspice's gear integration, because the trapezoidal rule let the closed VGA loop ring at their long steps.
