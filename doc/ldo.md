# LDO notes

The LDO is drawn at schematic level as its first candidate, which the design study of step 3b chose over the class-AB rival. Its plan, ports and specification are those of the architecture and the locked limits. This page holds the first candidate with its figures at every corner, the rival with its hand budget and its figures on the deciding rows, the choice, the budgets that sized the pass device and bias, and the rules that the project adds for steps 3a to 5, with the run that showed each need.

## First candidate

The first candidate is the follower core of the plan, drawn as the Hdl21 module `cayldo/blocks/ldo/follower.py` and built to build/spice/ldo.spice as the cell `ldo`. A sense device MC (pfet_01v8_lvt, 1 um by 4 um in a well of its own on VSNS) has its source on VSNS and its gate on VC, the output of the outer error amplifier, so the inner loop holds VSNS one source-gate voltage above VC. The current of the sense diode is mirrored into a p-channel diode and from it 1:1 into the pass gate as the pull-up, against a pull-down of one d, so in regulation the sense diode carries d. A capacitor from VSNS to the gate moves the gate with VSNS above the mirrors' poles. Every device is a kit device, and every path that senses the output lands on VSNS (tests/unit/test_vsns_rule.py reads the built netlist for it).

| Part | Devices | Current at tt |
| --- | --- | --- |
| pass device | pass_array_f7_n36_s6, 252 um of pfet_01v8_lvt at L 0.35 um | load |
| sense device MC | pfet_01v8_lvt 1 um / 4 um, body on VSNS | d |
| sense mirrors | cascode_mirror cells of nfet_01v8_lvt and pfet_01v8_lvt, 1 um / 1 um units, 1:1 into the gate | d into the gate |
| gate pull-down | two units of the d line | d = 62.5 nA |
| capacitor to the gate | three mim units of 16 um from VSNS to the gate, 1.5 pF | none |
| slew-rate enhancer | when MC carries under d / 8, the rest of d / 2 flows into a diode mirrored 1:32 onto the gate | at most 16 d |
| gate clamp | pfet_01v8 from VIN to the gate, turned on when MC carries more than 8 d, slowed by one mim unit | off in regulation |
| error amplifier | nfet_03v3_nvt pair of 40 um / 0.9 um a side (VREF against VSNS / 2), folded into pfet_01v8_lvt cascodes, cascoded nfet_01v8_lvt mirror load, 5 pF of mim on VC | 0.19 uA tail, 0.375 uA in each folding source |
| VC preset and hold | an nfet that ties VC to VREF with EN low, and an nfet copy of the enhancer's diode that sinks VC while the enhancer is on | none in regulation |
| bias | nfet_03v3_nvt follower from VREF onto 1.2 Mohm of poly, mirrored from a pfet_01v8_lvt diode | 0.5 uA |
| divider | divider_w5p73_1to1, four xhigh_po units of 5.73 um by 48 um, VSNS to VSS, MID to the amplifier, with junctions that hold MID between a diode under VSS and a diode over VIN | 16.5 uA |

The divider draws more than the pass device leaks at ff_hot_high (18.9 uA with the gate on VIN), so at zero load the gate sits a few millivolts under VIN and MC carries about d at every corner of the configuration. MC remains the sink for any leakage beyond the divider, and the clamp then holds the gate on VIN, where the leakage is least. The folded amplifier holds both drains of the input pair at one level, so its systematic offset does not move with VC. With EN low a pfet pulls the gate to VIN, the bias follower is switched off, VC waits on VREF and an nfet from VSNS to VSS discharges VOUT.

The candidate departs from the plan in two places. It has a capacitor on the gate node, which the plan rules out, because without a flat path from VSNS to the gate its inner loop could not be made stable (Inner loop, below), and the gate then follows VSNS rather than VIN, which costs the ripple rejection (review row F37). It has no load-adaptive bias and no shunt device beside MC (review row F34). The divider draws 16.5 uA rather than the 1 uA of the budgets below.

## Schematic figures

Every figure comes from `signoff run signoff/ldo.toml` on commit 8ba743c, on the schematic of `ldo` (no layout yet), and is the worst over the loads of the row at that corner. The mismatch row ran 30 samples at tt.

| Row | Limit | tt | ss_hot_low | ff_hot_high | ss_cold_low |
| --- | --- | --- | --- | --- | --- |
| dropout (mV) | 200 | 124.95 | 149.66 | 123.86 | 129.71 |
| quiescent (uA) | 30 | 20.15 | 17.43 | 27.68 | 16.96 |
| enable_settle (us) | 5 | 10.76 | 17.06 | 13.30 | 18.70 |
| load_undershoot (mV) | 60 | 558.82 | 601.40 | 656.00 | 456.58 |
| phase_margin (deg) | 45 | 83.32 | 51.03 | 79.13 | 64.26 |
| accuracy (mV) | 18 | 1.10 | 1.80 | 2.14 | 0.52 |
| accuracy_mismatch (mV) | 18 | 15.59 worst of the schematic's 30 samples, and another draw of 30 fails the row | | | |
| ron_prediction (%) | 20 | -3.94 | -4.29 | -4.74 | -4.22 |
| psrr_100k (dB, stretch) | 20 | 0.07 | -0.39 | 0.53 | -0.63 |
| on_resistance (ohm, stretch) | 40 | 24.99 | 29.93 | 24.77 | 25.94 |
| dropout_half_load (mV, stretch) | 100 | 65.04 | 78.19 | 65.01 | 67.71 |
| load_overshoot (mV, stretch) | 60 | 481.60 | 188.51 | 530.29 | 191.36 |
| gain_margin (dB, stretch) | 10 | 56.84 | 47.97 | 57.08 | 50.95 |
| shutdown_current (uA, stretch) | 1 | 0.26 | 0.54 | 47.73 | 0.00 |
| shutdown_vout (mV) | 50 | 0.05 | 0.17 | 9.63 | 0.00 |
| step_ripple (mV) | 12 | 0.09 | 1.20 | 0.03 | 0.21 |

