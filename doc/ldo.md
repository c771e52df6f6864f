# LDO notes

The LDO is not built yet. Its plan, ports and specification are those of the architecture and the locked limits. This page holds the rules that the project adds to them for steps 3a to 5, with the run that showed each need.

## Shutdown

With EN low and no discharge, the pass array leaks into VOUT until the feedback divider holds it up. At ff_hot_high, VOUT floats to 1.79 V while VIN draws only 0.90 uA, so the stretch row shutdown_current (at most 1 uA) would reward a missing switch. The shutdown bench must therefore print VOUT with EN low and no load as `vout_off_mv`, and the project's binding row shutdown_vout holds it at 50 mV or less at every corner.

A working switch that holds VOUT at ground leaves 47.6 uA of pass leakage flowing at ff_hot_high, so shutdown_current is expected to stay unmet there. It is a stretch row, and the datasheet will list it as not met with that figure unless the study finds a way to cut the leakage path.

## Cold corner

The corner ss_cold_low (ss, 1.4 V, -40 C, high passives) runs in signoff/ldo.toml from the start. The design study runs the crossings at schematic level in steps 3a and 3b, before the topology is chosen, and again after extraction. At ss and -40 C the gate-source voltage of the reference pairs at 10 uA a side is 721 mV (nfet_01v8, 8 um / 1 um) and 1164 mV (pfet_01v8, 16 um / 1 um), so an input pair at 0.6 V needs low-threshold or native devices, wider devices in weak inversion, or a level shift.

## Input pair

The native reference pair pair_nvt_w8_l0p9_abba (nfet_03v3_nvt, 8 um by 0.9 um a side) has an offset sigma of 4.20 mV over 30 mismatch samples at tt. The divider doubles it at VOUT, so a pair of that size would spend nearly all of the 18 mV that row accuracy_mismatch allows on its own worst sample. The input pair is sized from this figure in step 3a, with roughly four to five times the gate area for 2 mV of sigma. Its gate-source voltage at ss, 1.4 V, -40 C and 10 uA a side is 199.7 mV extracted, so a 0.6 V common mode leaves the tail about 0.4 V. These figures come from `make test` and `signoff sim signoff/prims.toml pairoffset_nvt` on commit f6c7968.

The other figures come from the benches passfloat, passleak, pairoffset_n and pairoffset_p, run with `signoff sim signoff/prims.toml` on commit a957842.
