Design review
=============

This table follows every finding that the project has against its design: R1 to R16 of the design review of the architecture and R17 to R20 of its review of the rival, the two cases of the second review of the plan (C1, C2), and the findings that the project's own runs, reading and the review of the LDO's first candidate turned up since (F1 to F55). Each row gives the case that fails without the fix, the fix or the reason there is none, and the test or run that covers it. A row whose part is not built names the step that brings its test, and that part stands in signoff/pending until then.

A finding is high when it would let a binding row of the specification fail or give a wrong sign-off verdict, medium when it makes a stretch row fail or a figure or check mislead without a binding row failing, and low when it costs area, time or clarity but leaves every figure right.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - signoff/prims.toml had no binding row. A scratch analog configuration with only stretch rows ended "no binding row is measured by a bench", SIGNOFF FAIL.
     - high
     - The locked prims.limits.toml holds three binding rows (pass_resistance, mirror_ratio, mim_ratio).
     - ``signoff run signoff/prims.toml`` in every ``make test``. All three rows are met at every corner.
   * - R2
     - The schematic wrote ``w`` per finger and could write ``mult``. In ngspice, pfet_01v8_lvt at L 0.35 um, ``w=2 nf=2`` gives the current of ``w=2 nf=1``, and ``mult=4`` gives one device where ``m=4`` gives four, so a 50-finger segment would simulate 50 times too narrow.
     - high
     - ``w`` is finger width times ``nf``, ``m`` counts kit devices, ``mult`` is never written, and an instance of a project subcircuit is repeated rather than given ``m``.
     - LVS with sizes on every reference cell in signoff/prims.toml. tests/unit/test_schematic.py ``test_mult_is_never_written``. tests/unit/test_netlist_rules.py on every netlist under build/spice, with cases that must fail (``m=2`` on a project subcircuit, ``mult=2``, a garbled or missing netlist) and one that must pass (``m=2`` on a kit device).
   * - R3
     - Narrow pass fingers leak more for the same width. 250 um at ff, 85 C and 0.6 V leaks 36 uA as 2.5 um fingers and 19 uA as 7 um fingers, against a 30 uA quiescent budget.
     - high
     - Pass fingers are 7 um by default and never under 5 um.
     - tests/unit/test_limits.py refuses a 4.99 um finger and draws a 5 um one. Stretch rows pass_leakage_per_um (77.0 nA/um) and pass_leakage_per_um_f5 (83.2 nA/um, missed) at ff_hot_high.
   * - R4
     - The dropout budget counted only the bare device with an ideal gate. At ss and 85 C, 230 um misses 200 mV with 4.8 ohm of wiring or a gate low level of 0.15 V.
     - high
     - The budget is split into the device drop (about 150 mV), the wiring (at most about 4 ohm) and the driver's low level (at most 0.1 V), with the extracted pass-array resistance measured first.
     - Row pass_resistance on the extracted reference (8314 ohm um at ss_hot_low on commit 8d0242b, of which 2.75 ohm of R_on is wiring). The dropout budget of step 3a and row dropout after extraction in step 4b.
   * - R5
     - A fixed zero-load sink can't cover the pass leakage over the passives' spread. Sized for ff and 85 C with high passives it draws 27.6 uA with low passives, leaving 2.4 uA, and sized the other way VOUT rises to about 1.34 V.
     - high
     - The zero-load sink follows the leakage, and the study rejects any candidate with a fixed sink.
     - Row quiescent at ff_hot_high (step 3a on) and the crossing of ff with high passives (step 5). Not built yet.
   * - R6
     - The loop-gain probe between VOUT and VSNS missed loops that sense VOUT inside the cell. The follower candidate at zero load shows inner-loop damping near 0.01 by hand while the outer loop shows more than 45 deg.
     - high
     - VOUT touches only the pass drains, and every path that senses or feeds back from the output lands on VSNS, so one probe opens every loop.
     - A pytest case on the built LDO netlist and row phase_margin at 0 A (steps 3a and 4a). Not built yet.
   * - R7
     - The enable bench judged VOUT against its own final value. A bias stuck at zero current leaves VOUT near 12 mV with 240 ohm, and settle_us reads 0.1 us.
     - high
     - The bench runs to 20 us, and a measure that settle_us uses fails when VOUT at 20 us is more than 18 mV from 1.2 V.
     - Row enable_settle and a stuck-bias case in the enable bench's own test (step 3a). Not built yet.
   * - R8
     - Enable settling was not benched at zero load. At tt with a 1 uA divider, a 50 mV overshoot takes 5 us to clear.
     - high
     - The locked enable row runs at rload 1g as well.
     - Row enable_settle at 1g, open in signoff/pending until the enable bench exists (step 3a).
   * - R9
     - Tests that read report.json ran before signoff wrote it, so on a clean checkout they failed or skipped.
     - medium
     - R_on's prediction is a figure of the dropout deck, held by the locked row ron_prediction. Whatever reads the report runs after ``signoff run``.
     - Row ron_prediction (step 3a on). Nothing reads the report now. The datasheet generator of step 5 will read build/signoff/ldo/report.json after ``signoff run`` in ``make test``, with its own tests of a missing or stale report.
   * - R10
     - The plan put rows in signoff/pending that signoff refuses. A pending stretch row with nothing failing under it ends SIGNOFF FAIL, and ``ldo:datasheet`` ends SIGNOFF ERROR.
     - medium
     - Failing items stand under their own keys and unbuilt work under keys that name no configuration. Unmet stretch rows are printed, not listed.
     - Every CI run. signoff refuses a row under which nothing fails.
   * - R11
     - The plan released the LDO at step 5 while pending still held ``dsm:modulator``.
     - low
     - The LDO's sign-off is recorded in its datasheet, and no release is tagged until pending is empty.
     - signoff/pending, printed by every CI run.
   * - R12
     - Steps 3 and 4 were several times the size of a step (138 schematic runs for two candidates before sizing, a whole layout and its closure at once).
     - low
     - The steps are split into 3a, 3b, 4a and 4b, and the rival candidate runs only on the three deciding rows.
     - The order of work and the step named in each pending row.
   * - R13
     - A standard-threshold input pair can't bias at the 0.6 V common mode. At ss, 1.4 V and 10 uA a side the tail of an nfet_01v8 pair sits at -67 mV at 85 C and -121 mV at -40 C, and that of a pfet_01v8 pair at 1.62 V and 1.76 V.
     - high
     - The input pair is nfet_03v3_nvt inside its model bins (L 0.5 to 0.908 um), and cascodes go only where the headroom budget at ss_cold_low allows.
     - The headroom budget in doc/ldo.md, from benches headroom and mirror_sweep at ss_cold_low on commit b1cb354. The tail sits at 0.510 V against the cascode tail's floor of 0.19 V, a cascoded load would leave the pair 56 mV, so the load is a simple mirror, and the amplifier's output keeps 140 mV over its swing limit. Stretch row pair_nvt_vgs (199.7 mV at ss_cold_low and 10 uA a side, at most 300 mV) at the four corners of the LDO in signoff/prims.toml. Every LDO bench at ss_cold_low from step 3a part 2.
   * - R14
     - A follower can't pull the pass gate to its low level. A pfet follower stops at its VSG, 1.02 V at ss and 85 C, where 5 mA needs the gate at 0.25 V.
     - high
     - The driver pulls down with a common-source NMOS. An nvt follower may pull up only.
     - The dropout budget in doc/ldo.md (bench passdrop at ss_hot_low on commit b1cb354) with the gate at 0.1 V and at 0.05 V. 252 um leaves 13.7 mV at 0.1 V. The first candidate pulls G down with a common-source nfet and a class-B nfet, and in dropout nothing pulls it up. Row dropout at ss_hot_low and ss_cold_low and the gate's low level printed by the dropout bench (step 3a part 2). Not built yet.
   * - R15
     - The zero-load current grows as the pass gate settles below VIN. At ff and 85 C the bare 252 um device carries 18.8, 22.2, 26.2 and 41.9 uA with its gate 0, 10, 20 and 50 mV below VIN.
     - high
     - The zero-load gate level is held within 10 mV of VIN at ff_hot_high, the shunt turns on inside that window, and the quiescent budget counts the pass current at that level.
     - The quiescent budget in doc/ldo.md. At the 10 mV bound the reference carries 22.92 uA (bench passleak_gate at ff_hot_high, commit b1cb354), and the total is 27.22 uA, 2.78 uA under the row, because the adaptive currents start only above 30 uA of pass current (F21, F22, F27). The iq bench's print of the gate's distance from VIN and row quiescent at ff_hot_high (step 3a part 2). Not built yet.
   * - R16
     - A Miller-compensated two-stage candidate is too slow. A 4.9 mA ramp in 100 ns into 100 pF needs a loop natural frequency of at least 9e7 rad/s, while a Miller loop stable at 45 deg crosses below 2.5e7 rad/s at 0.1 mA and needs about 30 us to enable with a 1 uA divider.
     - high
     - No candidate puts a Miller capacitor on the gate node, and each candidate's step and enable response is worked by hand first.
     - The load-step and enable budgets in doc/ldo.md. The first candidate needs 185 uS from VSNS into G at 0.1 mA (bench passswing at ss_hot_low, commit b1cb354), and its sense chain gives 214.7 uS there (bench innerloop), 51.4 mV of ramp error. It misses at ff_hot_high (F26). Enable takes 3.07 us by hand at ss_cold_low. Rows load_undershoot and enable_settle at schematic level (step 3a part 2). Not built yet.
   * - R17
     - The plan's detector pulled the pass gate against the class-AB driver's native follower, whose current rises as the gate falls. At ss_hot_low a 60 mV fall of the gate raises the follower to about 6.3 uA against the detector's 4.7 uA mean, so the gate stops about 50 mV down and the pass device gives about 0.2 mA of the 5 mA.
     - high
     - In the rival the detector's current went into AD, the driver's input, which turns the follower off and opens the pull-down's switch, and the charge budget was written at AD with the pull-down's peak current (doc/ldo.md, Class-AB rival). The rival lost the study and was deleted.
     - Load bench on the rival on commit 43cb17b, 435.71 mV at ss_hot_low and 462.68 mV at ff_hot_high, against 601.40 and 656.00 mV for the first candidate, beside the hand budget in doc/ldo.md.
   * - R18
     - A proportional detector is a second loop of high gain. N C_d = 16 pF gives about 0.163 S from VSNS to the pass current, crossing near 1.6e9 rad/s at 5 mA, and with poles near 3e7 rad/s it is unstable whenever it fires.
     - high
     - The rival's detector was a triggered current. A comparator switches a bounded current onto AD while VSNS stands more than its trigger away from a copy that settles in 1.2 us, so it has no proportional gain to probe. Its current is bounded but its charge is not, and at ff_hot_high its two branches relayed after a 1 mA step.
     - Partial-step runs of the steps bench on commit 43cb17b: ripple_mv 0.30 mV at ss_hot_low and 293.70 mV at ff_hot_high on the rival, 1.20 and 0.026 mV on the first candidate (doc/ldo.md, Partial steps).
   * - R19
     - A current dead zone cannot tell a step from the loop's ringing and costs the step's charge. 30 mV in 100 ns passes 0.3 uA per pF, a 0.1 uA dead zone with N = 16 loses 0.16 pC, and ringing fires it above 16 mV at 1 MHz and 1.6 mV at 10 MHz.
     - medium
     - The rival's trigger compared a high-passed copy of VSNS with VREF, so X - VREF is VSNS less its low-passed copy, and tripped 25 to 30 mV from balance. The charge below the trigger (2.5 to 3.0 pC of the 100 pF) is in the hand budget. The steps bench runs the partial steps and prints the peak-to-peak VOUT in the last microsecond of each window, and the project's row step_ripple holds it at 12 mV on every corner.
     - benches/ldo/steps.sp with tests/unit/test_ldo_steps_bench.py on stand-ins (13 and 11 mV in both orders, a run that ends early, a missing and a garbled cell). Row step_ripple in ``signoff run signoff/ldo.toml``.
   * - R20
     - nfet_03v3_nvt is modelled only at nine discrete (W, L) bins in the kit's binned ngspice library, and W 2 um at L 0.9 um fails with "could not find a valid modelname".
     - low
     - No change to the design. Every deck of the project includes the kit's combined continuous models, which cover L 0.5 to 0.908 um at any finger width from 0.42 um.
     - Every run of signoff/ldo.toml and signoff/ldo_rival.toml on commit 43cb17b, which includes the combined library, with nfet_03v3_nvt at 40 um / 0.9 um, 8 um / 0.9 um and 2 um / 0.5 um, and no run voided by a model error.
   * - C1
     - The shutdown row passes when VOUT is not discharged. Bench passfloat at ff_hot_high lets VOUT float to 1.79 V while VIN draws 0.90 uA, inside the 1 uA shutdown_current row.
     - high
     - signoff/ldo.toml adds the binding row shutdown_vout (VOUT with EN low and no load at most 50 mV at every corner). A working discharge switch leaves 47.6 uA of pass leakage flowing at ff_hot_high, so shutdown_current is expected to stay unmet.
     - Row shutdown_vout, open in signoff/pending until the shutdown bench exists (step 3a). Bench passfloat.
   * - C2
     - Cold operation was first simulated after the layout was finished. At ss, 1.4 V and 10 uA a side, going from 85 C to -40 C raises the gate-source voltage of pair_n_w8_l1_abba from 667 to 721 mV and that of pair_p_w16_l1_abba_baab from 1016 to 1164 mV.
     - high
     - signoff/ldo.toml runs the corner ss_cold_low (ss, 1.4 V, -40 C, high passives) from the start, and the crossings run at schematic level before the topology is chosen.
     - Every ``signoff run signoff/ldo.toml`` at ss_cold_low. The schematic-level crossings stand in signoff/pending as study:crossings_schematic.
   * - F1
     - The native reference pair was drawn at L 1 um, past the 0.908 um where the kit's nfet_03v3_nvt models end, and no bench simulated it. ngspice stops on such a device with "could not find a valid modelname".
     - high
     - Every device of tech.py carries the length and finger-width edges of its model bins, and the generators refuse a size outside them. The reference is now pair_nvt_w8_l0p9_abba (4 fingers of 2 um at L 0.9 um), measured by bench pairoffset_nvt.
     - tests/unit/test_limits.py (nfet_03v3_nvt refused at L 0.495 and 0.91 um, drawn at 0.5 and 0.905 um). Stretch rows pair_nvt_offset_sigma and pair_nvt_offset_layout in signoff/prims.toml.
   * - F2
     - The native pair of the reference size has an offset sigma of 4.20 mV over 30 mismatch samples at tt (extracted, commit f6c7968), and 4.98 mV over 300 samples with its dummy rows (commit 7f66544). Through the 2:1 divider that is 8.4 mV of sigma at VOUT, so the worst of 30 samples would come near the 18 mV of row accuracy_mismatch before any other error is counted.
     - medium
     - None in the primitive, whose size is only a reference. The LDO's input pair is sized from this figure in step 3a. Sigma falls as one over the square root of the gate area, so about 2 mV needs roughly four to five times the area.
     - Stretch row pair_nvt_offset_sigma (missed) and row accuracy_mismatch of the LDO.
   * - F3
     - The one-row ABBA pair's wiring is not symmetric. Side A has the nearer gate and drain tracks, which gives -0.056 mV of offset without mismatch in pair_n_w8_l1_abba and -0.055 mV in pair_nvt_w8_l0p9_abba (extracted).
     - low
     - None now. The figure is under 3% of the mismatch sigma of either pair and inside the 0.1 mV stretch row. The two-row pattern is exactly symmetric and is the one to use where the last tenth of a millivolt matters.
     - Stretch rows pair_n_offset_layout and pair_nvt_offset_layout.
   * - F4
     - Magic writes "Unknown layer/datatype in boundary, layer=250 type=0" as an error for the marker that diff_pair places for the guard-ring deck, in the DRC and extraction logs of every pair. Magic drops the shape, and DRC, LVS and extraction are unaffected, but a routine error line in every sign-off log can hide a real unknown layer.
     - low
     - None. The guard-ring rule deck reads 250/0 from the GDS with KLayout. The marker stays off the kit's layers, because a kit layer under a matched group (an areaid, for example) would change the rules that DRC applies there.
     - Read in the logs of build/signoff/prims. No test checks the logs.
   * - F5
     - pass_array accepted sizes in ``Params.check()`` that ``layout()`` then refused, because the met1 over each source and drain region was fixed at 560 nm. ``Params(load_ma=6.6)``, ``Params(segments=4)``, ``Params(fingers=4)`` and ``Params(load_ma=10)`` each passed the check and failed to draw ("0.37 mA per region needs more met1 than 560 nm" for the first).
     - medium
     - Fixed on commit 8d0242b. The array is one row whose source met1 takes the widest strip that fits and whose drain met2 is sized for the region current. ``Params.check()`` refuses a load above what that strip carries (0.436 mA a finger at L 0.35 um) and names the least finger count. Every array of 24 fingers or more carries 10 mA.
     - tests/unit/test_pass_array.py draws the four cases and checks the drawn strip and bus widths. It also checks, for 30 finger and segment counts at 1, 5, 10 and 15 mA, that every size the check accepts is drawn and every refusal writes nothing. tests/unit/test_limits.py refuses 15.68 mA and draws 15.67 mA on 36 fingers.
   * - F7
     - The pass array's on-resistance depends on where the LDO's wiring lands on its buses. The VIN and VOUT pins sit at the middle of their met3 buses, and every figure of the cell is measured there. A copy of the reference with both pins at the left end measured 5195 ohm um at tt against 5143.
     - low
     - None in the primitive. The 0.2 ohm of an end-fed connection is inside the dropout budget's 4 ohm, and the LDO's layout should land on the middle of each bus.
     - Scratch run outside CI on commit 8d0242b (doc/primitives.md). Row dropout after extraction in step 4b.
   * - F6
     - The ``m`` and ``mult`` rule is checked on the built netlists only. A bench deck that instantiated a reference cell as ``xdut ... pair_n_w8_l1_abba m=2`` would simulate one pair where two were meant, and no test reads the decks under benches/.
     - low
     - None yet. A search of benches/prims finds no ``m=`` or ``mult`` on any instance today. The LDO benches of step 3a instantiate the cell once each.
     - Not covered by a test.
   * - F8
     - signoff refuses LVS of a cell whose schematic holds no device ("the schematic holds no device"), and extraction of a cell whose only net is the substrate ("0 fF ... of wiring"). A bare ring and a bare pair of n-channel dummy rows each failed one of the two in a scratch run.
     - low
     - The reference cells of guard_ring and dummy_row hold one wired device of the base MOS generator, so LVS shows that the ring ties the device's body and the cells carry more than one net. Rings and dummy rows are otherwise signed off inside the arrays that use them.
     - ``signoff run signoff/prims.toml`` on ring_p_nfet_w2_l0p5, ring_n_pfet_w4_l1_wide, dummies_nfet_w2_l0p5 and dummies_pfet_w4_l1.
   * - F9
     - Every dummy finger of an extracted cell is a device that takes its own mismatch draw, so a layout change that adds or removes devices redraws every sample of the fixed seeds. Adding the pair's dummy rows moved the 30-sample offset sigmas by -14%, -12% and +12% with no change to the matched devices.
     - medium
     - None in the design. A sigma is compared across layout changes over 300 samples, whose spread (about 4%) is stated with it. The LDO's 30-sample row accuracy_mismatch must keep a margin for the same redraw whenever its layout changes.
     - The 300-sample runs on commits c1de285 and 7f66544 in doc/primitives.md. Stretch rows pair_*_offset_sigma.
   * - F10
     - The guard-ring rule deck judges only groups under the marker, measures reach in a straight line where Magic grows a square, and does not know deep n-well (LU.2.1). It can fail a ring that Magic accepts, and it says nothing about cells without a marker, such as the pass array.
     - low
     - None. The deck is stricter than Magic's reach wherever both apply, and signoff's DRC runs Magic's full rules, latch-up rules included, on every cell. No cell of the project draws deep n-well.
     - tests/unit/test_guard_ring_deck.py. The drc check of ``signoff run`` on every cell.
   * - F11
     - A mim_array capacitor of more units gets less of the shared lane and spine wiring per unit, because every capacitor has the same lanes whatever its size. In mim_w4_l4_1to1to2 at tt, C1 and C2 (two units each) differ by 0.042% while C3 (four units) is 1.6% short of C1 + C2.
     - medium
     - None yet. The locked row mim_ratio holds two equal capacitors, which the half-turn symmetric pattern makes exactly equal. The integrator of the next release must allow for this error at 4 um units or take lanes that are not stacked.
     - Scratch build outside CI on commit 8a676ca (doc/primitives.md). No row measures an unequal ratio.
   * - F12
     - Magic's extraction rules give the mimcap type no capacitance to substrate, so the extracted bottom-plate parasitic leaves out the met3 plate under every capm (1.24 fF, 0.55% of C1, in mim_w5_l5_1to1). With it, the stretch row mim_bottom_plate would read about 5.4% at ff_hot_high against its 5% limit, where it reads 4.81%.
     - medium
     - None in the layout. The hand check in doc/primitives.md counts the missing area, and the row's met verdict at ff_hot_high rests on the extraction's omission. A switched-capacitor design must add the plate area under the capm to the parasitic by hand.
     - Stretch row mim_bottom_plate. Scratch build with 10 um units on commit 8a676ca.
   * - F13
     - ngspice bins a kit device of several fingers by another width than the extracted netlist, which holds one device a finger. At tt, nfet_01v8 written as w 8 um, nf 4 at L 1 um carries 48.9 uA where four devices of 2 um carry 46.5 uA (5% apart, 0.8 V on the gate and 0.9 V on the drain), and a nfet_01v8 unit of w 4 um, nf 2 at L 1 um stops ngspice with a fatal parameter error. pfet_01v8_lvt at w 42 um, nf 6 and L 0.35 um gives the same current as six fingers of 7 um.
     - medium
     - None yet. Binding rows are judged on the extracted netlists, which are binned finger by finger. Schematic-level figures of multi-finger n-channel devices can be off by several percent, which the schematic-level LDO study of step 3a must take into account, for example by writing one kit device a finger, which LVS merges as parallel devices. The mirror references avoid the fatal size.
     - A small ngspice deck on the kit's combined models at tt, outside CI. The mirror's schematic and extracted output resistance, 0.7% apart (doc/primitives.md).
   * - F14
     - From all nodes at 0 V, ngspice's operating point of mirror_p_1to2to2 at ss and -40 C lands on a false solution with IN far below ground, a ratio error of 74%, and a DC ramp of the input current does the same.
     - medium
     - The p-channel bench starts IN at half the supply, and both ratio benches print no figure when IN lies outside the supply, so a false operating point fails its row instead of passing it.
     - Benches mirror and mirror_p at every corner. The crossing at ss, 1.4 V and -40 C, run outside CI (doc/primitives.md).
   * - F15
     - The cascode mirror's branches are not wired exactly alike. Every unit's stack is the same up to its drain, but each branch has a met2 track of its own, so the drain risers of different branches differ in length by up to one track pitch (0.7 um) for each branch between them.
     - low
     - None. At 2 uA a unit the extra met1 of a riser (about 0.3 ohm for each 0.7 um) drops about a microvolt, against the mirror's 23 Mohm output resistance, and the ratio error of mirror_n_1to4 is 0.15% at worst against the 2% of mirror_ratio.
     - Row mirror_ratio and stretch rows mirror_p_ratio and mirror_simple_ratio at every corner.
   * - F16
     - ngspice drops the temperature coefficient of the kit's sky130_fd_pr__res_xhigh_po body, whose value in the model depends on the voltage across it. A bare unit of 0.69 um by 23.78 um reads 75000.6 ohm at 25 C and 74987.2 ohm at 85 C on the tt models, where the model's tc1 of -2.47e-3 per K would take it about 14% lower. Every divider figure at 85 C or -40 C is the value at 25 C, so the 1.2 Mohm divider draws 1.18 uA at ff_hot_high in simulation and about 1.35 uA in silicon.
     - medium
     - None in the primitive, because the ratio is unaffected. The LDO's quiescent budget at ff_hot_high and its enable and accuracy figures at -40 C and 85 C must take the divider's current from the model's coefficients by hand (about 13% lower resistance at 85 C with low passives, about 18% higher at -40 C with high passives).
     - A scratch deck on the kit's tt models outside CI (doc/primitives.md, divider). Not covered by a test.
   * - F17
     - The divider's ratio carries a systematic error of +0.016% (1:1) and +0.010% (1:2) at every corner, at schematic level and extracted. The kit's model lowers a body by about 5.3e-4 per volt that it sits above the substrate, and the upper arm sits 0.6 V higher than the lower one, which no placement can cancel.
     - low
     - None. It is 0.19 mV of VOUT, inside the 0.1% of the stretch row.
     - Stretch row divider_ratio at every corner, and the hand check in doc/primitives.md.
   * - F18
     - The divider's common centroid is checked on the unit positions that layout() reports from its pattern, and LVS merges each arm's series units before it compares them. A wiring fault that joined a unit of one arm into the other arm's chain, and another the other way, would keep both arms' lengths and pass both checks with the centroid broken.
     - low
     - None yet. A test that follows the met1 stubs and met2 tracks of the GDS from TOP to BOT would close it.
     - Not covered by a test. tests/unit/test_divider.py checks the reported centroids and the schematic's chains.
   * - F19
     - The extracted divider adds Magic's head contacts, li and metal (about 31 ohm a unit, 0.5 kohm of 1.2 Mohm) to the model's own head resistance of 188.2 / (w - 0.056 + 1.41) ohm at each end, so the head contact may be counted twice.
     - low
     - None. It is 0.04% of the total, alike in both arms, and moves the extracted ratio by less than 1e-4%.
     - Extracted and schematic totals of bench divider (doc/primitives.md).
   * - F20
     - The divider's ratio mismatch takes a large share of the LDO's accuracy_mismatch row. Over the 30 fixed seeds at tt the ratio error of divider_w0p69_1to1 reaches -0.58% (7 mV of VOUT), with a sigma of 0.261%, and 0.299% over 300 samples. At 0.35 um the same divider would have a sigma of about 0.61%.
     - medium
     - The reference uses 0.69 um units, and the stretch row divider_ratio_sigma holds the sigma to 0.4%. The LDO's budget for accuracy_mismatch must count the divider beside the input pair (F2), and 1.41 um units would halve the divider's share at about four times the area.
     - Stretch row divider_ratio_sigma, and row accuracy_mismatch of the LDO.
   * - F21
     - The first candidate's shunt, clamp and slew-rate enhancer switched at fixed currents (0.125 uA) inside the range that the sense device MC covers in regulation (31 nA at zero load to 2 uA). By hand at tt the shunt would carry 35 uA at 50 uA of load and 122 uA at 5 mA, and at zero load the enhancer sat at its trip.
     - high
     - Every trip point is a ratio of the pull-down current, which MC follows in regulation. The shunt starts at 9/64 of it (the balance plus 12.5%), the enhancer at 1/16 (half the balance), and the clamp is gone, because the pull-up's own capacity holds G 4.1 mV under VIN at ff_hot_high.
     - The candidate's description and quiescent budget in doc/ldo.md. The iq bench's print of the gate's distance from VIN, the load and enable benches at schematic level (step 3a part 2). Not built yet.
   * - F22
     - The load-sensing replica of 1/100 (one 2.52 um finger into an nfet diode) reads 3.35 times its share of the pass current at ff_hot_high with the gate 10 mV under VIN, because narrow fingers leak more and its drain sits 1.36 V under VIN. The quiescent budget came to 34.7 uA.
     - high
     - The replica is one 7 um finger of the pass device (1/36) with its drain held near VSNS by a p-channel cascode, which reads 1.03 times its share in a scratch run of the schematic reference at ff_hot_high. The adaptive parts start only above 30 uA of pass current, so the zero-load leakage does not raise them.
     - The quiescent budget in doc/ldo.md (27.22 uA at the R15 bound). Row quiescent at ff_hot_high (step 3a part 2). Not built yet.
   * - F23
     - The candidate's sense chain (mirror units of 2 um / 1 um and 4 um / 1 um) lagged 41 to 58 deg at the inner loop's natural frequency. With the real 100 pF and the pass array's gate, no single damping zero gave more than 17 deg of phase margin at loads from zero to 500 uA (scratch decks of the review, kit devices at ss_hot_low and tt).
     - high
     - Mirror units of 1 um / 0.5 um and 1 um / 0.35 um. The bench innerloop reads 4 to 17 deg of lag at w0 and 44.3 to 84.3 deg of margin with one ideal zero at 0.4 w0 at every corner and load.
     - Bench innerloop, run with ``--at iload=50u,100u,500u,5m`` (doc/ldo.md, load step). Row phase_margin on the loop bench with the outer loop and a real zero (step 3a part 2). Not built yet.
   * - F24
     - The load-step budget took the sense device's gm from ideal weak inversion (28.9 uS at 1.25 uA), where the kit gives 20.9 uS. The ramp error by the same formula was 67.5 mV, not the 48 mV written.
     - high
     - The budget uses the kit's gm (bench headroom, 33.2 uS at 2 uA in saturation at ss_hot_low) and reads the chain by AC (bench innerloop). MC runs at 2 uA at 0.1 mA.
     - Bench innerloop at every corner (51.4 mV at ss_hot_low). Row load_undershoot at schematic level (step 3a part 2). Not built yet.
   * - F25
     - In saturation the sense device's threshold falls below zero at the fast corners (-190.8 mV at 31 nA and -70.7 mV at 0.385 uA at ff_hot_high), so VC must rise above VSNS. At the crossing of ff, 85 C and 1.4 V the shunt holds MC near 0.181 uA, VC must reach about 1.307 V, and the amplifier's output stops near 1.277 V (VIN less 4 kT/q at 85 C). The outer loop loses control and VSNS settles about 30 mV low, against the 18 mV of row accuracy (benches headroom and passleak_gate at that corner in a scratch configuration, and a hand calculation).
     - high
     - None yet. A body on VIN raises MC's VSG by 36 mV at that corner but takes 38 mV from the bottom of VC's range at ss_cold_low, and a longer MC does the same at a higher cost. The amplifier's output range must widen or VC must be shifted.
     - The crossing of ff, 85 C and 1.4 V at schematic level (study:crossings_schematic, step 3b). Not run yet.
   * - F26
     - The candidate misses the load step at ff_hot_high. At 0.1 mA the pass gate sits 110 mV under VIN, so the pull-up units run at the edge of saturation and the chain gives 112.6 uS instead of 277 uS. The ramp error by r / (C w0^2) is 94.4 mV against 60 mV.
     - high
     - None yet. The gain must come from a device that keeps its voltage at light load, for example MC's current steering the pull-down nfet as well as the pull-up.
     - Bench innerloop at ff_hot_high with 0.1 mA. Row load_undershoot at ff_hot_high at schematic level (step 3a part 2), which stands in signoff/pending until met.
   * - F27
     - The quiescent budget left out the bias branches that its mirrors need (an n-side input branch and the cascode bias of the tail), at least 0.38 uA at ff_hot_high.
     - medium
     - The bias line counts 0.75 uA at tt for the follower and both branches.
     - The quiescent budget in doc/ldo.md. Row quiescent at ff_hot_high (step 3a part 2). Not built yet.
   * - F28
     - The enable budget settled to 18 mV, while the enable row counts the last exit from 1% of the final value (12 mV), and took VC's level with a load rather than with none.
     - low
     - The budget settles to 12 mV and takes VC at MC's no-load current of 31 nA (0.903 V at ss_cold_low), 3.07 us in all.
     - The enable budget in doc/ldo.md. Row enable_settle at 1g (step 3a part 2). Not built yet.
   * - F29
     - The headroom bench first measured the sense device diode-connected, where its drain sits only VSG under its source. At ff_hot_high it read 98.7 mV at 2.5 uA, while in saturation it needs 35.0 mV, so the bench hid the top of VC's range.
     - medium
     - The bench holds the device with its gate 0.5 V above its drain, and also prints it at 0.385 uA and 31 nA.
     - Bench headroom and its test, whose second simulation holds each device at the printed level and reads its current back.
   * - F30
     - The kit's xhigh_po model lowers its body resistance with the voltage across a unit and turns it negative some hundred volts across one. A cold operating point of the LDO at 5 mA at ss_hot_low settled with the divider's middle at 740 V and VOUT at 0.58 V, and other runs stop with "out of range for ^" inside a Newton step, which voids them.
     - high
     - The benches start from a nodeset near regulation and reach 5 mA by a load sweep, the dropout sweep ends at 1.2 V, and junctions hold MID between a diode under VSS and a diode over VIN. The inner nodes followed later (F42).
     - Runs of signoff/ldo.toml; none was voided on commit da6f28b or later.
   * - F31
     - Mirror units of pfet_01v8_lvt at 0.35 um and nfet_01v8_lvt at 0.5 um in weak inversion carry 1.8 to 2.0 times and 1.24 times more current at 1.2 V across them than at 0.4 V. The first drawing's matched source and sink of the damping buffer differed by 2.7 times, and the cell settled with VOUT at 0 V at tt.
     - high
     - Units of 1 um length, whose ratio error is 1.04 (p) and 1.16 (n). This lowers the mirror poles (F35).
     - A scratch sweep of one device at tt, not committed. Rows accuracy and quiescent on the schematic at four corners.
   * - F32
     - An nvt pair with a simple pfet mirror load had a gain near 20, and its drains sat 0.27 to 0.56 V apart, so VOUT read 1.226 V at tt and 1.264 V at ff_hot_high.
     - high
     - A folded-cascode amplifier, which holds both drains of the pair at one level.
     - Row accuracy on the schematic, 0.94 to 7.98 mV at four corners.
   * - F33
     - With the pull-up's capacity four times the pull-down, the gate rested 41 mV under VIN at ff_hot_high with no load and the cell drew 34 uA.
     - high
     - A gate clamp that the sense diode turns on when it carries more than 2 d, so that MC sinks the leakage and the gate sits on VIN.
     - Bench iq at ff_hot_high, 26.08 uA with the gate 2.3 mV under VIN.
   * - F34
     - Load-adaptive bias from a replica of the pass gate gave the opened loop a negative return at low frequency, because a fall of the gate raises the pull-down at once, and the cell oscillated.
     - high
     - Removed from the first candidate, which runs a fixed d.
     - Attempts 1 and 2 in doc/ldo.md, Inner loop.
   * - F35
     - The first candidate's inner loop crossed at 4 to 13 MHz with a load, with phase margins of -60 to -124 deg, because the gate's pull-up came through two current mirrors at 62.5 nA whose poles lay below the crossing. Indirect compensation from VSNS through a common-gate buffer did not help, since the buffer passes the capacitor's current only up to gm / C_f (about 1.2 MHz for 0.5 uA and 2 pF in a scratch run), above which the gate integrates again.
     - high
     - A capacitor of 1.5 pF from VSNS to the gate gives the gate a flat gain of about 0.8 of VSNS above the mirrors' poles (F37), the pull-up mirror runs 1:1, and the amplifier's integrator sits well under the zero-load crossing (doc/ldo.md, Inner loop).
     - Row phase_margin on the schematic, 51.0 to 111.3 deg over the 16 runs.
   * - F36
     - The load bench never checks VOUT before the step, so a stand-in stuck at VIN reads 9.8 mV for both figures. The bench runner passes an element without a value, which ngspice only warns about, and the iq deck then prints 0.
     - medium
     - The load bench judges each step from VOUT just before its edge, which must lie within 18 mV of 1.2 V (row accuracy's bound), and prints no figure for a step that starts out of regulation. The element without a value stays a listed miss, marked xfail in the iq bench's test.
     - tests/unit/test_ldo_load_bench.py (the stuck stand-in and levels 17.5 and 18.5 mV off on either side, before either edge) and test_ldo_iq_bench.py.
   * - F37
     - The plan rules out a capacitor on the gate node, and the candidate now has one from VSNS. The gate then follows VSNS rather than VIN at 100 kHz, so the rejection of ripple on VIN falls from 31 to 59 dB to -0.6 to 1.9 dB (with the capacitor left open the reviewer's scratch run read 40.6 dB at tt, 100 uA).
     - medium
     - None in this candidate; psrr_100k is a stretch row and is printed as missed. Step 3b weighs it against the rival.
     - Bench psrr on the schematic.
   * - F38
     - With a 1 uA divider the pass device's transconductance at zero load put the loop's crossing near 2 Mrad/s, too close to the amplifier's integrator, and at ff_hot_high MC had to sink 3.7 uA of leakage, which a 1 um by 4 um device did only with VC at 0.11 V, so the loop had no crossing. MC's current was also copied once more from VIN, 4.1 uA of the quiescent figure.
     - high
     - The divider draws about 16 uA (four xhigh_po units of 5.73 um by 48 um), which exceeds the leakage at ff_hot_high, so MC carries about d at every corner and the gate sits 9 mV under VIN there.
     - Bench loop at ff_hot_high with no load (79 deg), bench iq (27.68 uA at ff_hot_high), and bench accuracy at ff with high passives in a scratch run (2.46 mV).
   * - F39
     - The slew-rate enhancer and the clamp tripped at d/2 and 2 d, which is about 25 mV at VSNS, so any ringing fired them and enable ended in a relay oscillation between the two.
     - high
     - They trip at d/8 and 8 d.
     - Bench enable at four corners and three loads.
   * - F40
     - At start-up the amplifier integrates VC upward while VOUT is still low, and the cell overshoots to the pass device's limit (1.277 V at ss_cold_low into 240 ohm) before VC comes back at its slow rate.
     - high
     - VC waits on VREF with EN low, near the middle of its settled levels over the corners (0.46 to 0.74 V), and a copy of the enhancer's diode sinks VC while the enhancer is on. Larger holds pulled VC below its level at ss_hot_low.
     - Bench enable, every run prints a figure.
   * - F41
     - The enable row misses. The outer loop's time constant is about 4 us, and it cannot be cut much, because the amplifier's integrator must stay under about a quarter of the zero-load crossing for the loop to keep its margin.
     - high
     - None in this candidate. Step 3b runs the rival on enable.
     - Row enable_settle on the schematic, 7.8 to 18.7 us, in signoff/pending.
   * - F42
     - The divider's inner nodes can also settle hundreds of volts out. A loop run at ss_hot_low and 50 uA settled with the inner node at -295 V and VOUT at 3.4 V, and the reviewer's cold start from the off state at ss_hot_low found VOUT at 3.57 V with 358 to 407 V across each upper unit.
     - high
     - The benches seed the inner nodes too and step the sources rather than gmin when a solve fails. ngspice skips a nodeset on a node that does not exist with only a warning in the log, so a test resolves every seeded node of every bench in the built netlist, and a renamed inner node fails it. No test solves from the off state yet (listed).
     - Runs of signoff/ldo.toml, with no voided run; tests/unit/test_nodeset_rule.py.
   * - F43
     - The load step misses by about ten times. Within the 100 ns edge only the capacitor path moves the gate, by about 0.8 of VOUT's fall, and the gate must travel 0.45 V, so VOUT falls about 0.56 V. MC is cut off during the step and the enhancer's diode charges from d/2 and fires only after VOUT has bottomed.
     - high
     - None in this candidate, after three attempts (doc/ldo.md, Load step). The reviewer proposes a capacitive step detector into the enhancer and a matching dynamic pull-up. Step 3b runs the class-AB rival.
     - Row load_undershoot on the schematic, 456.6 to 656.0 mV, in signoff/pending.
   * - F44
     - On the schematic the loop's phase does not reach -180 deg below 10 GHz, so a bench that stops there prints no gain margin. The loop bench now sweeps to 10 THz and reads the margin at 37 to 416 GHz, far above any frequency at which the cell works, where the schematic holds no wiring, so the figure says little about silicon.
     - low
     - The bench prints the frequency of the reading (`gm_hz`) beside the margin, and the extracted netlist of step 4b, with its wiring, reads the margin again. The figure stays a stretch row and gates nothing.
     - Bench loop, 47.97 to 66.50 dB on the schematic on commit 8ba743c; tests/unit/test_ldo_loop_bench.py checks gm_hz against the analytic loops.
   * - F45
     - Every generator accepted any size that the kit's models cover. A random draw on commit 3e942a4 (seed 20261225) gave pass arrays of four fingers of 986.86 um at L 19.235 um and of ten fingers of 761.10 um. Each took over two minutes to draw and came to 393 and 593 MB of GDS, and a sign-off run holding them finished neither DRC nor LVS in 30 minutes on 3 cores. Pairs, rings and dummy rows of 530 to 820 um fingers and a mim array of 26.6 um by 23.8 um units in 3 by 14 could not be judged either.
     - medium
     - Every generator has a range with a greatest value for each size, in the tables of the primitive reference, and ``Params.check()`` refuses a size past it before anything is written. The cells with every greatest value at once (``cells.GREATEST``) are signed off outside CI with ``make greatest``, which lowered two bounds (F47).
     - tests/unit/test_limits.py, a case just past and one at each greatest value, a test that the greatest cells reach every bound, and one that the tables give the code's values. ``make greatest`` on commit 9e73b48, in the primitive reference (Greatest sizes).
   * - F46
     - The guard-ring rule deck judged only the diffusion that touches a marker. A copy of pair_p_w16_l1_abba_baab whose marker was cut down to the upper row (6.658, 2.744 to 13.389, 7.594 um), with the lower row moved 7 um down into a larger ring, passed at 4.538 um, although that row lies 17.131 um from the nearest licon.
     - medium
     - Each ring of the group's type that holds the group judges every diffusion in its hole, dummy rows included. Diffusion that the ring cannot judge fails the ring with the place of the first piece, and a ring that judged everything ranks before one that did not. The figures of the reference cells are unchanged. Diffusion outside every ring of the group's type is still not judged by the deck, and Magic's DRC is the check for it.
     - tests/unit/test_guard_ring_deck.py, on the case written by tests/cases/guard_ring/shrunk_marker.py (far row below and above the marker, and the row in place), with diffusion of the other type in p-tap, n-tap and resistor rings, and n-diffusion in a resistor ring. ``make rings`` on every cell of cells.MATCHED.
   * - F47
     - Two first choices of a greatest size broke the latch-up reach. A dummy_row cell of 10 um dummies around a device of 10 um fingers failed Magic's LU.2 at 11 points, and a mirror of 20 um units put the point between its two rows 15.701 um from the nearest ring contact. Magic passed the mirror, because it grows its reach as a square, but the guard-ring rule deck measures a straight line.
     - medium
     - The greatest dummy width is 4 um (farthest diffusion 12.891 um) and the greatest mirror unit 16 um (13.701 um).
     - ``make greatest``, in the primitive reference (Greatest sizes).
   * - F48
     - The guard-ring rule deck could not judge the greatest mirror. Its 1.7 mm rows hold thousands of points at the same farthest distance, and resolving each to 0.01 nm took 3.2 million steps (108 s) in a scratch count with the limit raised, past the deck's limit of 2 million, so the deck failed with "not found within 2000000 steps".
     - low
     - The farthest point is found to 1 nm, the step in which the figure is printed, and to 0.01 nm only while 15 um lies between the best point and the greatest bound left, so the verdict is decided as before. The same scratch count gave the mirror 0.4 million steps (27 s).
     - tests/unit/test_guard_ring_deck.py, three contacts about a point off every split of the box at 15 um plus and minus 0.02 and 0.5 nm (the case 0.02 nm past the limit passes wrongly when the finer step is turned off in a scratch call) and 400 nm inside. ``make greatest``.
   * - F49
     - In the rival the native follower could not bring the gate near VIN. The folded cascode's output stops about 0.2 V under VIN and the follower keeps 17 to 70 mV between gate and source at tt (its body on VSS), so with no load at tt the gate stayed 0.14 to 0.2 V under VIN and at 50 uA the amplifier's output sat at the top of its range. A keeper from VIN then had to hold the gate, and its slow mirror nodes put poles in the loop at light load (-144.7 deg at tt with no load on commit 67b41a5, and 0.7 deg at 50 uA in a scratch run of the same netlist).
     - high
     - The rival's last form held the gate with a diode-connected copy of the pass device at 1:50, which put the gate's pole at gm_p / 50 over the gate's capacitance and gave 42.5 to 79.5 deg at 50 uA and 500 uA over the four corners (commit 43cb17b), but not at zero load (F53) nor at 5 mA at ss_hot_low and ss_cold_low, where the loop gain at 1 Hz is about -100 dB (F52) and the bench of F53 reads -129.7 and -107.8 deg. It cost the dropout row (F52). The first candidate's sense mirror pulls its gate up and is not affected.
     - Loop bench on the rival on commits 67b41a5 and 43cb17b (doc/ldo.md, Class-AB rival).
   * - F50
     - The rival's keeper waited behind a comparator whose threshold current was 6.6 nA. With EN low nothing held the keeper's gate up, so at start-up the keeper held the pass gate on VIN and VOUT stayed at 0 V to the end of the enable run at ss_cold_low (scratch run on the netlist of commit d6cee94).
     - high
     - A pfet held the keeper's gate on VIN while EN was low (commit 67b41a5), and the keeper was later removed with the gate diode of F49.
     - Enable bench on the rival at ss_cold_low, 8.0 to 16.7 us on commit 67b41a5.
   * - F51
     - A triggered detector at microampere bias cannot meet row load_undershoot. VOUT reaches a 25 to 30 mV trigger 10 to 11 ns into the edge and the row's 60 mV is spent at 15.6 ns, while the rival's comparator reached full output 20 to 40 ns after the trip (a probe of the load step at ss_hot_low).
     - high
     - None. The row needs the pass current to follow the load within about 1.2 ns (Budgets, Load step), and neither candidate has a path that fast inside the quiescent row. The row stays in signoff/pending with the first candidate's figure after three attempts on it.
     - Load bench on both candidates on commit 43cb17b (doc/ldo.md, Choice).
   * - F52
     - A gate held by a diode-connected copy of the pass device leaves the pull-down the copy's current to carry. In dropout the copy carries milliamperes and the gate does not reach 0.1 V, so the rival gave no dropout figure at ss_hot_low and ss_cold_low, and at 5 mA at ss_cold_low its pull-down's bias fell short and VOUT fell 1479 mV (row accuracy).
     - high
     - None, because the rival lost the study. A rival that kept the diode would need a limit on the copy's current or a switch that opens it in dropout.
     - ``signoff run signoff/ldo_rival.toml --only spec`` on commit 43cb17b.
   * - F53
     - The loop bench unwrapped the phase from 1 Hz and took 180 deg plus the phase at each crossing as the margin, so a loop whose phase rose past +180 deg printed margins above 180 deg. The rival printed 325.79 and 376.55 deg at zero load, where the phase at the crossing lay 34 deg past and 17 deg short of -180 deg, and the row would have counted both as met.
     - high
     - The bench brings every margin into (-180, 180] deg before it keeps the least, and reads the gain margin at a crossing of any odd multiple of 180 deg. On the rival's netlist it reads -34.2 deg at tt and 16.6 deg at ss_cold_low with no load. Beside a pole pair that rings between two points of the sweep, the direction of that step's phase is a guess, so the gain margin can still be read wrongly there.
     - tests/unit/test_ldo_loop_bench.py on stand-ins whose phase is a turn off (a ringing pair below the crossing, two crossings with the worse first and last, a conditionally stable loop, margins of 44 and 46 deg), and a listed miss for the gain margin beside a ringing pair (two cases). Bench loop in ``signoff run signoff/ldo.toml``, 79.13 to 92.38 deg at zero load as before.
   * - F54
     - signoff read a ripple figure of the steps bench under about 0.1 mV as a figure printed without its unit's prefix and left row step_ripple unmeasured ("seems not to be printed in mV"), although a settled output rings far less than a millivolt.
     - low
     - The steps bench lists ripple_mv in ``as_printed`` in signoff/ldo.toml.
     - Row step_ripple in ``signoff run signoff/ldo.toml``.
   * - F55
     - The notes read enable's 20 us figures as settled, one mismatch draw as the row's margin, phase margin as held everywhere.
     - medium
     - They now say lower bounds, one draw only, and the configuration's corners.
     - No test. Rows in signoff/pending.