The row step_ripple and its bench came with the study of step 3b, and its figures come from the run of `signoff run signoff/ldo.toml` on the commit that deleted the rival, in which every other figure of the table came out as above. With the schematic pass array, the dropout, quiescent, phase margin, accuracy, R_on prediction, shutdown and partial-step rows hold at the four corners of the configuration, and enable and load step miss. Every run printed its figure. The mismatch row holds on the schematic's 30-sample draw only. The pass array's extracted view holds more device instances, so the fixed seeds draw every sample anew (review row F9), and that draw of 30 fails the row. The row therefore holds by its draw and not by margin, and the layout's extracted netlist will redraw it again. The extracted pass array also takes margin from the case of 1.4 V and 5 mA. There the pass device works just above its dropout, and the array's wiring adds to its drop, so the device sits nearer to triode. With the extracted array in the cell, phase margin fails at ss with low passives, 85 C, 1.4 V and 5 mA, a crossing that the configuration does not run (study:crossings_schematic in signoff/pending). The loop's phase reaches -180 deg only between 37 and 416 GHz (`gm_hz`), so the loop bench sweeps to 10 THz, and the gain margin is read far above any frequency at which the cell works, where the schematic holds no wiring (review row F44). At tt with no load the phase is -160 deg at 10 GHz, where the loop gain is 74 dB down (a scratch copy of that run with the sweep printed). The figures of the other rows agree with those of the run on commit 958d803 to the two decimals of the table; only the loop bench changed between the two. The load bench's check of VOUT before each edge, added after it on commit 46ec7e3, left the load figures as they were (`signoff run signoff/ldo.toml --only spec`). The gate's lowest level in dropout is 0.6 to 12 mV (bench dropout, R14), and the gate sits 9.0 mV under VIN at ff_hot_high with no load (bench iq, R15). The enable figures are long because VC starts from VREF and settles with the outer loop's time constant (Inner loop), and at ss_hot_low and ss_cold_low with 240 ohm they are lower bounds (Enable). At ff_hot_high the pass device leaks 47.7 uA with EN low, so shutdown_current stays missed as the shutdown section below foresaw.

## Inner loop

The sketch of the budgets took the pull-down from a one-finger replica of the pass device, so that d and the loop's speed follow the load. Drawn that way, the loop opened at the probe had a negative return at low frequency (a fall of the gate raises the pull-down at once, and with VOUT held the gate runs away), and the cell oscillated in every transient bench. The attempts on the inner loop, each run on the schematic at tt with the loop bench at 0, 100 uA and 5 mA unless the line says otherwise (scratch runs of benches/ldo/loop.sp with the cell built from the candidate's parameters):

| Attempt | Change | Phase margin at 0 / 100 uA / 5 mA (deg) |
| --- | --- | --- |
| 1 | replica-driven d with a ceiling of 2.4 uA, damping of 2 mim units | 27.1 / -97.6 / -139.4, with the return negative at low frequency |
| 2 | the adaptive part of d low-passed at about 2.4 us and its ceiling lowered to 0.5 uA | still oscillating in the load transient at tt |
| 3 | damping capacitor raised from 2 to 8 units | 42.0 / -111.7 / -145.5 |
| 4 | no load-adaptive bias, fixed d of 62.5 nA | 8.6 / -59.1 / -112.4, with the return positive at low frequency |
| 5 | the damping capacitor's current through an nfet common-gate buffer straight into the gate | 16.7 / -12.6 (50 uA) / 2.0 |
| 6 | a capacitor of 4 pF from VSNS to the gate, 1:2 sense mirrors, a 12 uA divider | 91.4 (50 uA) / 99.0 with a load, but no reading at zero load, where the phase rose past +180 deg, and enable rang |
| 7 | as 6 with 1:1 mirrors, a 16.5 uA divider, the enhancer and clamp at d/8 and 8 d, VC preset and held | 83.3 / 92.2 (50 uA) / 101.0, and 51.0 to 111.3 over the four corners |

The loop gain is (r + w_z / s + w_z w_a / s^2) x gm_p x Z_L, where r is the share of the gate's capacitance that the capacitor from VSNS makes up (about 0.8), w_z the ratio of MC's transconductance through the mirrors to that capacitor, w_a the amplifier's integrator (its transconductance over twice its 5 pF), and Z_L the load's impedance with 100 pF. Above the output pole the capacitor path alone crosses at r gm_p / C_L, which at zero load depends on the pass current that the divider sets (about 3 Mrad/s for 16.5 uA). The two integrators must stay under it (by hand at tt, w_z is about 1.1 Mrad/s and w_a about 0.26 Mrad/s), or the gain dips below one where the integrating and proportional paths cancel and the loop crosses again with little margin. This bounds the outer loop's time constant at about 4 us, which sets the enable figures. The buffer of attempt 5 passes the capacitor's current only up to its gm over the capacitor (1.2 MHz for 0.5 uA and 2 pF), above which the gate integrates again.

The slew-rate enhancer and the clamp first tripped at d/2 and 2 d, only about 25 mV at VSNS, and every ringing fired them, so enable ended in a relay oscillation between the two. Tripping at d/8 and 8 d cured it. At start-up the amplifier winds VC up while VOUT is still low and the cell overshoots to the pass device's limit, so VC is preset to VREF, the middle of its settled levels over the corners (0.46 V at ss_cold_low to 0.74 V at ff_hot_high), and held while the enhancer is on.

Mirror units of 1 um length stay, because short units in weak inversion carry 1.8 to 2.0 times (p) and 1.24 times (n) more current at 1.2 V across them than at 0.4 V (review row F31).

## Load step

The load step misses by about ten times (456.6 to 656.0 mV against 60 mV). Within the 100 ns edge only the capacitor path moves the gate, by about 0.8 of VOUT's fall, and the gate must travel 0.45 V from 0.1 mA to 5 mA, so VOUT falls more than 0.5 V before the enhancer acts. Three attempts in this candidate were recorded: the first drawing, whose loop oscillated (1145 to 2851 mV), the buffer of attempt 5 above (an oscillating cell), and the present candidate. The budget below asks for a loop natural frequency of 9e7 rad/s, which no path through the 62.5 nA mirrors can carry inside the quiescent row. The row stays in signoff/pending with its figure. The class-AB rival of step 3b missed it too (Class-AB rival).

