# LDO notes

The LDO is not built yet. Its plan, ports and specification are those of the architecture and the locked limits. This page holds the first candidate, the budgets that size its pass device and bias, and the rules that the project adds for steps 3a to 5, with the run that showed each need.

## First candidate

The first candidate is the follower core of the plan. A sense device MC (pfet_01v8_lvt) has its source on VSNS and its gate on VC, the output of the outer error amplifier, so the inner loop holds VSNS one source-gate voltage above VC. The drain current of MC flows into a diode-connected nfet_01v8_lvt and is mirrored twice, through an n-channel mirror and a p-channel mirror of ratio k = 8, into the pass gate G as its pull-up. G is pulled down by a common-source nfet, so the gate can reach both VIN and ground. When VSNS rises, MC carries more current, G rises and the pass device turns off, which is the sense of negative feedback. G and VOUT are the two integrating nodes of the inner loop.

| Part | Devices | Current at tt |
| --- | --- | --- |
| pass device | pass_array_f7_n36_s6, 252 um of pfet_01v8_lvt at L 0.35 um | load |
| sense device MC | pfet_01v8_lvt 16 um / 0.35 um in an n-well of its own on VSNS | the pull-down current / 8 (31 nA at tt and zero load, 1.2 uA at 0.1 mA, 2 uA at most) |
| sense mirrors | nfet_01v8_lvt 2 um / 1 um units, pfet_01v8_lvt 4 um / 1 um units, p-channel ratio 1:8 into G | 2 x MC |
| gate pull-down | nfet, 0.25 uA fixed plus 14 times the replica's current above a 0.3 uA threshold, clamped at 16 uA | 0.25 uA, 10 uA at 0.1 mA |
| load sensing | pfet_01v8_lvt replica of 1/100 of the pass device, gate on G, into an nfet diode that carries a fixed 0.3 uA sink, so the adaptive parts start at 30 uA of pass current | pass current / 100 |
| inner-loop damping | a 0.4 pF mim_array capacitor from VSNS into the source of a p-channel current buffer whose drain joins the sense diode, with a matched sink that takes its standing current out again, biased like the adaptive pull-down at 7 times the replica's current above the threshold | none at zero load, 4.9 uA at 0.1 mA |
| slew-rate enhancer | a current comparator (a mirror of MC's current against a fixed 0.125 uA) that turns on a class-B nfet on G when MC's current falls below the reference | 0.125 uA |
| shunt and clamp | an nfet from VSNS to VSS, 64 times a diode fed by a further copy of MC's current less a 0.125 uA threshold, and a pfet_01v8_lvt clamp (8 um / 0.35 um) from VIN to G that the same diode turns on through an inverting stage of 0.125 uA | off in regulation |
| error amplifier | nfet_03v3_nvt pair (VREF against VSNS / 2), nfet cascode tail, pfet_01v8_lvt mirror load, output VC with a 1 pF mim_array capacitor | 0.5 uA tail |
| bias | an nfet_03v3_nvt follower from VREF onto a 1.2 Mohm poly resistor, mirrored | 0.5 uA |
| divider | two 600 kohm arms of the `divider` generator, VSNS to VSS, MID to the amplifier | 1 uA |

The shunt draws current only when MC's current exceeds the threshold, which happens at zero load when the pass leakage exceeds the divider and MC's own current. The pull-up mirror alone cannot hold G near VIN there. Its output runs in weak inversion at eight times MC's current, a few microamps, so against a pull-down of the same order it would leave G tens of millivolts under VIN (25 mV for 4.8 uA against 2.67 uA at ff_hot_high), where the pass device conducts over 28 uA. The clamp turns on together with the shunt and ties G to VIN, so G sits 0.2 mV under VIN by hand (the fixed 0.38 uA of pull-down through 521 ohm of clamp in triode). The class-B nfet and the adaptive pull-down carry the gate through a load step, and the shunt clears an overshoot at zero load, because the divider alone discharges 100 pF far too slowly. The adaptive parts follow the pass current only above 30 uA, so the leakage of the pass device at zero load does not raise them. With EN low, a pfet pulls G to VIN, the follower and VC are pulled to VSS, so every bias is off, and an nfet from VSNS to VSS discharges VOUT.

The bare-device figures of this table come from the bench `headroom`. Every current that is set by the bias scales with it across the corners (below), and so do the thresholds.

## Budgets

Every figure below comes from `signoff sim signoff/prims.toml BENCH --corner CORNER` on commit 14a177f, on the extracted reference cells unless the line says schematic (`--schematic`). The benches are passdrop, passleak_gate, passswing, passgate, headroom, pairoffset_nvt and mirror_sweep. The candidate's own currents are design values at tt, scaled to each corner by hand.

### Dropout at ss_hot_low

The dropout row holds at VIN = 1.388 V with VOUT 1% low (1.188 V) and 5 mA. The budget splits the drop into the bare device, the pass array's wiring, the difference to the high-resistance extraction style and the LDO's top-level wiring. The driver's low level is budgeted at 0.1 V, the plan's limit, and at 0.05 V.

| Line | Gate at 0.1 V | Gate at 0.05 V | Run |
| --- | --- | --- | --- |
| bare device, 252 um at 5 mA (mV) | 158.8 | 148.3 | passdrop, ss_hot_low, schematic (`drop_5m_mv`, `drop_5m_50_mv`) |
| pass-array wiring (mV) | 15.5 | 15.2 | passdrop, ss_hot_low, extracted less schematic |
| high-resistance extraction style, 4.0% of the array (mV) | 7.0 | 6.6 | the plan's 8785 against 8445 ohm um on the reference; not run again here |
| top-level wiring allowance, 1 ohm at 5 mA (mV) | 5.0 | 5.0 | allowance; the pass array sits on the VIN and VOUT edge |
| total (mV) | 186.3 | 175.1 | |
| margin to 200 mV (mV) | 13.7 | 24.9 | |

The least pass width follows from the same bench, which finds the current of the reference with 195 mV across the array (200 mV less the top-level allowance). With the gate at 0.1 V the extracted array needs 228.3 um for 5 mA (210.4 um as a bare device), and with the gate at 0.05 V 215.4 um (197.6 um). With the 4.0% of the extraction style, the least width is 237.5 um at a 0.1 V gate and 224.1 um at 0.05 V. At ss_cold_low the same figures are 204.1 um and 189.5 um before the extraction style, so ss_hot_low sets the width.

The candidate meets the 0.05 V line. In dropout MC carries no current, so the pull-up is off and both the pull-down and the class-B nfet hold G within a few millivolts of ground. The dropout bench of the next part prints the gate's lowest level, as R14 requires.

### Quiescent current at ff_hot_high

At zero load the pass device carries its leakage, and the divider, MC and the shunt on VSNS take it. The pass current is therefore the leakage at the zero-load gate level, as long as that exceeds the sinks on VSNS (1.35 uA of divider and 0.52 uA of MC here, so it does). The budget takes the gate at 10 mV under VIN, the bound that R15 sets, where the reference conducts 22.92 uA (90.9 nA/um) against 19.40 uA with the gate on VIN.

The currents that the candidate draws from VIN beside the pass device are set by the bias. The bias current is (0.6 V - VGS) / R of the follower. At ff_hot_high the follower's VGS is -81.8 mV against -2.9 mV at tt (bench headroom) and the poly resistor is 0.744 times its tt value (the kit's sheet resistance of 1700 against 2000 ohm per square at low passives, with its temperature coefficient from 27 C to 85 C), so every bias current is 1.52 times its tt value. The divider draws 1.2 V / (1.2 Mohm x 0.744) = 1.35 uA, which flows through the pass device.

