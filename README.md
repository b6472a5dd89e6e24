# Aegnode

Aegnode is the recording channel of one pixel of an in-vitro nanoelectrode array, on SKY130 at 1.7 to 1.9 V and 0 to 70 C.
A cell's membrane potential reaches the pad through the electrode's 1 pF double-layer capacitance.
A capacitive-feedback LNA with diode-string pseudo-resistors and a 4-bit variable-gain stage amplify it about 250 times, and a source follower drives it through the pixel's select switch onto a column line.
It ports a 5 V, 0.35 um pixel amplifier (the doctoral thesis on CMOS-assisted nanoelectrode arrays, chapter 4) to an open kit.

```
 electrode (bench)          aeg_lna                     aeg_vga                  aeg_buffer  aeg_select
 vs -| Ce 1p |-+- pad -| C1 8p |-+-[- OTA_L]-+-| C1' bank |-+-[- OTA_V]-+-[ pfet SF ]-[ TG ]- col
              |                 |  [+] replica |  gain[3:0]   |  [+] vref |
          Cpb 0.1p        C2 40f || string_L   C2' 40f || string_V
                          || settle switch     || settle switch         aeg_bias feeds every block
```

Every block is a hand-written SPICE subcircuit in `cells/`, sized from gm/ID tables that `gmid/` builds from ngspice sweeps.
The configuration register and settle sequencer `rtl/pixel_config.sv` runs with the transistors in the function bench through ngspice's d_cosim and Icarus.
The same logic goes through the kit's stock OpenROAD flow for sky130hd (`flow/`).
A Verilog-A model of the channel (`model/aegnode.va`, compiled by OpenVAF) takes its parameters from LNA and VGA block runs at each corner and carries the long records, such as a ten-second train of action potentials.
How the blocks work, and why they are sized as they are, is in `doc/datasheet.md`.

## Results

Figures from `signoff run signoff/aegnode.toml` on the committed design (SIGNOFF PASS), code 1111, referred to the electrode's source.
Every analog block of the chain is drawn: the LNA core (op-amp, C1, C2, string, settle switch and the replica network), the VGA core (op-amp, C1' bank with its switches, C2', string, settle switch), the bias, the follower and the select switch.
Every bench simulates each block's C-only extraction, beside the schematic-only cells of the strings' well junctions (which the kit's Magic rules do not extract).
What stays schematic is the LNA's two settle inverters, the wires between the blocks (aeg_pixel's estimated loads) and the diode pair of the pair bench, so signoff still prints the rows as "met on the schematic".
The worst of the five corners is given, with its margin to the specification's limit; "extracted" means the chain above.

| Row | Limit | Worst | Corner | Margin | Bench, source |
|---|---|---|---|---|---|
| passband gain at 100 Hz | 200 to 320 V/V | 216.6 and 280.9 V/V | ss_cold, sf_hot | 16.6 and 39.1 V/V | chain_ac, extracted |
| upper -3 dB frequency, 0 and 70 C | 5 kHz or more | 10.65 kHz | ss_cold at 70 C | 5.65 kHz | chain_ac, extracted |
| lower -3 dB frequency at 70 C | 5 Hz or less | 4.02 Hz | sf_hot | 0.98 Hz | chain_ac, extracted |
| the same, 20 mismatch samples | 5 Hz or less | 4.10 Hz | sf_hot | 0.90 Hz | chain_ac, extracted |
| input noise, 1 Hz to 5 kHz | 50 uVrms or less | 45.3 uVrms | sf_hot | 4.7 uVrms | chain_noise, extracted |
| vdd rejection at 100 Hz | 40 dB or more | 55.1 dB | ss_cold | 15.1 dB | chain_psrr, extracted |
| vss rejection at 100 Hz | 40 dB or more | 49.2 dB | fs_hot | 9.2 dB | chain_psrr, extracted |
| vdd and vss rejection, 30 mismatch samples | 40 dB or more | 59.2 and 64.3 dB | tt | 19.2 dB | chain_psrr, extracted |
| THD of 1 mV at 100 Hz | 1 % or less | 0.221 % | fs_hot | 0.78 % | chain_thd, extracted |
| THD, 10 mismatch samples | 1 % or less | 0.107 % | ss_cold | 0.89 % | chain_thd, extracted |
| power | 15 uW or less | 10.65 uW | tt | 4.35 uW | power, extracted |
| LNA loop phase margin, switch open and closed | 50 degrees or more | 59.8 degrees | fs_hot | 9.8 degrees | lna_loop, extracted |
| VGA loop phase margin, every code | 50 degrees or more | 71.7 degrees | fs_hot, code 0 | 21.7 degrees | vga_loop, extracted |
| bias start-up, and 20 mismatch samples | 200 us or less | 21.6 and 22.1 us | ss_cold | 178 us | startup, extracted |
| whole pixel with its logic | 200 to 320 V/V | 216.0 V/V (245.2 at tt) | ss_cold | 16.0 V/V | function, extracted |
| model's passband gain against the transistors, 16 codes | 5 % or less | 0.58 % | fs_hot | 4.42 % | model, model against the extracted chain |
| logic bench, reset test, column bench | 0 failures | 0, 0, 0 | Icarus | | logic_bench, logic_reset, logic_column |
| routed logic: setup and hold slack, 5 % derate, 50 MHz | 0 ns or more | 0.68 ns, 0.19 ns | slow, fast | 0.68 ns, 0.19 ns | logic_flow, routed layout of both blocks |
| routed logic: violations | 0 | 0 | | | logic_flow, routed layout |