## Enable

Enable misses by two to four times as the bench reads it (7.8 to 18.7 us against 5 us at the four corners, 13.6 to 18.7 us at ss_cold_low). At ss_hot_low and ss_cold_low with 240 ohm, VOUT still rings 20 us after EN, at about the rate at which the loop crosses at 5 mA, and leaves the 1% band afterwards. The enable bench ends just after 20 us and cannot see this, so the figures of its run are lower bounds there and the miss is larger than they show. VC starts from VREF and settles with the outer loop's time constant of about 4 us (Inner loop). Three attempts to shorten that constant were run on the candidate at ss_cold_low, each with the enable bench at the three loads and the loop bench at zero load at the four corners. Each changes only the candidate's parameters, in a netlist built from them outside the repository, and was run with `signoff sim` on a scratch copy of signoff/ldo.toml that points at it, on the tree of commit 43cb17b.

| Attempt | Change | Enable at ss_cold_low, 240 ohm / 12 kohm / no load (us) | Least phase margin at zero load (deg) |
| --- | --- | --- | --- |
| present | none | 18.70 / 13.91 / 13.62 | 79.13 at ff_hot_high |
| 1 | VC capacitor from 10 to 4 mim units | no figure / 16.32 / 15.52 | 42.23 at ff_hot_high |
| 2 | tail from 3 to 6 units and folding sources from 6 to 8 | no figure / 17.01 / 16.55 | 53.54 at ff_hot_high |
| 3 | both changes | no figure / 18.62 / no figure | 13.84 at ff_hot_high |

"No figure" means that VOUT was more than 18 mV from 1.2 V at 20 us, so the bench printed no settling time. A faster outer integrator rings against the capacitor path of the inner loop (Inner loop), and every attempt settled later than the present candidate at some load. The row stays in signoff/pending with the present candidate's figure.

## Class-AB rival

Step 3b drew the plan's rival as a second Hdl21 module, `cayldo/blocks/ldo/classab.py`, built as the cell `ldo` and run by signoff/ldo_rival.toml, a copy of signoff/ldo.toml with the same benches, corners and locked limits. It lost the study (Choice, below) and was deleted from the package. Its last form is commit 43cb17b, and its figures stand only on this page. Its built netlist kept the VSNS rule (six pass-device drains on VOUT and 22 sensing devices on VSNS), read by the checker of tests/unit/test_vsns_rule.py, called by hand on its forms of commits d6cee94 and 43cb17b rather than by a test case.

The rival keeps the pass array, the input pair, the bias and the enable switches of the first candidate. A folded-cascode stage drives the high-impedance node A, which a Miller capacitor from VSNS makes the dominant pole. A resistor carries A to the driver's input AD. AD holds the native follower that pulls the gate up and the pfet switch that opens the common-source pull-down's bias, so that a fall of AD turns the follower off and the pull-down on. A diode-connected copy of the pass device at 1:50 holds the gate, so the pass current is fifty times the pull-down's excess over the follower, and the gate's pole follows the load. No capacitor is on the gate. Two comparators hold VSNS against a copy that settles through a high-pass, and past their trigger level switch a bounded current onto AD, down on a fall of VSNS and up on a rise. The resistor lets them move AD without moving the Miller capacitor.

| Part | Devices | Current at tt |
| --- | --- | --- |
| error amplifier | the first candidate's nfet_03v3_nvt pair, folded into pfet_01v8_lvt cascodes, cascoded nfet_01v8_lvt mirror load, output A | 1 uA tail, 1 uA in each folding source |
| Miller capacitor | 16 mim units of 16 um from VSNS to A, about 8 pF | none |
| isolation resistor | four xhigh_po units of 0.69 um by 6 um, A to AD, about 70 kohm | none in regulation |
| pull-up | nfet_03v3_nvt follower, 40 um / 0.9 um, gate AD | what the pull-down leaves over the gate diode |
| gate diode | pfet_01v8_lvt 5 um / 0.35 um from VIN, gate and drain on the gate | pass current / 50 |
| pull-down | nfet_01v8_lvt 32 um / 0.5 um at eight times its diode, biased through a pfet_01v8 switch from AD up to a 48 uA limit | pass current / 50 |
| zero-load sinks | a least sink on VSNS at 760 times its diode, and a second one fed by a 16 um copy of a reference diode from VIN with its source on A, which conducts as A nears the top of its range | 1.14 uA and 0 |
| step detector | two mim units from VSNS to X, which settles on VREF through 1.1 Mohm (1.2 us), two comparators of nfet_03v3_nvt pairs sized 2:1 with 1 uA tails, each switching 12 uA onto AD | 2.8 uA |
| divider | two xhigh_po units a side of 0.69 um by 94.88 um, 1.1 Mohm | 1.09 uA |

### Hand budget

This budget was written after the rival's sizing runs in scratch decks and after the runs on the deciding rows, not before them as the study asked, and it did not size the rival. The rival was sized by trial on the loop and operating-point benches.

The driver's input AD carries about 45 fF: the follower's gate (about 108 fF, bootstrapped to about 20 fF by its source), its overlap (about 10 fF), the switch's gate (about 10 fF) and the detector's switches and the resistor's end (about 5 fF). The detector's 12 uA holds AD 0.84 V under A against the 70 kohm, which turns the follower off and opens the switch, and AD gets there in R C = 3.2 ns. The open switch passes its limit into the pull-down's diode, so the pull-down carries eight times the limit, 384 uA at tt and 102 uA at ss_hot_low, where the limit is 12.7 uA (operating point at 5 mA, 112 uA read). The step from 0.1 mA to 5 mA at ss_hot_low moves 0.467 pC onto the gate (Budgets, Load step), 4.6 ns at 102 uA, and at 5 mA the gate diode takes 100 uA of the pull-down's current.

