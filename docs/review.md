# Review table

This table follows every finding of the design review of the architecture and the cases of the second review of the plan. Each row names the test or run that shows the fix and whether it shows it now or will with the step that builds its part. "Shown now" means that the named test or row runs in every `make test`.

## Design review of the architecture

| Id | Finding | Shown by | State |
| --- | --- | --- | --- |
| R1 | signoff/prims.toml needs a binding row, or its spec check errors | `signoff run signoff/prims.toml`, row pass_resistance measured at every corner; mirror_ratio and mim_ratio stand in signoff/pending until step 2 | shown now |
| R2 | `w` is the total width of all fingers, `m` counts devices, `mult` is never written | tests/unit/test_schematic.py: `test_schematic_width_is_gate_area_over_l`, `test_schematic_fingers_are_layout_gates`, `test_mult_is_never_written`, on every reference cell | shown now |
| R3 | pass-array fingers under 5 um leak more | tests/unit/test_limits.py refuses a 4.99 um finger and draws a 5 um one; stretch rows pass_leakage_per_um (77.0 nA/um, 7 um fingers) and pass_leakage_per_um_f5 (83.2 nA/um, 5 um fingers) at ff_hot_high | shown now |
| R4 | the dropout budget must count wiring and the driver's low level | row pass_resistance on the extracted reference (8445 ohm um at ss_hot_low, of which 3.3 ohm of R_on is wiring); the budget table comes with step 3a and row dropout after extraction with step 4b | shown now for the pass array, the rest with steps 3a and 4b |
| R5 | a fixed zero-load sink can't cover the pass leakage over the passives' spread | row quiescent at ff_hot_high and the crossing of ff with high passives | with steps 3a and 5 |
| R6 | every output-sensing path lands on VSNS, so one probe opens every loop | a pytest case on the built LDO netlist and row phase_margin at 0 A | with steps 3a and 4a |
| R7 | enable settling is judged against 1.2 V, not against VOUT's own final value | row enable_settle and a stuck-bias case in the enable bench's own test | with step 3a |
| R8 | enable settling runs at zero load too | row enable_settle at rload 1g (the locked row already lists it and stands open) | with step 3a |
| R9 | tests that read report.json run after signoff and fail on a missing or stale report | `make test` runs tests/report after every `signoff run`; tests/unit/test_report_reader.py feeds cayldo/report.py a missing, garbled, stale and incomplete report, each of which must fail | shown now |
| R10 | pending holds failing items under their keys and unbuilt work under keys that name no configuration | every CI run ends SIGNOFF OPEN with only signoff/pending rows failing; signoff refuses a row under which nothing fails | shown now |
| R11 | no release while pending holds a row, the modulator included | CI prints signoff/pending, which holds `dsm:modulator` | shown now |
| R12 | steps 3 and 4 are split into 3a, 3b, 4a and 4b | the order of work and the step named in each pending row | shown now |

## Second review of the plan

Both cases held for the plan. Neither could be fixed in the LDO itself yet, because the LDO is not built, so each rule is carried into the LDO notes (docs/ldo.md), the LDO configuration and signoff/pending.

| Case | What was run | Result | State |
| --- | --- | --- | --- |
| 1. The shutdown row passes when VOUT is not discharged | bench `passfloat`: pass_array_f7_n36_s6 with its gate on VIN, VOUT on a 2 Mohm divider and 100 pF, at ff_hot_high | VOUT floats to 1.79 V while VIN draws 0.90 uA, inside the 1 uA shutdown_current row. With VOUT held at ground the same device draws 47.6 uA (bench `passleak`), so a working discharge switch misses that row by far | not built yet: signoff/ldo.toml adds the binding row shutdown_vout (VOUT with EN low and no load, at most 50 mV at every corner), open in pending until the shutdown bench prints it |
| 2. Cold operation is first simulated after the layout is finished | bench `pairoffset_n` and `pairoffset_p` at ss, 1.4 V, 10 uA a side, 85 C against -40 C (`signoff sim ... --at temp=-40`) | the gate-source voltage of the pair_n_w8_l1_abba side rises from 667 to 721 mV, and that of the pair_p_w16_l1_abba_baab side, whose body sits on the rail, from 1016 to 1164 mV. With inputs at 0.6 V, neither pair fits as drawn at that current: an n-channel pair needs a lower threshold or a wider device, and a p-channel pair its source at 1.76 V on a 1.4 V rail | not built yet: signoff/ldo.toml runs the corner ss_cold_low (ss, 1.4 V, -40 C, high passives) from the start; the schematic-level crossings before the topology choice stand in pending as study:crossings_schematic |

Both runs were made with `signoff sim signoff/prims.toml` on commit a957842.