| Line at ff_hot_high, zero load | Current (uA) | Source |
| --- | --- | --- |
| pass device, gate 10 mV under VIN | 22.92 | passleak_gate (`leak_10_ua`) |
| bias, 0.5 uA at tt | 0.76 | design value x 1.52 |
| error amplifier tail, 0.5 uA at tt | 0.76 | design value x 1.52 |
| gate pull-down, fixed part, 0.25 uA at tt | 0.38 | design value x 1.52 |
| gate pull-down, adaptive part | 0 | the replica's 0.23 uA lies under the 0.46 uA threshold |
| inner-loop damping buffer | 0 | as the adaptive part |
| load-sensing replica, 1/100 of the pass current | 0.23 | 0.01 x 22.92, into the threshold sink |
| slew-rate comparator reference, 0.125 uA at tt | 0.19 | design value x 1.52 |
| clamp driver, 0.125 uA at tt | 0.19 | design value x 1.52 |
| shunt drive, two copies of MC's current (0.52 uA) | 1.04 | MC = 0.19 + (22.92 - 1.35 - MC) / 64 |
| total | 26.47 | |
| margin to 30 uA | 3.53 | |

The stated margin is 3.53 uA (11.8%) at the R15 bound. The clamp's gate level of 0.2 mV under VIN gives 19.46 uA of pass current and a total of 22.87 uA, a margin of 7.13 uA. The iq bench of the next part prints the gate's distance from VIN, so that the second figure is measured rather than estimated. The shunt itself (21.05 uA) is part of the pass current and adds nothing. Without the threshold, the adaptive parts would have to be 9.6% and 4.8% of the pass current to give the same currents at 0.1 mA, which would add 3.30 uA here and leave a margin of 0.23 uA.