The detector is a triggered current, bounded in current but not in charge. Its pair trips where the narrow side carries half the tail, at n kT/q ln 2 from balance, 25 mV at tt and 30 mV at 85 C. With no response of the pass device VOUT falls as r t^2 / (2 C) with r = 4.9e4 A/s, so it reaches the trigger 10.1 to 11.1 ns into the edge, and the charge lost below the trigger is 2.5 to 3.0 pC of the 100 pF. The row's 60 mV is spent at 15.6 ns. The comparator's output is a mirror node at 0.33 to 0.5 uA against the switch's gate, and a probe of the load step at ss_hot_low read its output at 0.06 V 30 ns into the edge and at 1.18 V at 50 ns, by which time VOUT had fallen 0.5 V (a scratch run on the netlist of commit 67b41a5, whose detector is that of the last form). A comparator at this bias cannot meet the row, whatever current it switches. The trigger would have to come within about 5 ns of the edge's start, and the pass current follow within the 1.2 ns of the Budgets (Load step). The copy's time constant of 1.2 us is the hold-off, and the current lasts as long as VSNS stays more than the trigger under the copy, plus the comparator's release.

A full packet overdrives a partial step. From 0.1 mA to 1 mA the gate must take about 0.1 pC, which the pull-down gives in about 1 ns at ss_hot_low, and it keeps pulling through the comparator's release, some 20 ns, about 2 pC in all. The gate then passes the 5 mA level, VOUT rises past the opposite trigger, and the two branches can relay. The partial-step runs below show it at ff_hot_high.

| Line, zero load | tt (uA) | ff_hot_high (uA) | Source |
| --- | --- | --- | --- |
| pass device | 2.23 (divider 1.09, least sink 1.14) | 19.40 (leakage with the gate on VIN, taken by the divider and both sinks) | passleak_gate for ff_hot_high, the run's operating point for the least sink |
| bias | 1.25 | 1.66 | design value, times 1.33 at ff_hot_high (what ngspice shows) |
| folding sources, tail inside | 2.00 | 2.66 | design value |
| detectors (two tails, two mirror copies, the inverter) | 2.79 | 3.71 | design value |
| total | 8.27 | 27.43 | |

At ff_hot_high the leakage sets the pass current, and the sinks take what the divider does not, so the quiescent budget is the leakage with the gate on VIN plus the cell's own 8 uA. The least sink was sized for 10 uA by its reference's W/L, and at tt it carries 1.14 uA. Its 0.42 um by 8 um reference carries about a ninth of what its W/L gives in weak inversion, a narrow-device effect that was not traced further.

By hand at ss_cold_low, enable starts with A on VSS, where EN low holds it. The bias starts in about 0.5 us, the switch is open and the pull-down takes the gate down until the pass device carries milliamperes, so VOUT reaches 1.2 V within tens of nanoseconds and runs on. The loop can act only when A has risen to its level at zero load, 0.53 V at that corner, and A rises at the folding current, 0.61 uA (the bias's factor at ss_cold_low, Budgets, Enable), into the Miller capacitor of about 8.8 pF with its perimeter. That takes 7.6 us, 8.1 us with the bias's start, before the overshoot that has built up drains through the sinks. The enable row therefore misses by hand, with 8.1 us as a lower bound.

### Figures against the budget

The runs below agree with the budget where it gives a figure. The quiescent current is 8.56 uA at tt and 26.92 uA at ff_hot_high, against 8.27 and 27.43 uA. The pull-down at ss_hot_low read 112 uA against 102 uA. The enable figures of 13.9 and 17.0 us are 1.7 and 2.1 times the lower bound of 8.1 us, the rest being the overshoot's drain, which the budget does not put in numbers. The undershoot of 435.7 mV at ss_hot_low lies inside what the budget gives for a pull-down that starts 30 to 40 ns into the edge (220 to 390 mV before the pull-down acts, with the load still rising). Where the first candidate and the rival differ by more than a quarter on a deciding row, the reason is in the next section.

### Partial steps

The bench steps (benches/ldo/steps.sp) runs, besides the locked step, four partial steps of 100 ns into 100 pF: 0.1 mA to 1 mA and back, and 0.1 mA to 2.5 mA and back, each window 20 us. It prints the undershoot or overshoot of each step and the peak-to-peak VOUT over the last microsecond of each window. The project's own row step_ripple holds the greatest of the four peak-to-peak figures at 12 mV, which is the 1% band of row enable_settle at 1.2 V, so that a detector whose branches relay, or a loop that still rings a window after a step, misses a row. Each figure below comes from `signoff sim signoff/ldo.toml steps --corner C --schematic`, and the same with signoff/ldo_rival.toml, on commit 43cb17b.

| Figure (mV) | First candidate, ss_hot_low | Rival, ss_hot_low | First candidate, ff_hot_high | Rival, ff_hot_high |
| --- | --- | --- | --- | --- |
| undershoot, 0.1 to 1 mA | 231.86 | 183.49 | 250.92 | 165.51 |
| overshoot, 1 to 0.1 mA | 162.25 | 149.12 | 224.73 | no figure |
| undershoot, 0.1 to 2.5 mA | 407.95 | 347.74 | 444.80 | no figure |
| overshoot, 2.5 to 0.1 mA | 187.17 | 193.55 | 388.43 | 211.12 |
| ripple_mv, greatest peak-to-peak in a last microsecond | 1.20 | 0.30 | 0.026 | 293.70 |

At ff_hot_high the rival never settled after the 0.1 to 1 mA step. VOUT stood at 1.643 V before the falling edge and 1.345 V before the next rising one, so two step figures were left out, and the last microsecond of the 1 mA windows swung 293.7 and 169.3 mV. The first candidate meets the row at both corners.

## Choice

Both candidates ran the deciding rows with the same bench decks on commit 43cb17b, with no edit between the two runs: `signoff sim signoff/ldo.toml BENCH --corner C --schematic` for the first candidate and the same with signoff/ldo_rival.toml for the rival, the loop bench with `--at iload=0` at the four corners.

| Row | Corner, load | Limit | First candidate | Rival |
| --- | --- | --- | --- | --- |
| quiescent (uA) | ff_hot_high, zero | at most 30 | 27.68 | 26.92 |
| load_undershoot (mV) | ss_hot_low | at most 60 | 601.40 | 435.71 |
| load_undershoot (mV) | ff_hot_high | at most 60 | 656.00 | 462.68 |
| enable_settle (us) | ss_cold_low, 240 ohm | at most 5 | 18.70 | no figure |
| enable_settle (us) | ss_cold_low, 12 kohm | at most 5 | 13.91 | 17.03 |
| enable_settle (us) | ss_cold_low, no load | at most 5 | 13.62 | 13.90 |
| phase_margin (deg) | tt, zero | at least 45 | 83.32 | 325.79 as printed, -34.2 by the corrected bench |
| phase_margin (deg) | ss_hot_low, zero | at least 45 | 91.47 | 5.30 |
| phase_margin (deg) | ff_hot_high, zero | at least 45 | 79.13 | no crossing |
| phase_margin (deg) | ss_cold_low, zero | at least 45 | 92.38 | 376.55 as printed, 16.6 by the corrected bench |

At zero load the phase of the rival's loop gain rises from 1 Hz instead of falling. At tt it passes +72 deg at 1 kHz and +145 deg at the crossing near 87 kHz, and at ss_cold_low it jumps from +18 to +155 deg between 1 and 3.2 kHz (scratch runs of the loop bench with the sweep printed, on the netlist of commit 43cb17b). A rising phase marks poles in the right half plane, that is a loop inside the cell that the probe does not open, and it was not found. The bench's margin, 180 deg plus the unwrapped phase, then read 325.79 and 376.55 deg, where the phase at the crossing lies 34 deg past and 17 deg short of -180 deg. The bench now brings every margin into (-180, 180] deg (review row F53), and the same netlist reads -34.2 and 16.6 deg. The first candidate's figures are unchanged by it. At ff_hot_high with no load the rival's loop gain stays under one at every frequency, because the pass device's leakage pins the gate on VIN and only the sinks regulate, and VOUT stands 37 mV high. The rival's undershoot is 28% and 30% smaller than the first candidate's, because its pull-down opens once the comparator trips, but both miss the row by seven to eleven times for the reason of the hand budget. Its enable at 12 kohm is 22% slower, because A climbs from VSS through the Miller capacitor.

The rival's run of every row (`signoff run signoff/ldo_rival.toml --only spec` on commit 43cb17b) also missed accuracy (1479 mV at ss_cold_low with 5 mA, where the gate diode asks more of the pull-down than its bias gives, and 1837 mV over the mismatch samples), gave no dropout figure at ss_hot_low or ss_cold_low (VOUT more than 1% low at the rail's floor with 5 mA), undershot 1745 mV at ss_cold_low and missed step_ripple at tt (425.7 mV).