Each drawn block has a configuration of its own, with one row on the block alone, and each passes Magic's and KLayout's DRC with no error and matches its schematic in netgen (`signoff run signoff/NAME.toml`, SIGNOFF PASS for each):

| Block | Configuration | Row | Worst | Corner | Drawn area |
|---|---|---|---|---|---|
| LNA core | `lna_core` | loop phase margin, 50 degrees or more | 61.8 degrees | fs_hot | 29,100 um2 |
| VGA core | `vga_core` | loop phase margin at codes 0000 and 1111, 50 degrees or more | 73.3 degrees | fs_hot, code 0000 | 2,161 um2 |
| bias | `bias` | start-up from a 10 us ramp, 200 us or less | 16.1 us | ss_cold | 2,606 um2 |
| follower | `buffer` | gain at 100 Hz into the select switch and column, 0.95 or more | 0.953 | fs_hot | 221 um2 |
| select switch | `select` | on resistance from 0.25 to 1.5 V, 7.9 kOhm or less | 4.8 kOhm | ss_cold | 26 um2 |

Drawing the VGA core, the bias, the follower and the select switch moved these figures by more than a tenth of their margin against the run with the LNA core alone drawn:

| Figure | LNA core drawn | Every block drawn | Cause |
|---|---|---|---|
| lower -3 dB frequency at 70 C, sf_hot | 3.37 Hz | 4.02 Hz | the VGA string's extracted diodes with no junction area (below); 3.08 Hz with them mended by hand |
| VGA output offset at 70 C | 219.1 mV | 132.3 mV | the same |
| time to record after power-up, 70 C holds | 0.328 s (ff_hot), missed | 0.268 s (fs_hot), met | the same: the extracted VGA string settles faster than the drawn one; with its junctions mended by hand it reads 0.326 s at ff_hot, still over the project's 0.3 s |
| vss rejection at 100 Hz, fs_hot | 47.5 dB | 49.2 dB | not traced |
| VGA loop phase margin, fs_hot, code 0 | 77.2 degrees | 71.7 degrees | the drawn VGA core's input node: 2.6 fF to the op-amp's sp node under Cc's plate and 5.3 fF to vss |
| model's gain against the transistors | 0.0016 % | 0.58 % | the drawn bank's units differ a little in their parasitics, and the model takes its parameters at codes 0000 and 1111 only |
| input noise, sf_hot | 45.7 uVrms | 45.3 uVrms | not traced |
| setup slack of the routed logic | 4.17 ns | 0.68 ns | the logic's split: the column's done lines now have a 10 ns budget across the column |

Magic gives each string node's joined diffusion to one of its two diodes and writes no area on the other, and ngspice's BSIM4 gives a junction of no area a fixed 1e-14 A of saturation current, so the extracted strings conduct more than the drawn ones: their leakage drops and offsets are lower and their band edges higher, and when cold they conduct about 700 times too much per such diode (`doc/failures.md`).
This stands in `signoff/pending` as a limit of the sign-off's extraction, with hand-mended copies of the extraction beside the figures.
The project's own rows (pair symmetry, the hot stage offsets and their mismatch, the times to record after power-up, a request and a write at the hot corners, the model's band edge, 10 Hz gain and noise, and the column bench) are in `doc/datasheet.md`.
`doc/design_review.rst` holds the review's cases and the run behind each, `doc/failures.md` the design failures met on the way, and `doc/crossings.md` the runs outside CI at the crossings of the ranges and the long records.

## Use

The project needs ngspice 45, Icarus Verilog, Yosys, OpenVAF, OpenROAD with its stock flow under `$FLOW_HOME`, Magic, netgen, KLayout, the sky130A kit under `$PDK_ROOT`, Python with numpy, gdstk and klayout (matplotlib for the plots), and the sign-off tool `signoff` on the machine.
`signoff` is the project's sign-off: only `SIGNOFF PASS` on the last line of its output is signed off.
`SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which says what is not met or not built yet and why.

`make` builds the gm/ID tables, the logic's simulation models, every block's layout (`build/gds/`), the pixel's register and the column's sequencer through the OpenROAD flow (`build/flow/`, about two minutes each), the assembled pixel (`build/gds/aeg_channel.gds` and its picture `doc/pixel.png`) and the Verilog-A model (`build/model/aegnode.osdi`).
Then run every bench at every corner, and each drawn block's DRC, LVS and own row:

    make signoff
    signoff run signoff/lna_core.toml      # and vga_core, bias, buffer, select, channel

Run the tests of the project's own measurements, bench generator, model, flow reader and logic:

    make test

Records too long for CI are make targets, and their results are in `doc/crossings.md` and `doc/datasheet.md`: `make settle-long` and `make settle-cold` run the settle bench from empty wells with the 27 and 0 C holds on the schematic, whose strings keep their drawn junctions (`benches/settle_long.toml` and `benches/settle_cold.toml`, with their own rows on a tone after power-up and on the time to record), `make crossings` each block's shortest bench at the crossings of the ranges that no corner covers, `make release-crest` and `make rebuild-edge` the two settle rules of the datasheet, and `make replay` a ten-second action-potential train through the model.
`make plots` draws the datasheet's plots from the last sign-off run.
`.ci/run` installs what the project uses, builds everything from source, runs the tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.
On a clean clone with an empty HOME it took 15 min 24 s on 8 cores, 10 min 28 s of it the seven sign-off runs: SIGNOFF PASS for `aegnode`, `lna_core`, `vga_core`, `bias`, `buffer` and `select`, and SIGNOFF OPEN for `channel`, whose row pixel_area is not met and stands in `signoff/pending`; the two OpenROAD flows take about four minutes of the build.
