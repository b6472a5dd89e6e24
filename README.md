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

Figures from `signoff run signoff/aegnode.toml` on the committed design, code 1111, referred to the electrode's source.
The LNA core (`aeg_lna_core`: op-amp, C1, C2, string, settle switch and the replica network) is drawn, and every bench simulates its C-only extraction beside the schematic-only cell of its wells' junctions; every other block is its schematic with estimated wire loads.
signoff prints such rows as "met on the schematic", because not every block is drawn.
The worst of the five corners is given, and the margin is to the specification's limit.

| Row | Limit | Worst | Corner | Margin | Bench, source |
|---|---|---|---|---|---|
| passband gain at 100 Hz | 200 to 320 V/V | 217.1 and 283.6 V/V | ss_cold, sf_hot | 17.1 and 36.4 V/V | chain_ac, extracted core |
| upper -3 dB frequency, 0 and 70 C | 5 kHz or more | 10.7 kHz | ss_cold at 70 C | 5.7 kHz | chain_ac, extracted core |
| lower -3 dB frequency at 70 C | 5 Hz or less | 3.37 Hz | sf_hot | 1.63 Hz | chain_ac, extracted core |
| input noise, 1 Hz to 5 kHz | 50 uVrms or less | 45.7 uVrms | sf_hot | 4.3 uVrms | chain_noise, extracted core |
| vdd rejection at 100 Hz | 40 dB or more | 55.5 dB | ss_cold | 15.5 dB | chain_psrr, extracted core |
| vss rejection at 100 Hz | 40 dB or more | 47.5 dB | fs_hot | 7.5 dB | chain_psrr, extracted core |
| vdd and vss rejection, 30 mismatch samples | 40 dB or more | 58.5 and 60.0 dB | tt | 18.5 dB | chain_psrr, extracted core |
| THD of 1 mV at 100 Hz | 1 % or less | 0.193 % | tt | 0.81 % | chain_thd, extracted core |
| THD, 10 mismatch samples | 1 % or less | 0.123 % | ss_cold | 0.88 % | chain_thd, extracted core |
| power | 15 uW or less | 10.6 uW | tt | 4.4 uW | power, extracted core |
| LNA loop phase margin, switch open and closed | 50 degrees or more | 59.9 degrees | fs_hot | 9.9 degrees | lna_loop, extracted core |
| drawn core's loop alone (`signoff/lna_core.toml`) | 50 degrees or more | 61.8 degrees | fs_hot | 11.8 degrees | core_loop, extracted core |
| VGA loop phase margin, every code | 50 degrees or more | 77.2 degrees | fs_hot, code 0 | 27.2 degrees | vga_loop, extracted core |
| bias start-up, and 20 mismatch samples | 200 us or less | 20.5 and 21.1 us | ss_cold | 179 us | startup, extracted core |
| whole pixel with its logic | 200 to 320 V/V | 216.5 V/V (245.9 at tt) | ss_cold | 16.5 V/V | function, extracted core |
| model's passband gain against the transistors, 16 codes | 5 % or less | 0.0016 % | tt | 4.998 % | model, model against the extracted core |
| logic bench, reset test | 0 failures | 0, 0 | Icarus | | logic_bench, logic_reset |
| routed logic: setup and hold slack, 5 % derate, 50 MHz | 0 ns or more | 4.17 ns, 0.19 ns | slow, fast | 4.17 ns, 0.19 ns | logic_flow, routed layout |
| routed logic: violations | 0 | 0 | | | logic_flow, routed layout |

The drawn core passes Magic's and KLayout's DRC with no error and matches its schematic in netgen (`signoff run signoff/lna_core.toml`), on 29,100 um2.
Its extraction against its schematic at 70 C, from the same run and from `signoff sim signoff/aegnode.toml chain_ac chain_psrr --corner ff_hot,sf_hot,fs_hot --schematic`:

| Figure at 70 C | ff_hot extracted / schematic | sf_hot | fs_hot |
|---|---|---|---|
| LNA output offset | 83.9 / 108.0 mV | 75.0 / 96.9 mV | 89.4 / 114.9 mV |
| lower -3 dB frequency | 3.29 / 3.09 Hz | 3.37 / 3.14 Hz | 3.15 / 2.97 Hz |
| vss rejection | 50.7 / 47.5 dB | 50.9 / 47.7 dB | 47.5 / 45.9 dB |

Magic gives each string node's joined diffusion to one of its two diodes and writes no area on the other, and ngspice's BSIM4 gives a junction of no area a fixed 1e-14 A of saturation current, so the extracted string conducts more than the drawn one: its leakage drop and offset are lower and its band edge higher, and when cold it conducts about 700 times too much per such diode (`doc/failures.md`).
The project's own rows (pair symmetry, the hot stage offsets, their mismatch, the times to record after power-up, a request and a write at the hot corners, and the model's band edge, 10 Hz gain and noise against the transistors) are in `doc/datasheet.md`.
One is missed: the channel records 0.328 s after power-up at ff_hot against the 0.3 s that the row holds, and it stands in `signoff/pending`.
`doc/design_review.rst` holds the review's cases and the run behind each, `doc/failures.md` the design failures met on the way, and `doc/crossings.md` the runs outside CI at the crossings of the ranges and the long records.

## Use

The project needs ngspice 45, Icarus Verilog, Yosys, OpenVAF, OpenROAD with its stock flow under `$FLOW_HOME`, Magic, netgen, KLayout, the sky130A kit under `$PDK_ROOT`, Python with numpy, gdstk and klayout (matplotlib for the plots), and the sign-off tool `signoff` on the machine.
`signoff` is the project's sign-off: only `SIGNOFF PASS` on the last line of its output is signed off.
`SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which says what is not met or not built yet and why.

`make` builds the gm/ID tables, the logic's simulation models, the LNA core's layout (`build/gds/aeg_lna_core.gds`), the Verilog-A model (`build/model/aegnode.osdi`) and `pixel_config` through the OpenROAD flow (`build/flow/`, about two minutes).
Then run every bench at every corner, and the drawn core's DRC, LVS and loop:

    make signoff
    signoff run signoff/lna_core.toml

Run the tests of the project's own measurements, bench generator, model, flow reader and logic:

    make test

Records too long for CI are make targets, and their results are in `doc/crossings.md` and `doc/datasheet.md`: `make settle-long` runs the settle bench at the typical corner from empty wells with 100 s windows, `make settle-cold` at ss_cold with 30 min windows, `make crossings` each block's shortest bench at the crossings of the ranges that no corner covers, `make release-crest` and `make rebuild-edge` the two settle rules of the datasheet, `make replay` a ten-second action-potential train through the model, and `make area` the channel's area.
`make plots` draws the datasheet's plots from the last sign-off run.
`.ci/run` installs what the project uses, builds everything from source, runs the tests and both sign-off configurations, and prints `signoff/pending`.
On a clean clone with an empty HOME it took 9 min 16 s on 8 cores, 6 min 55 s of it the two sign-off runs (SIGNOFF OPEN for `aegnode`, with only the project's row record_after_power_up failing, and SIGNOFF PASS for `lna_core`); the OpenROAD flow takes about 100 s of the build.
