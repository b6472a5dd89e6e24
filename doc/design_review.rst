Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan,
and a second review of the plan added the cases marked R2. Cases marked N were found while the
blocks were built. After the changes listed in the datasheet, a fresh review of the changed plan,
again with only the specification and the plan, added the cases marked R3; its figures come from
its own small decks with ideal op-amps or a linear model, and the table says what was done here.
The landed design was then run at five corners and over longer records (cases A), and a review of
the plan with a drawn core, power-up holds and five corners worked cases by hand (cases B). Once the
replica network was added to the LNA's + input, a fresh reviewer given only the specification and
that changed plan added the cases marked R4, from hand work and its own small decks. When the
pixel's logic was split into a per-pixel register and a sequencer shared by the column, a fresh
reviewer given only the specification and the split plan added the cases marked R5, from a cycle
model of the plan's rules in Python (exhaustive sequences of up to six events on four pixels, and
random runs with hold rewrites); it ran none of the project's tools. Each row is a
failing case that the review showed, what was done about it, and the run that covers it. Runs are
``signoff run signoff/aegnode.toml`` unless the row says otherwise, on the extracted LNA core where
the row says so. Figures quoted here are in ``doc/datasheet.md`` with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 1
     - With C2 = 20 fF a 3 Hz LNA at 70 C needs about 20 pairs, and the wells' leakage drops
       0.35 to 0.6 V across the string.
     - serious
     - C1 = 8 pF, C2 = 40 fF, one well a string node, strings sized at 70 C at the operating
       point. The wells drawn here leak about 15 fA each at 70 C (mostly perimeter), twice the
       review's figure, so the LNA string has 10 pairs and sits 78 to 111 mV above vref at 70 C,
       and the VGA's 14 pairs 157 to 212 mV. Both exceed the plan's allocation (60 and 50 mV); the
       swing still fits because the leakage only matters hot. The project's rows lna_offset_hot
       and vga_offset_hot hold them to 130 and 250 mV.
     - rows lna_offset_hot, vga_offset_hot and f_low at 70 C; chain_ac prints both offsets at
       every corner
   * - 2
     - A reverse-biased switch drain on the LNA input leaks 70 fA at 70 C.
     - serious
     - Each settle switch is an nfet in a p-well over deep n-well, the p-well at vref, so its
       junction on the op-amp input has no bias (``cells/aeg_settle_lna.spice``,
       ``cells/aeg_settle_vga.spice``).
     - chain_ac offsets; chain_noise parts
   * - 3
     - ngspice hides junction noise: BSIM4 junctions are silent and a diode's 2qI counts gmin.
     - serious
     - gmin = 1e-20; chain_noise injects 2q(If + Ir) across every diode pair and across each
       zero-biased switch junction on an op-amp input, from replica junctions at the corner
       (``benches/strings.py`` writes the deck).
     - chain_noise prints ``noise_lna_string_uvrms``, ``noise_vga_string_uvrms``,
       ``noise_switches_uvrms`` and ``noise_rest_uvrms`` at every corner
   * - 4
     - vss reaches the input through the pad, the input junctions and the well ladder; the
       chain gave 36 to 38 dB.
     - serious
     - vref shield under pad and C1 (1 fF of pad to substrate in the schematic), zero-bias input
       junctions, C1 = 8 pF, pfet cascodes in the first stage (R2-3), and later the replica
       network (B2). The split run puts vss on the pad path and on the input path apart: at
       fs_hot they give 60.0 and 49.2 dB, 47.5 dB together; at tt 60.0 and 65.8 dB. The
       string-only coupling is case B2's run.
     - rows psrr_vss and psrr_vss_mismatch (30 samples);
       ``signoff sim signoff/aegnode.toml psrr_split --corner fs_hot,tt``, extracted core
   * - 5
     - After settle the LNA creeps to its offset, and the VGA multiplies the creep.
     - serious
     - Offsets cut as in 1 and 2, the VGA released 0.5 ms after the LNA. Not enough hot: see R2-5,
       which the rebuild hold now covers.
     - settle rows at ff_hot, sf_hot and fs_hot; ``make settle-long`` at tt (not run in CI)
   * - 6
     - A code write steps the VGA output by the LNA's offset times the switched units.
     - serious
     - Every write raises settle_vga and applies the code while it is high
       (``rtl/pixel_config.sv``).
     - function bench writes 0000 then 1111 before its tone at every corner; the logic bench
       checks the pulse on every write
   * - 7
     - gmin adds gmin times the reverse bias to every well's leakage and pins the LNA at 0 C.
     - serious
     - gmin = 1e-20 for every corner. Below about 50 C ngspice's Newton step cannot settle the
       string nodes at all (``doc/failures.md``, first note), so the small-signal benches carry
       operating-point helpers across each pair, which ac= removes from AC and noise.
     - chain_ac at ss_cold prints the stage offsets; with gmin = 1e-21 they move under 0.001 mV
       (``doc/crossings.md``)
   * - 8
     - A long pfet follower needs 0.85 to 0.94 V of Vgs at ss_cold and starves its source.
     - serious
     - Follower is a pfet_01v8_lvt, w = 20, l = 0.5, body on source: 0.47 V of Vgs at ss_cold;
       vref = 0.45 V.
     - chain_thd prints ``source_vsd_min_v`` (0.56 V at least at the corners, 0.60 V at
       ff_hot and 1.7 V in ``doc/crossings.md``)
   * - 9
     - At power-up C1 lifts the pad 0.4 V if the bath does not follow vref.
     - serious
     - The fixture ramps the bath with vref.
     - function bench starts from a supply ramp; the 100 ms record is not made yet
   * - 10
     - A sweep from 0.1 Hz cannot find the 0 C lower corner.
     - serious
     - chain_ac sweeps from 10 uHz.
     - row f_high at temp 0
   * - 11
     - MIM corners move the gain by 12 %.
     - minor
     - C1 and C2 from one 40 fF unit, C1' and C2' from one 10 fF unit.
     - row gain at every corner
   * - 12
     - An nfet C1' switch cannot pass vref plus the offset at 1.7 V, 70 C, slow.
     - minor
     - Transmission gates.
     - row f_high at temp 70 on ss_cold
   * - 13
     - Smaller points: one ramp only in start-up, settle timed from rst_n, budgets.
     - minor
     - Start-up bench runs a 10 us and a 1 ms ramp. The 1 ms ramp is timed from its end,
       because no bias can carry its final current before the supply is up.
     - startup bench
   * - R2-1
     - The zero-biased switch junction still makes 2q(If + Ir) of noise, which ngspice leaves out;
       by the plan's figures 37 to 42 uVrms at the source, hot.
     - serious
     - The noise bench now adds it, and confirmed the case: with a minimum nfet_01v8 switch the
       switches gave 38 uVrms and the chain 52.8 uVrms at ff_hot. Fewer or more LNA pairs (8 or
       13) left the total at 53 uVrms, since a junction on the input refers to the source through
       the electrode's 0.87 pF whatever the string. The LNA switch is now a thick-oxide nfet,
       whose junction saturates at a quarter of the current: 19 uVrms, 41.4 in all.
     - row noise at every corner; chain_noise ``noise_switches_uvrms``
   * - R2-2
     - Phase margin was checked only with the settle switch open; closed, beta is near 1.
     - serious
     - lna_loop and vga_loop report the lower margin of the two states, with the real switch
       and loads; the LNA op-amp's compensation returns to the nfet cascode's source.
     - rows lna_pm and vga_pm (every code)
   * - R2-3
     - The input pair's Cgd couples vss into the LNA input when the drains follow vss.
     - serious
     - pfet_01v8_lvt cascodes between the pair and the nfet side, gates on vref.
     - rows psrr_vss and psrr_vss_mismatch
   * - R2-4
     - Releasing settle_vga at a signal crest stores the crest as an offset for seconds.
     - serious
     - Confirmed, and kept as a rule for the controller: release near the signal's mean, check
       the column's baseline and repeat the write if it is off (datasheet, Operation). With a
       1 mV, 122 Hz tone, a write released at the LNA output's crest stored 0.245 V at tt and
       0.276 V at sf_hot, the tone's whole column amplitude, against one released at a zero
       crossing. It stayed above 50 mV for 12.2 s at tt and 84 ms at sf_hot. A settle request
       released at a zero crossing came back within 4 mV of the zero-crossing write at tt.
     - ``make release-crest`` (sf_hot with the 70 C holds, tt with the 27 C holds), extracted
       core; ``tests/test_release_crest.py``
   * - R2-5
     - The VGA is released long before the LNA reaches its hot offset, and the drift clips it.
     - serious
     - Fixed by the rebuild hold (case B4): settle_vga stays high after every fall of
       settle_lna until the LNA's offset has returned. The row ``settle_excursion`` was replaced
       by the times to record and excursions of case A4; at the hot corners the channel records
       0.21 s after a request, and the largest excursion is the VGA's own offset (0.212 V).
     - rows record_after_request and excursion_after_request at ff_hot, sf_hot and fs_hot
   * - N1
     - Found while building: at power-up the strings' inner nodes start uncharged, and at 27 C
       they keep drawing from the LNA input long after the settle sequence. In the function bench
       at tt the LNA output rises about 2 mV/ms from its release to 9 ms, and the VGA output falls
       about 16 mV/ms.
     - serious
     - Handled by the written holds (cases A3 and B1): both switches stay closed from reset
       until the controller's first request, whose power-up hold charges the wells, and the time
       to record after power-up is stated at 0, 27 and 70 C. At 70 C it is 0.328 s against the
       project's 0.3 s (case R4-3).
     - rows record_after_power_up (out of reach, in ``signoff/pending``) and function;
       ``make settle-long``, ``make settle-cold``
   * - N2
     - Found while building: a thick-oxide VGA settle switch leaks from the VGA input when the
       output swings 0.25 V below vref, its p-well, and raised the THD at ff_hot to 0.82 %.
     - serious
     - The VGA's switch stays a thin-oxide nfet; its junction noise reaches the source divided by
       the LNA's gain.
     - row thd at ff_hot (0.19 % now)
   * - R3-1
     - The operating-point helpers across each pair would make noise: ac= removes a resistor from
       AC but not from .noise, and 0.1 TOhm helpers alone gave 53 uVrms at 0 C.
     - serious
     - Already handled: every helper carries noisy=0. A test now checks that each generated
       helper has both ac=1e30 and noisy=0. The offsets printed at 27 C come from the helpers,
       as ``doc/failures.md`` says.
     - ``tests/test_generate.py``; row noise at ss_cold (13.6 uVrms, the same as tt)
   * - R3-2
     - The zero-biased switch junction is the largest noise term, about 34 uVrms, and the budget
       left it out; the total came to about 48 uVrms.
     - serious
     - Already handled (R2-1): the LNA switch is a thick-oxide nfet and chain_noise includes every
       switch junction.
     - row noise (41.4 uVrms at ff_hot)
   * - R3-3
     - With the settle switch closed the loop may cross 0 dB twice, near 1 MHz and again at 5 to
       9 MHz, with 30 to 50 degrees for the VGA by a linear model.
     - serious
     - Already handled: both loop benches run the closed state, sweep to 100 MHz and keep the
       least margin over every crossing. On the transistors the closed-switch margins are 72 to
       73 degrees (LNA) and 77.8 degrees or more (VGA, every code).
     - rows lna_pm and vga_pm; ``tests/test_measurements.py`` checks the margin of a known loop
   * - R3-4
     - Timed from its start, a 1 ms supply ramp can never settle the bias within 200 us.
     - minor
     - Already handled: the 1 ms ramp is timed from its end, and from its start it is printed
       as ``slow_settle_from_start_us``.
     - row startup
   * - R3-5
     - The lvt cascode on vref squeezes the input pair or the mirror, depending on its well and the
       mirror's width.
     - minor
     - Already handled: the cascode's body is on the pair's common source and the mirror's devices
       are 30 um wide.
     - rows psrr_vss and thd at every corner
   * - R3-6
     - At 70 C the distributed RC of the string's wells gives +1.8 dB of peaking near 10 Hz, which a
       first-order lower band edge in the model would miss.
     - minor
     - The model carries each string as its own RC ladder (10 and 14 sections) fitted to the
       block runs. The peaking on the extracted chain is 2.5 to 2.9 dB at 10 Hz, more than the
       case's estimate; at code 1111 the model's gain at 10 Hz is within 0.016 dB of the chain
       and its lower edge within 0.05 % at the hot corners.
     - model bench, project rows ``model_gain_10hz`` and ``model_f_low``
   * - A1
     - sf, 70 C, 1.7 V: the lower band edge was 5.23 Hz. The thick-oxide LNA settle switch (l = 0.5),
       off, conducted 0.9 pS there, a second pseudo-resistor beside the 1.5 TOhm string.
     - serious
     - sf_hot and fs_hot are corners of every row. The switch is now l = 1 (l = 2 left the closed
       loop 52.8 degrees): 3.14 Hz on the schematic, 3.37 Hz on the extracted core at sf_hot.
     - rows f_low and f_low_mismatch (20 samples at sf_hot)
   * - A2
     - fs, 70 C, 1.7 V: vss rejection was 39.84 dB, and 39.76 dB over 30 samples.
     - serious
     - The input's route over the vref shield gave 41.76 dB on the schematic, and the drawn core's
       first extraction 33.6 dB (out coupled onto the pad, inn to the substrate and to vdd). The
       layout was mended and the replica network of B2 built: 47.5 dB at fs_hot on the extracted
       core, 45.9 dB on the schematic.
     - rows psrr_vss and psrr_vss_mismatch at five corners, extracted core
   * - A3
     - After power-up the column sat at a rail for seconds; at fs_hot the function bench read
       120.9 V/V with the VGA at its lower rail through the tone.
     - serious
     - The sequencer keeps both switches closed from reset to the controller's first settle
       request and takes its holds from the controller (B1). The function bench reads 216.5 to
       283.0 V/V at the five corners.
     - rows function and function_tt; settle bench rows at the hot corners
   * - A4
     - The row settle_excursion measured from vref, where the VGA does not rest when hot.
     - serious
     - Replaced by the time until the column stays within 50 mV of its final level, and the
       largest distance from that level, after power-up, a request and a write.
     - rows record_after_* and excursion_after_* at ff_hot, sf_hot and fs_hot
   * - B1
     - The power-up hold must suit 0 C, where the wells take minutes to charge, so no fixed
       count serves every temperature, and the short benches would end inside the hold.
     - serious
     - Three holds (LNA, rebuild, write) are written by the controller as 5-bit exponents of the
       clock. The short benches preset the wells by ``.ic`` and write short holds. The 0 C record
       runs from empty wells on the schematic as ``make settle-cold``, with the simulator's ground
       at vref (see ``doc/failures.md``): with a power-up hold of 2^29 cycles and a rebuild hold of
       2^28 the channel records 1611 s after power-up and 537 s after a request at ss_cold, the
       holds themselves, and 75.5 s and 8.4 s at 27 C.
     - ``make settle-long`` and ``make settle-cold`` (``doc/crossings.md``)
   * - B2
     - At fs_hot the hot string's wells put about 7.2 fF of vss coupling on the input, 41.6 dB
       alone, and smaller wells help little.
     - serious
     - Confirmed by the string-only bench ``string_vss``: 7.5 fF at fs_hot, 3.9 fF at tt. The
       replica network on the + input cancels half of it: a copy of the string from vref,
       coupled by one 40 fF unit, with 58 units from the + input to vref. It adds a quarter of
       the string's noise power (45.7 uVrms at sf_hot on the extracted core).
     - ``signoff sim signoff/aegnode.toml string_vss --corner fs_hot``; rows psrr_vss and noise
   * - B3
     - The wells' junctions are no layout device, and Magic gives a well only its area term.
     - serious
     - ``cells/aeg_lna_wells.spice`` holds them, at the drawn areas and perimeters, on the core's
       labelled ports (inn, n1 to n9, out, and the replica's nodes). Magic's area term stays in
       the extraction on top, about 4 % of each well.
     - LVS of ``signoff/lna_core.toml``; the extracted and schematic figures in ``README.md``
   * - B4
     - A settle request erases the LNA's hot rest offset, and a write erases the VGA's.
     - serious
     - settle_vga stays high after every fall of settle_lna for the written rebuild hold, and after
       a write for the write hold. At the hot corners the channel records 0.21 s after a request
       and 0.09 s after a write.
     - rows record_after_request and record_after_write
   * - N3
     - Found while drawing: out lay beside the pad's plates and the input's wiring met the
       substrate and vdd, which cut the gain 13 % and the vss rejection to 33.6 dB.
     - serious
     - C2 moved to the array's edge inside eight dummies, and inn and inp are guarded by vref on
       the same level (``doc/failures.md``).
     - rows gain, psrr_vss and psrr_vdd on the extracted core
   * - N4
     - Found while extracting: Magic gives a string node's whole joined diffusion to one diode and
       writes as=0 ps=0 on the other (nine of the twenty diodes of each string), and ngspice's
       BSIM4 gives such a junction a fixed 1e-14 A at every temperature, so the extracted string
       conducts more than the drawn one, about 700 times per such diode at 0 C.
     - minor
     - Not changed: the schematic states the drawn diodes, and the extraction is the sign-off's.
       The extracted chain is the pessimistic view of the lower band edge (3.37 against 3.14 Hz
       at sf_hot) and the optimistic one of the hot offset and of the power-up record (0.328 s,
       0.345 s with the nine diodes mended by hand at ff_hot).
     - ``README.md``, extracted against schematic; ``extracted_zero_area`` in ``signoff/pending``
   * - N5
     - Found while adding mismatch rows: the kit's mismatch model leaves junctions alone, so a
       mismatch run of the pair bench gives 20 identical samples.
     - minor
     - No mismatch row on pair_symmetry; listed.
     - ``pair_mismatch`` in ``signoff/pending``
   * - R4-1
     - The zero-biased junctions of both settle switches, on inn and on the + input, make
       2q(If + Ir) of noise that BSIM4 leaves out: about 12 and 8.8 uVrms by hand.
     - minor
     - Already handled: chain_noise adds both, printed as ``noise_switches_uvrms`` and within
       ``noise_replica_uvrms``.
     - row noise
   * - R4-2
     - The l = 1 switch conducts 0.39 pS at sf and 70 C with no voltage across it, 59 % of the
       string; the band edge at 70 C rests on the LNA's own rest offset of about 75 to 90 mV.
     - minor
     - Run, no change needed. The band edge was read by AC with the voltage across the string
       and off switch held at 0 to 130 mV, and joined with that voltage's rebuild after the
       settle bench's request. At sf_hot it is 4.17 Hz with nothing across the switch and
       3.36 Hz at rest (75 mV). The voltage regains half its rest value 27 ms after the request
       and 99 % when settle_vga falls at 132 ms. The edge stays under 5 Hz at every hot corner.
     - ``make rebuild-edge`` (sf_hot, ff_hot, fs_hot), extracted core;
       ``tests/test_rebuild_edge.py``
   * - R4-3
     - The replica string is driven from vref alone, so its far node is the slowest in the LNA:
       after release it keeps moving, and XCX couples that onto the + input.
     - minor
     - Confirmed: at the hot corners the channel records 0.328 s after power-up against the
       project's 0.3 s, and longer power-up holds did not help (0.326 to 0.356 s at ff_hot). At
       27 C a 2^25-cycle power-up hold lets it record 75.5 s after reset release. Not fixed.
     - row record_after_power_up, in ``signoff/pending``; ``make settle-long``
   * - R4-4
     - The plan's text named pfet cascodes whose gates move off the + input, while its block
       table names nfet cascodes.
     - minor
     - The op-amp has both: pfet_01v8_lvt cascodes under the input pair, now gated from vref,
       and nfet cascodes on vcasn. The datasheet says so.
     - none needed
   * - R5-1
     - As the plan was written, a code write to one pixel during another pixel's LNA hold could
       restart the count with the write hold, so the LNA hold ended early (with holds 2^2, 2^1,
       2^0 most sequences of six events failed in the reviewer's model) or settle_lna stayed high.
     - serious
     - The RTL already took a write during the LNA hold inside the LNA branch, leaving the count
       and exponent alone, which is the reviewer's fix; the plan's text was ambiguous. The column
       bench now runs a write hold shorter than the LNA hold and writes during LNA holds.
     - logic_column (``tb/column_tb.sv``), logic_bench
   * - R5-2
     - The hold lengths are shared by the column, so rewriting one while another pixel is in a
       hold cut that pixel's hold: a lower LNA hold and a second request ended the first pixel's
       LNA hold after 3 cycles instead of 32, and lower rebuild or write holds cut VGA holds.
     - serious
     - Fixed in ``column_sequencer``: a request during an LNA hold keeps the longer of the two, and
       a register ``owed`` carries the VGA hold due after the LNA hold (each request's own, a VGA
       hold that a request broke into, and the write hold of a write during the LNA hold). Each
       pixel is now held to the holds in force when it was asked. Of four mutants of these rules,
       three are caught by the column bench's random run and the fourth (a write during the LNA
       hold that does not raise ``owed``) by its directed case.
     - logic_column: random hold rewrites from 2^0 to 2^6 and a directed case; logic_bench with the
       single-pixel model updated to the same rules
   * - R5-3
     - One timer serves the column, so writes more often than the VGA hold keep every pixel of the
       column that is in a hold from recording, and one pixel's long hold blinds the others.
     - moderate
     - No logic change: the datasheet states the controller's rule (batch a column's requests and
       writes, then leave it quiet for the LNA hold and the longer VGA hold; give no pixel a long
       hold while others of its column are in one). A pixel that is recording is never touched.
     - logic_column checks that every asked pixel opens both switches once the column is quiet;
       no bench bounds a hold under traffic
   * - R5-4
     - Each block was timed alone: the sequencer may settle its combinational done lines as late
       as 16 ns after the edge, while the pixel's register assumed its inputs by 6 ns.
     - minor
     - The flow's constraints now give the done lines a budget across the column: the sequencer
       settles them 10 ns after the edge and the register takes them at 12 ns. At the array's
       500 kHz the period is 2 us; the column's wire and clock skew are not modelled.
     - logic_flow (both blocks, slow and fast corners)
   * - R5-5
     - The column bench used fixed holds with the write hold longer than the LNA hold, no hold
       rewrites and no exponent 0, so R5-1 and R5-2 could not be seen.
     - moderate
     - The bench now draws hold lengths of 2^0 to 2^6 at random during traffic, owes each pixel the
       holds in force at its own request or write, and has a directed case for a write hold raised
       and lowered around a write during another pixel's LNA hold.
     - logic_column
   * - N6
     - On drawn junctions, 2^28-cycle 0 C holds kept the column outside 50 mV for 2209 s, the
       replica string 15 mV short at release.
     - moderate
     - Power-up hold 2^29 cycles: 1611 s, the holds.
     - ``make settle-cold``
   * - N7
     - The datasheet held the bias unit's 250 nA within 10 % over the corners; the startup run
       gives 296 nA at fs_hot.
     - minor
     - The datasheet gives 237 to 296 nA, the startup run's spread.
     - startup (``signoff run signoff/aegnode.toml``)
   * - N8
     - The datasheet left the bath open; at vss, C1 lifts the pad 0.4 V, which drains for
       minutes, past the 27 C holds.
     - moderate
     - Pins, power-up and fixture put the bath at vref.
     - ``make settle-long``, bath at vref