The first candidate misses load_undershoot and enable_settle, and the rival meets neither of them, so the larger worst margin over the binding rows decides. The first candidate's worst is load_undershoot, 656.0 mV against 60 mV. The rival's undershoot reaches 1745 mV on the same row, and it also misses phase margin, accuracy, dropout and the mismatch row, which the first candidate meets at the four corners of the configuration (the mismatch row on the schematic's draw only, Schematic figures). The first candidate is the design, and parts 2 to 5 of the plan start from it. Both rows that the two candidates miss have three recorded attempts on it (Load step and Enable, above) and stay in signoff/pending with their figures.

## Budgets

The budgets below were written for the sketch of step 3a part 1 and were not run again for the candidate above, which draws 16.5 uA in its divider, runs its mirrors 1:1 and has a capacitor on the gate.

Every figure below comes from `signoff sim signoff/prims.toml BENCH --corner CORNER` on commit b1cb354, on the extracted reference cells unless the line says schematic (`--schematic`). The benches are passdrop, passleak_gate, passswing, passgate, headroom, innerloop (with `--at iload=50u,100u,500u,5m`), pairoffset_nvt and mirror_sweep. The candidate's own currents are design values at tt, scaled to each corner by hand.

### Dropout at ss_hot_low

The dropout row holds at VIN = 1.388 V with VOUT 1% low (1.188 V) and 5 mA. The budget splits the drop into the bare device, the pass array's wiring, the difference to the high-resistance extraction style and the LDO's top-level wiring. The driver's low level is budgeted at 0.1 V, the plan's limit, and at 0.05 V.

| Line | Gate at 0.1 V | Gate at 0.05 V | Run |
| --- | --- | --- | --- |
| bare device, 252 um at 5 mA (mV) | 158.8 | 148.3 | passdrop, ss_hot_low, schematic (`drop_5m_mv`, `drop_5m_50_mv`) |
| pass-array wiring (mV) | 15.5 | 15.2 | passdrop, ss_hot_low, extracted less schematic |
| high-resistance extraction style, 4.0% of the array (mV) | 7.0 | 6.6 | the plan's 8785 against 8445 ohm um on the reference, not run again here |
| top-level wiring allowance, 1 ohm at 5 mA (mV) | 5.0 | 5.0 | an allowance, as the pass array sits on the VIN and VOUT edge |
| total (mV) | 186.3 | 175.1 | |
| margin to 200 mV (mV) | 13.7 | 24.9 | |

The least pass width follows from the same bench, which finds the current of the reference with 195 mV across the array (200 mV less the top-level allowance). With the gate at 0.1 V the extracted array needs 228.3 um for 5 mA (210.4 um as a bare device), and with the gate at 0.05 V 215.4 um (197.6 um). With the 4.0% of the extraction style, the least width is 237.5 um at a 0.1 V gate and 224.1 um at 0.05 V. At ss_cold_low the same figures are 204.1 um and 189.5 um before the extraction style, so ss_hot_low sets the width.

The candidate meets the 0.05 V line. In dropout MC carries no current, so the pull-up is off, and both the pull-down and the class-B nfet hold G within a few millivolts of ground. The dropout bench of the next part prints the gate's lowest level, as R14 requires.

### Quiescent current at ff_hot_high

At zero load the pass device carries its leakage, and the divider, MC and the shunt on VSNS take it. The pass current is therefore the leakage at the zero-load gate level, as long as that exceeds the sinks on VSNS (1.35 uA of divider and 0.38 uA of MC here, so it does). The budget takes the gate at 10 mV under VIN, the bound that R15 sets, where the reference conducts 22.92 uA (90.9 nA/um) against 19.40 uA with the gate on VIN.

The currents that the candidate draws from VIN beside the pass device are set by the bias. The bias current is (0.6 V - VGS) / R of the follower. At ff_hot_high the follower's VGS is -81.8 mV against -2.9 mV at tt (bench headroom), and the kit's model puts the poly resistor at 0.744 times its tt value (a sheet resistance of 1700 against 2000 ohm per square at low passives, with its temperature coefficient from 27 C to 85 C). Every bias current is therefore 1.52 times its tt value, and the divider draws 1.2 V / (1.2 Mohm x 0.744) = 1.35 uA, which flows through the pass device. ngspice drops the temperature coefficient of this resistor (review row F16), so a simulation at 85 C shows a factor of 1.33 and 1.18 uA for the divider. The budget keeps the model's coefficients, which give the larger currents and so the smaller margin.

| Line at ff_hot_high, zero load | Current (uA) | Source |
| --- | --- | --- |
| pass device, gate 10 mV under VIN | 22.92 | passleak_gate (`leak_10_ua`) |
| bias, 0.75 uA at tt | 1.14 | design value x 1.52 |
| error amplifier tail, 0.75 uA at tt | 1.14 | design value x 1.52 |
| gate pull-down, fixed part, 0.25 uA at tt | 0.38 | design value x 1.52 |
| gate pull-down, adaptive part | 0 | the replica's 0.66 uA lies under the 1.26 uA threshold |
| inner-loop damping buffer | 0 | as the adaptive part |
| load-sensing replica, 1/36 of the pass current | 0.66 | 22.92 / 36, with the 1.03 that a single finger with its drain on 1.2 V reads over the array in a scratch run at ff_hot_high (review row F22) |
| replica cascode bias, 0.125 uA at tt | 0.19 | design value x 1.52 |
| slew-rate comparator, 1/16 of the pull-down | 0.02 | 0.38 / 16 |
| shunt drive, two copies of MC's current (0.38 uA) | 0.77 | 64 (MC - 9/64 x 0.38) = 22.92 - 1.35 - MC |
| total | 27.22 | |
| margin to 30 uA | 2.78 | |

The stated margin is 2.78 uA (9.3%) at the R15 bound, and 3.15 uA with the factors that ngspice will show. The shunt itself (21.2 uA) is part of the pass current and adds nothing. The pull-up's saturated capacity is 8 x 0.38 = 3.08 uA against 0.38 uA of pull-down, so in weak inversion G rests -kT/q ln(1 - 0.38 / 3.08) = 4.1 mV under VIN, inside R15. At that level the pass device carries 20.91 uA and the total is 25.09 uA. The iq bench of the next part prints the gate's distance from VIN, so that this figure is measured rather than estimated.

With every line scaled with the width, the quiescent row holds up to 280.9 um of pass device at the R15 bound, or 270.5 um with 1 uA of margin.

### Pass width

The window runs from 224.1 um (dropout, gate at 0.05 V) or 237.5 um (gate at 0.1 V) to 270.5 um (quiescent current with 1 uA of margin). The pass array takes fingers in even counts per segment, so 224 um (32 fingers) sits on the edge, and 252 um (36 fingers in six segments of six, the reference cell pass_array_f7_n36_s6) is the choice. It leaves 13.7 mV of dropout margin with the gate at 0.1 V (24.9 mV at 0.05 V) and 2.78 uA of quiescent margin at the R15 bound. Every figure of the reference cell applies to the design without scaling. A wider array would buy dropout margin at the cost of quiescent margin, and 38 fingers split into even segments only as nineteen segments of two or a single one.

### Headroom at ss_cold_low

At ss, 1.4 V and -40 C every stacked path of the candidate fits. The levels come from the bench headroom (bare devices at their currents, and the native reference pair at 0.375 uA a side) and from mirror_sweep, all at ss_cold_low. MC is measured in saturation, with its gate 0.5 V above its drain, because its short channel lowers its threshold far below what a diode connection shows. Weak inversion needs about 4 kT/q, 80 mV, across a device at -40 C to stay saturated.

| Path | Levels | Spare |
| --- | --- | --- |
| error amplifier input pair and tail | VREF 0.6 V less the pair's VGS of 90.2 mV puts the tail at 0.510 V, against the cascode tail's output floor of 0.19 V (mirror_n_1to4) | 0.320 V, so the tail is cascoded |
| error amplifier load | VIN less the load's VSG of 662.0 mV puts the pair's drains at 0.738 V, 0.228 V above the tail | 0.148 V over 80 mV. A p-channel cascode load (its input 0.834 V under VIN) would leave the pair 56 mV, so the load is a simple mirror |
| error amplifier output VC, bottom | needs VSNS less MC's VSG at 2.5 uA, 1.2 - 0.470 = 0.730 V, and can swing down to the tail plus 80 mV, 0.590 V | 0.140 V |
| sense path | VSNS 1.2 V, MC, the sense diode at 675.1 mV, VSS. MC keeps 0.525 V | 0.445 V |
| pull-up mirror | VIN less the p-channel diode's 673.4 mV puts the n-channel mirror's drain at 0.727 V | 0.647 V |
| gate driver | G runs from a few millivolts (pull-down in triode) to VIN (pull-up in triode) | rail to rail |
| bias follower | VIN less the bias diode's 677.6 mV puts the follower's drain at 0.722 V, its source at 0.6 V less 94.5 mV, 0.506 V | 0.136 V |

The native pair's VGS at 10 uA a side is 199.7 mV at this corner (pairoffset_nvt), so even a pair biased much harder leaves the cascode tail 0.21 V. MC sits in a well of its own on VSNS. With its body on VIN its VSG would be 508.4 mV instead of 469.8 mV (`vsg_sense_vin_mv`), which would cut the spare at the bottom of VC from 140 mV to 102 mV.

The top of VC's range is set at the fast corners, where MC's threshold falls below zero in saturation. At ff_hot_high MC needs -70.7 mV at 0.385 uA (the shunt state at zero load) and -190.8 mV at 31 nA, so VC must reach 1.271 V, or 1.391 V were the shunt off. The amplifier's output can rise to VIN less about 4 kT/q, 123 mV at 85 C, so 1.677 V at 1.8 V, which leaves 0.406 V.

The crossing of ff, 85 C and 1.4 V does not fit. There the limit is 1.277 V. The reference leaks 9.71 uA with its gate on VIN, so the shunt holds MC at (9.71 - 1.35 + 9 x 0.38) / 65 = 0.181 uA, where MC needs about -107 mV (between its figures at 31 nA and 0.385 uA on a log scale), and VC must reach 1.307 V, 30 mV above the limit. The outer loop then loses control and VSNS settles about 30 mV low, outside the 18 mV of row accuracy. These levels come from `signoff sim signoff/prims.toml headroom passleak_gate` at that corner, in a scratch configuration outside the project that adds the crossing corners to a copy of signoff/prims.toml on commit b1cb354. A body on VIN raises MC's VSG by 36 mV at that corner (`vsg_sense_vin_mv`, 71.4 against 35.0 mV at 2.5 uA) and would nearly close the gap, at the cost of 38 mV at the bottom of the range at ss_cold_low. A longer MC does the same at a higher cost. Part 2 must widen the amplifier's output range or shift VC (review row F25), and the crossing runs of step 3b must show it.

### Load step

A load ramp of 4.9 mA in 100 ns into 100 pF stays within 60 mV only if r / (C w0^2) < 60 mV, with r = 4.9e4 A/s. This needs a loop natural frequency w0 of at least 9.04e7 rad/s (14.4 MHz). A loop without integral action would have to follow the ramp with at most 60 mV x 100 pF / 4.9 mA = 1.22 ns of lag, which would take 82 mS of loop transconductance, so the inner loop integrates on G.

For the candidate, w0^2 = G_chain gm_p / (C_G C_L) at the start of the step, where gm_p is least and G_chain is the transconductance from VSNS to the current into G. At ss_hot_low and 0.1 mA the pass device has gm_p = 1.318 mS and a gate capacitance of 0.298 pF (passswing, extracted), so G_chain must be at least 185 uS. MC has gm = 33.2 uS at 2 uA in saturation (headroom, `gm_sense_us`), where ideal weak inversion would give 46 uS, so eight times it is 265 uS. The bench innerloop reads the whole chain of kit devices by AC with G held at the pass gate's level.

| Corner, 0.1 mA | MC (uA) | G_chain (uS) | w0 (rad/s) | r / (C w0^2) (mV) | chain lag at w0 (deg) |
| --- | --- | --- | --- | --- | --- |
| tt | 1.97 | 236.9 | 1.14e8 | 37.4 | -6.7 |
| ss_hot_low | 1.97 | 214.7 | 9.76e7 | 51.4 | -6.0 |
| ff_hot_high | 1.97 | 112.6 | 7.20e7 | 94.4 | -5.3 |
| ss_cold_low | 1.97 | 268.8 | 1.34e8 | 27.5 | -5.9 |

The candidate misses the load step at ff_hot_high. There the pass gate sits at 1.690 V for 0.1 mA, only 110 mV under VIN, so the eight pull-up units run at the edge of saturation and the chain gives less than half its gain (review row F26). Holding G at 1.3 V in the same run gives 277 uS and 38 mV. Part 2 must take the gain from a device that keeps its voltage at light load, for example by having MC's current also steer the pull-down nfet, which has the whole of G's level across it. At the other corners the chain meets the ramp with 8.6 to 32.5 mV to spare, before the growth of gm_p along the ramp, which only helps.

The gate must also be slewed. From 0.1 mA to 5 mA at ss_hot_low the gate moves 834 mV (from 1.037 V to 0.203 V), which moves 0.467 pC. Over the 100 ns edge that is 4.67 uA on average. At the light end, where gm_p is least, the gate must move at r / gm_p, which takes 11.1 uA into 0.298 pF. The class-A pull-down of 15.6 uA at 0.1 mA covers both, so the class-B nfet is kept for enable and for steps from below 30 uA. At the other corners the charge is smaller (0.233 pC at tt, 0.280 pC at ff_hot_high, 0.285 pC at ss_cold_low) and the peak is 7.4 to 10.7 uA.

As a check, 0.467 pC over 834 mV is an average gate capacitance of 0.56 pF, between the 0.298 pF at 0.1 mA and the 0.722 pF at 5 mA (passgate, ss_hot_low). The gm_p of 1.318 mS matches moderate inversion by hand: 0.1 mA in 252 um / 0.35 um of pfet_01v8_lvt is an inversion coefficient near 0.9, where gm / I is about 14 per volt, so 1.4 mS.

G and VOUT are both integrating nodes, so the inner loop needs a zero near w0 for damping. The bench innerloop forms the loop gain G_chain gm_p / (s C_G (s C_L + g_out)) with the chain as read by AC and one ideal zero at 0.4 w0, and leaves the outer amplifier out. Its phase margin is 56.5 to 70.6 deg at 50 uA, 0.1 mA and 500 uA at every corner, and 44.3 to 84.3 deg at 5 mA (44.3 deg at ff_hot_high and 45.3 deg at tt). The chain's own lag at w0 is 4 to 17 deg because its mirror devices are small and short. With 2 um / 1 um and 4 um / 1 um units the chain lagged 41 to 58 deg at w0, and at loads from zero to 500 uA no single zero could give more than 17 deg (review row F23). A capacitor C_f from VSNS adds s C_f to MC's current, which the mirrors carry into G, and puts the zero at gm_MC / C_f, so about 0.7 pF at 2 uA. It cannot land on the sense diode, whose pole at gm / (C_f + C_gs) would fall below w0, and lands instead on a p-channel current buffer. Its pole must sit near three times w0, which takes a gm of about 240 uS and so about 10 uA at 0.1 mA. That bias follows the load like the adaptive pull-down and is off at zero load. Part 2 sizes the buffer and shows the phase margin on the loop bench, with the outer loop in.

### Enable

When EN rises, G starts at VIN, VC at VSS and VOUT at 0 V. With VSNS low, MC carries nothing, so the slew-rate enhancer pulls G down at once and the inner loop takes VSNS to VC plus MC's VSG. VOUT then follows VC, which rises at the amplifier's tail current into its 1 pF capacitor, so the pass device needs only about 50 uA to charge 100 pF and never overshoots the inner loop's target. The enable row counts the time to the last exit from 1% of VOUT at 20 us, a 12 mV band.

| Step at ss_cold_low, no load | Time (us) | Hand figures |
| --- | --- | --- |
| bias start-up | about 0.5 | the follower's 0.31 uA into about 0.2 pF of mirror gates |
| VC slew to 0.903 V | 1.96 | VSNS 1.2 V less MC's 297.4 mV at 31 nA, reached by a tail of 0.46 uA (0.75 uA x 0.614) into 1 pF |
| outer-loop settling to 12 mV | 0.61 | 2.5 time constants of 2 C / gm, gm 8.2 uS for 0.23 uA a side |
| total | 3.07 | against 5 us |

The bias at ss_cold_low is 0.614 times its tt value by the model's coefficients ((0.6 - 0.0945) / (0.6 + 0.0029) over a resistor 1.366 times its tt value), and 0.73 times by what ngspice shows, so the table takes the slower figure. At tt the total is about 2.3 us. With a load, MC carries more current, VC's target is lower and the slew shorter.

The divider is the only sink on VSNS that works without the loop. At 1.2 Mohm it draws 0.73 uA at ss_cold_low, 1.0 uA at tt and 1.35 uA at ff_hot_high by the model's coefficients, so with no load it pulls 100 pF down by only 7.3 mV/us at ss_cold_low. An overshoot of 50 mV would take 6.8 us to clear, which is R8's failing case. The candidate therefore clears any overshoot with its shunt, which the inner loop turns on whenever VSNS stands above its target, at up to 64 times the excess of MC's current (tens of microamps, 50 mV of 100 pF in under 0.1 us at 64 uA).

### Checks of the budget benches

Each figure of the budget benches was compared once with a hand calculation or another bench. The reference's drop at 5 mA with the gate at 0.05 V (163.6 mV at ss_hot_low, passdrop) matches 5 mA through the on-resistance of bench passarray at the same corner (8314 ohm um over 252 um, 33.0 ohm, 165 mV), whose VIN is 12 mV higher. The leakage with the gate on VIN (19.40 uA at ff_hot_high, passleak_gate) is the figure of bench passleak, and its rise to 22.92 uA over 10 mV is the 140 mV a decade that the plan gives. The gate charge and gm of passswing are checked against passgate and by hand under Load step. The headroom levels are checked by a second simulation in the bench's test, which holds each kit device at the printed level and reads its current back, and MC's gm from the AC run against a DC step. The chain of innerloop reads 214.7 uS at ss_hot_low against 265 uS for eight times MC's gm, 19% less, which the sense mirrors' output conductance and short channels can account for but which was not traced further. Its w0 and ramp error follow from its printed figures, which the bench's test checks.

## Shutdown

With EN low and no discharge, the pass array leaks into VOUT until the feedback divider holds it up. At ff_hot_high, VOUT floats to 1.79 V while VIN draws only 0.90 uA, so the stretch row shutdown_current (at most 1 uA) would reward a missing switch. The shutdown bench must therefore print VOUT with EN low and no load as `vout_off_mv`, and the project's binding row shutdown_vout holds it at 50 mV or less at every corner.

A working switch that holds VOUT at ground leaves 47.6 uA of pass leakage flowing at ff_hot_high, so shutdown_current is expected to stay unmet there. It is a stretch row, and the datasheet will list it as not met with that figure unless the study finds a way to cut the leakage path.

## Cold corner

The corner ss_cold_low (ss, 1.4 V, -40 C, high passives) runs in signoff/ldo.toml from the start. The design study runs the crossings at schematic level in steps 3a and 3b, before the topology is chosen, and again after extraction. At ss and -40 C the gate-source voltage of the reference pairs at 10 uA a side is 721 mV (nfet_01v8, 8 um / 1 um) and 1164 mV (pfet_01v8, 16 um / 1 um), so an input pair at 0.6 V needs low-threshold or native devices, wider devices in weak inversion, or a level shift.

## Input pair

The native reference pair pair_nvt_w8_l0p9_abba (nfet_03v3_nvt, 8 um by 0.9 um a side) has an offset sigma of 4.68 mV over 30 mismatch samples at tt, and 4.66 to 4.72 mV at the four corners of signoff/ldo.toml (stretch rows pair_nvt_offset_sigma and pair_nvt_offset_sigma_corners, at most 3 mV, missed). The divider doubles it at VOUT, so a pair of that size would spend nearly all of the 18 mV that row accuracy_mismatch allows on its own worst sample. The input pair is sized from this figure in part 2, with about 5.5 times the gate area for 2 mV of sigma. Its gate-source voltage at ss, 1.4 V, -40 C and 10 uA a side is 199.7 mV extracted (row pair_nvt_vgs, at most 300 mV, met), so a 0.6 V common mode leaves the tail about 0.4 V. These figures come from `signoff sim signoff/prims.toml pairoffset_nvt --samples 30` on commit 14a177f.

The other figures come from the benches passfloat, passleak, pairoffset_n and pairoffset_p, run with `signoff sim signoff/prims.toml` on commit a957842.