With every line scaled with the width, the quiescent row holds up to 289.3 um of pass device at the R15 bound, or 278.8 um with 1 uA of margin.

### Pass width

The window runs from 224.1 um (dropout, gate at 0.05 V) or 237.5 um (gate at 0.1 V) to 278.8 um (quiescent current with 1 uA of margin). The pass array takes fingers in even counts per segment, so 224 um (32 fingers) sits on the edge and 252 um (36 fingers in six segments of six, the reference cell pass_array_f7_n36_s6) is the choice. It leaves 13.7 mV of dropout margin with the gate at 0.1 V (24.9 mV at 0.05 V) and 3.53 uA of quiescent margin at the R15 bound. Every figure of the reference cell applies to the design without scaling.

A wider array would buy dropout margin at the cost of quiescent margin, but 38 fingers cannot be split into segments of an even count other than two fingers each, and 40 fingers (280 um) leave 0.9 uA. The threshold of the adaptive parts is what makes the window this wide, so part 2 must show it in the iq bench at ff_hot_high.

### Headroom at ss_cold_low

At ss, 1.4 V and -40 C every stacked path of the candidate fits. The levels come from the bench headroom (bare devices at their currents, and the native reference pair at 0.25 uA a side) and from mirror_sweep, all at ss_cold_low. Weak inversion needs about 4 kT/q, 80 mV, across a device at -40 C to stay saturated.

| Path | Levels | Spare |
| --- | --- | --- |
| error amplifier input pair and tail | VREF 0.6 V less the pair's VGS of 80.0 mV puts the tail at 0.520 V, against the cascode tail's output floor of 0.19 V (mirror_n_1to4) | 0.330 V, so the tail is cascoded |
| error amplifier load | VIN less the load's VSG of 640.8 mV puts the pair's drains at 0.759 V, 0.239 V above the tail | 0.159 V over 80 mV. A p-channel cascode load (its input 0.834 V under VIN) would leave the pair 46 mV, so the load is a simple mirror |
| error amplifier output VC | needs VSNS less MC's VSG of 486.0 mV, 0.714 V, and can swing from the tail plus 80 mV (0.600 V) to VIN less 80 mV (1.320 V) | 0.114 V at the bottom |
| sense path | VSNS 1.2 V, MC, the sense diode at 613.1 mV, VSS. MC keeps 0.587 V | 0.507 V |
| pull-up mirror | VIN less the p-channel diode's 763.7 mV puts the n-channel mirror's drain at 0.636 V | 0.556 V |
| gate driver | G runs from a few millivolts (pull-down in triode) to VIN (pull-up in triode) | rail to rail |
| bias follower | VIN less the bias diode's 677.6 mV puts the follower's drain at 0.722 V, its source at 0.6 V less 94.5 mV, 0.506 V | 0.136 V |

The native pair's VGS at 10 uA a side is 199.7 mV at this corner (pairoffset_nvt), so even a pair biased twenty times harder leaves the cascode tail 0.21 V. MC sits in a well of its own on VSNS. With its body on VIN its VSG would be 523.4 mV instead of 486.0 mV (headroom, `vsg_sense_vin_mv`), which would cut the smallest spare of the table from 114 mV to 77 mV.

At ff_hot_high the same paths have more room. The pair's VGS is -107.6 mV, MC's VSG 87.9 mV, so VC sits at 1.112 V against an upper swing limit of 1.72 V.

### Load step

A load ramp of 4.9 mA in 100 ns into 100 pF stays within 60 mV only if r / (C w0^2) < 60 mV, with r = 4.9e4 A/s. This needs a loop natural frequency w0 of at least 9.04e7 rad/s (14.4 MHz). A loop without integral action would have to follow the ramp with at most 60 mV x 100 pF / 4.9 mA = 1.22 ns of lag, which would take 82 mS of loop transconductance, so the inner loop integrates on G.

For the candidate, w0^2 = k gm_MC gm_p / (C_G C_L) at the start of the step, where gm_p is least. At ss_hot_low and 0.1 mA the pass device has gm_p = 1.318 mS and a gate capacitance of 0.298 pF (passswing, extracted). The needed k gm_MC is 185 uS, so with k = 8 the sense device needs 23.1 uS, which is 1.0 uA in weak inversion (slope factor 1.4, kT/q 30.9 mV at 85 C). The candidate runs MC at 1.24 uA at 0.1 mA, which gives w0 = 1.01e8 rad/s and 48 mV by the same formula, and so puts 9.9 uA of pull-up and pull-down on G at that load (0.26 uA fixed and 14 times the replica's 1.0 uA less the 0.31 uA threshold at ss_hot_low). gm_p grows along the ramp, which only helps.

The gate must also be slewed. From 0.1 mA to 5 mA at ss_hot_low the gate moves 834 mV (from 1.037 V to 0.203 V), which moves 0.467 pC. Over the 100 ns edge that is 4.67 uA on average. At the light end, where gm_p is least, the gate must move at r / gm_p, which takes 11.1 uA into 0.298 pF. The 10 uA of class-A pull-down covers the average, and the class-B nfet covers the peak. At the other corners the charge is smaller (0.233 pC at tt, 0.280 pC at ff_hot_high, 0.285 pC at ss_cold_low) and the peak is 7.4 to 10.7 uA.

As a check, 0.467 pC over 834 mV is an average gate capacitance of 0.56 pF, between the 0.298 pF at 0.1 mA and the 0.722 pF at 5 mA (passgate, ss_hot_low). The gm_p of 1.318 mS matches moderate inversion by hand: 0.1 mA in 252 um / 0.35 um of pfet_01v8_lvt is an inversion coefficient near 0.9, where gm / I is about 14 per volt, so 1.4 mS.

G and VOUT are both integrating nodes, so the inner loop needs a zero near w0 for damping. A capacitor C_f from VSNS adds a current s C_f v to MC's, which the mirrors carry into G, and gives a damping factor of C_f k gm_p / (2 w0 C_G C_L), so 0.4 pF gives 0.7. The capacitor cannot land on the sense diode itself, because the diode's pole at gm / (C_f + C_gs), about 6e7 rad/s at 1.24 uA, lies below w0. It lands instead on the source of a p-channel current buffer, whose pole must sit near three times w0, which takes a gm of 120 uS and so about 5 uA at 0.1 mA. That bias follows the load like the adaptive pull-down (7 times the replica's current above the threshold, 4.8 uA at 0.1 mA) and is off at zero load. Part 2 sizes the buffer and shows the phase margin on the loop bench.

### Enable

When EN rises, G starts at VIN, VC at VSS and VOUT at 0 V. With VSNS low, MC carries nothing, so the slew-rate enhancer pulls G down at once and the inner loop takes VSNS to VC plus MC's VSG. VOUT then follows VC, which rises at the amplifier's tail current into its 1 pF capacitor, so the pass device needs only about 50 uA to charge 100 pF and never overshoots the inner loop's target.

| Step at ss_cold_low | Time (us) | Hand figures |
| --- | --- | --- |
| bias start-up | about 0.5 | the follower's 0.31 uA into about 0.2 pF of mirror gates |
| VC slew to 0.714 V | 2.30 | tail 0.31 uA (0.5 uA x 0.614) into 1 pF |
| outer-loop settling to 18 mV | 0.75 | 2.1 time constants of 2 C / gm, gm 5.5 uS for 0.155 uA a side |
| total | 3.55 | against 5 us |

At tt the total is about 3.0 us (VC slew 1.87 us). The enable row is met by 1.45 us at the slowest corner, so the tail current or the 1 pF cannot move much in part 2 without a check here.

The divider is the only sink on VSNS that works without the loop. At 1.2 Mohm it draws 0.73 uA at ss_cold_low (high passives at -40 C, 1.366 times the tt resistance), 1.0 uA at tt and 1.35 uA at ff_hot_high, so with no load it pulls 100 pF down by only 7.3 mV/us at ss_cold_low. An overshoot of 50 mV would take 6.8 us to clear, which is R8's failing case. The candidate therefore clears any overshoot with its shunt, which the inner loop turns on whenever VSNS stands above its target. Its 64 times the drive current gives tens of microamps (50 mV in 100 pF in under 0.1 us at 64 uA).

## Shutdown

With EN low and no discharge, the pass array leaks into VOUT until the feedback divider holds it up. At ff_hot_high, VOUT floats to 1.79 V while VIN draws only 0.90 uA, so the stretch row shutdown_current (at most 1 uA) would reward a missing switch. The shutdown bench must therefore print VOUT with EN low and no load as `vout_off_mv`, and the project's binding row shutdown_vout holds it at 50 mV or less at every corner.

A working switch that holds VOUT at ground leaves 47.6 uA of pass leakage flowing at ff_hot_high, so shutdown_current is expected to stay unmet there. It is a stretch row, and the datasheet will list it as not met with that figure unless the study finds a way to cut the leakage path.

## Cold corner

The corner ss_cold_low (ss, 1.4 V, -40 C, high passives) runs in signoff/ldo.toml from the start. The design study runs the crossings at schematic level in steps 3a and 3b, before the topology is chosen, and again after extraction. At ss and -40 C the gate-source voltage of the reference pairs at 10 uA a side is 721 mV (nfet_01v8, 8 um / 1 um) and 1164 mV (pfet_01v8, 16 um / 1 um), so an input pair at 0.6 V needs low-threshold or native devices, wider devices in weak inversion, or a level shift.

## Input pair

The native reference pair pair_nvt_w8_l0p9_abba (nfet_03v3_nvt, 8 um by 0.9 um a side) has an offset sigma of 4.68 mV over 30 mismatch samples at tt, and 4.66 to 4.72 mV at the four corners of signoff/ldo.toml (stretch rows pair_nvt_offset_sigma and pair_nvt_offset_sigma_corners, at most 3 mV, missed). The divider doubles it at VOUT, so a pair of that size would spend nearly all of the 18 mV that row accuracy_mismatch allows on its own worst sample. The input pair is sized from this figure in part 2, with about 5.5 times the gate area for 2 mV of sigma. Its gate-source voltage at ss, 1.4 V, -40 C and 10 uA a side is 199.7 mV extracted (row pair_nvt_vgs, at most 300 mV, met), so a 0.6 V common mode leaves the tail about 0.4 V. These figures come from `signoff sim signoff/prims.toml pairoffset_nvt --samples 30` on commit 14a177f.

The other figures come from the benches passfloat, passleak, pairoffset_n and pairoffset_p, run with `signoff sim signoff/prims.toml` on commit a957842.
