# Primitive reference

Every generator takes one frozen parameter object. `layout(params)` draws the cell with klayout.db and returns it with the gate boxes of each device group, and `schematic_module(params)` returns the Hdl21 module with the same ports. `Params.check()` runs first in both, so a parameter past its limit raises a ValueError before anything is drawn or written. Lengths are integers in nm on the 5 nm grid. Gate length and finger width must also lie inside the device's model bins in the kit's continuous models, because ngspice finds no model outside them (L up to 20.2 um and fingers up to 1010 um for the 1.8 V devices, L 0.5 to 0.905 um and fingers up to 101 um for nfet_03v3_nvt). The models are no reason to draw such sizes, so each generator's table gives its range, the least and the greatest value of every parameter. The greatest values leave room over every size that the LDO uses, and the cell with all of them at once is signed off (Greatest sizes, at the end). The modulator's specification is not written yet, so that room is all that is known to be left for it. In the schematic `w` is the total width of a device over all its fingers, `nf` the finger count and `m` the number of parallel devices. Dummy fingers appear in the schematic as devices with drain and source on one net, which LVS drops on both sides.

The figures below come from `make test` on commit 8d0242b (configuration signoff/prims.toml, extracted netlists with `rc` parasitics), unless a line names another run. The pair figures come from `signoff run signoff/prims.toml` on commit 7f66544, which added the dummy rows, and the 300-sample line from `signoff sim signoff/prims.toml pairoffset_n pairoffset_p pairoffset_nvt --corner tt --samples 300` on the same commit.

## pass_array

A segmented array of p-channel pass devices in one row of shared diffusion, with one dummy finger at each end of the row whose gate, source and drain sit on VIN. The segments lie side by side along the row, and neighbouring segments share the source between them. Sources drop on met1 to a VIN bar that lies on the n-tap ring, and each inner source also rises through its own via stack to the met3 VIN bus, which covers the bar and the lower part of the row. Drains rise on met2 to the segment's own strap above the row. Each strap joins the met3 VOUT bus, which covers the straps and the upper part of the row, through one via2 bank, so removing that bank cuts the segment. The gates meet on a poly, li and met1 bar above the diffusion, which runs to the met2 G pad at the left end. The n-tap ring on VIN closes the n-well.

| Parameter | Default | Least | Greatest | Reason |
| --- | --- | --- | --- | --- |
| device | pfet_01v8_lvt | | | a p-channel device of tech.DEVICES (pfet_01v8 or pfet_01v8_lvt) |
| l | 350 | the device minimum (0.35 um for pfet_01v8_lvt by poly.1b) | 1000 | The LDO draws the shortest gate for the least R_on, which grows about in proportion to L. |
| finger_w | 7000 | 5000 | 20000 | Narrow fingers of pfet_01v8_lvt leak more for the same width. The greatest is about three times the LDO's 7 um. |
| fingers | 6 | 2 | 12 | per segment, and even, so that every segment starts and ends on a source |
| segments | 6 | 1 | 12 | 144 fingers of 20 um (2880 um) are eleven times the LDO's 252 um |
| load_ma | 5.0 | above 0 | 20.0, and at most what the widest strip over one source or drain region carries (below) | four times the LDO's full load |

Metal is sized by the electromigration estimates in `tech.CURRENT_MA_PER_UM` (met1 and met2 0.65 mA/um, met3 1.5 mA/um). The kit ships no such rule, so these are the open_pdks maintainers' estimates for sky130's aluminium layers. A source or drain region carries two fingers' share of `load_ma`. Its source met1 is drawn as wide as the spacing to the drain met1 on both sides allows (1.34 um at L 0.35 um), and its drain met2 is sized for the region current, at least 0.56 um. The VIN bar and the straps carry only one region's current sideways, because every strip lands on its own run of vias, and the two met3 buses carry the whole load. A heavy load widens the buses, which pushes the straps and the top edge of the cell up.

The widest source strip sets the load limit. At L 0.35 um one region carries at most 0.871 mA, so the array carries at most 0.436 mA per finger. Any array of 24 fingers or more carries 10 mA, and the default of 36 fingers carries up to 15.67 mA. A larger load is refused by `Params.check()` with a message that gives the least number of fingers for it. A longer gate widens the pitch and with it the limit. Vias are not sized, because the estimates give no current per cut.

| Port | Layer | Net |
| --- | --- | --- |
| VIN | met3, pin at the middle of the lower bus | sources, body, n-well and the dummies |
| VOUT | met3, pin at the middle of the upper bus | drains of every segment |
| G | met2, pad at the left end above the row | gates of every active finger |

| Cell | Fingers | Size (um) | Area (um2) | Wiring (fF) | G-net wiring (fF) |
| --- | --- | --- | --- | --- | --- |
| pass_array_f7_n36_s6 | 6 segments of 6 fingers, 7 um, 5 mA | 39.26 x 9.96 | 391.0 | 174.3 | 32.8 |
| pass_array_f7_n24_s4 | 4 segments of 6 fingers, 7 um, 5 mA | 27.62 x 9.96 | 275.1 | 121.0 | 22.1 |
| pass_array_f5_n8_s2 | 2 segments of 4 fingers, 5 um, 1 mA | 12.10 x 7.96 | 96.3 | 36.1 | 6.7 |

The wiring column is signoff's total of the extracted capacitance. The G-net column sums the extracted capacitors with one terminal on G or a piece of it (for the reference, 12 capacitors, mostly to VIN and VOUT). It equals the extracted minus the schematic off-state gate capacitance of the table below to within 0.1 fF.

### Measured figures

On-resistance is measured with source and body at the corner's supply, the drain 0.2 V below it and the gate at 0.05 V (benches `passarray`, `passarray_n24`, `passarray_f5`). Leakage is measured with the gate on VIN and VOUT held at 1.2 V (bench `passleak`). The gate capacitance is taken from the imaginary part of the gate current in a 1 MHz AC analysis, with VIN and VOUT on ideal sources (benches `passgate`, `passgate_n24`, `passgate_f5`). It is measured on (as in the on-resistance bench), off (gate on VIN, VOUT at 1.2 V) and at full load (the gate level that gives the cell's `load_ma` into VOUT at 1.2 V).

| Figure | tt | ss_hot_low | ff_hot_high | Row |
| --- | --- | --- | --- | --- |
| R_on x W, reference, extracted (ohm um) | 5143 | 8314 | 5101 | pass_resistance, at most 10000, met |
| R_on x W, reference, schematic (ohm um) | 4474 | 7621 | 4427 | none |
| R_on x W, 24 fingers, extracted (ohm um) | 5128 | 8300 | 5086 | pass_resistance_n24 (stretch), met |
| R_on x W, 5 um fingers, extracted (ohm um) | 5164 | 8457 | 5117 | pass_resistance_f5 (stretch), met |
| gate capacitance on, reference (pF) | 0.762 | 0.737 | 0.764 | none |
| gate capacitance at 5 mA, reference (pF) | 0.569 | 0.722 | 0.575 | none |
| gate capacitance off, reference (pF) | 0.234 | 0.236 | 0.246 | none |
| gate capacitance on, 24 fingers (pF) | 0.508 | 0.492 | 0.509 | none |
| gate capacitance at 5 mA, 24 fingers (pF) | 0.387 | out of reach | 0.390 | none |
| gate capacitance off, 24 fingers (pF) | 0.156 | 0.157 | 0.164 | none |
| gate capacitance on, 5 um fingers (pF) | 0.123 | 0.119 | 0.123 | none |
| gate capacitance at 1 mA, 5 um fingers (pF) | 0.094 | out of reach | 0.094 | none |
| gate capacitance off, 5 um fingers (pF) | 0.039 | 0.039 | 0.041 | none |
| leakage into 1.2 V, reference (uA) | | | 19.4 | pass_leakage (stretch), at most 20, met |
| leakage per width, 7 um fingers (nA/um) | | | 77.0 | pass_leakage_per_um (stretch), at most 80, met |
| leakage per width, 5 um fingers (nA/um) | | | 83.2 | pass_leakage_per_um_f5 (stretch), at most 80, missed |

The rows without a specification row come from `signoff sim signoff/prims.toml BENCH --corner CORNER` on commit 8d0242b, with `--schematic` for the schematic row. At ss_hot_low the 24-finger cell can't reach 5 mA, nor the 5 um cell 1 mA, with 0.2 V across it, so those benches print no figure at full load there. At that corner the reference needs its gate at 0.20 V for 5 mA, where the device is in triode, so its full-load figure is close to the on figure.

The difference between the extracted and schematic reference is 2.65 ohm at tt and 2.75 ohm at ss_hot_low, the part of R_on that the wiring, vias and contacts add. A hand estimate from the kit's extraction values gives 1.8 ohm. Of that, 1.6 ohm comes from the licons on p-diff (585 ohm each, 40 to a region, with the current of 36 fingers shared by 18 source and 18 drain regions), 0.07 ohm from the two met3 buses (38.1 um by 4.19 um at 47 mohm a square, each fed at its middle), and about 0.15 ohm from mcons, via1s, the via2 banks and the strips. The estimate leaves out the diffusion and li between the contacts and the channel and is about two thirds of the measured figure. Both are inside the 4 ohm that the dropout budget allows for the path from the VIN pin to the VOUT pin.

The figures hold when the LDO's wiring lands on the buses at their middle, where the pins are. A copy of the reference with both pins moved to the left end of their buses measured 5195 ohm um at tt and 8368 ohm um at ss_hot_low (a scratch build outside CI on commit 8d0242b, passarray bench through `signoff sim`), so an end-fed connection costs about 0.2 ohm.

The gate capacitance is compared with a hand calculation from the model bin of pfet_01v8_lvt that covers W 7 um and L 0.35 um in the kit's continuous models (toxe 4.23 nm, so C_ox is 8.16 fF/um2, dlc -12 nm, so L is 0.374 um for capacitance, and overlaps of 0.04 fF/um). On, C_ox W L plus the overlaps gives 780 fF for 252 um against 728 fF at schematic level at tt (7% apart). At full load in saturation, two thirds of C_ox W L plus the overlaps gives 523 fF against 548 fF (5%). Off, a depletion estimate gives 250 fF against 202 fF (24%). A second simulation accounts for the figures of the bench. An operating-point run of a bare device of 6 fingers of 7 um (one segment) gives a Cgg of 31.9 fF off and 119.7 fF on. Six segments plus the 10.1 fF of overlap capacitance give 201.6 fF off and 728.3 fF on, against 201.6 fF and 728.0 fF from the bench at schematic level, so the operating-point figure leaves the overlaps out. The extracted cell adds the 33 fF of G-net wiring to each state.

The leakage of 19.4 uA at ff_hot_high matches the 19 uA that the plan gives for 252 um of 7 um fingers. With VOUT held at ground instead (a working discharge switch), the same device leaks 47.6 uA at ff_hot_high (figure `leak_off_ua` of bench `passleak`).

### Against the kit's device

The measurement that opened the floorplan repair drew the same 252 um of pfet_01v8_lvt in one call of the kit's Magic device generator (w 7, l 0.35, nf 36, guard ring, full contacts), joined its source, drain and gate stripes ideally, and found 5399 ohm um at tt and 8578 ohm um at ss_hot_low in a 24.7 um by 9.2 um box (227 um2). Those figures were not run again here. Against them the reference array is 1.72 times the area and 4.8% lower in on-resistance at tt (3.1% at ss_hot_low), with its own wiring from pin to pin included. The area goes mostly to the second contact column in every region, which sets the finger pitch at 0.97 um, and that column saves more resistance than the buses and straps add. A third column would widen the row by another 13.3 um, about 520 um2 in all.

## diff_pair

A common-centroid differential pair. The pattern unit is two fingers of one side around a shared drain, so sources are shared along each row. One-row ABBA needs fingers per side in a multiple of 4, and two rows (ABBA over BAAB) a multiple of 8. Every row ends in dummy fingers whose gates sit on B and whose diffusion sits on S. Gate pads above the diffusion rise on li to two met1 gate tracks, drains drop on met1 to two met2 drain tracks, and sources rise on met2 to the S track. In the two-row pattern the second row is the first mirrored about the S track with A and B exchanged, so the two sides see mirrored wiring. A `dummy_row` of 1 um fingers lies under the drain tracks, 0.47 um below the row, with the implant drawn across the gap, and a second one lies over the gate tracks of a single row. The two-row pattern has its dummy rows outside both rows, because the rows face each other across the S track. A `guard_ring` on B encloses the pair (p-tap for n-channel devices, n-tap in n-well for p-channel ones), and a rectangle on the project marker layer 250/0 covers the matched devices for the guard-ring rule deck.

In the one-row pattern the wiring is not fully symmetric. Side A has the nearer gate and drain tracks, so its li gate stubs and met1 drain straps are shorter than those of side B, and only side B's stubs cross the other side's tracks. Side A's outer units border the dummies, while side B's units border each other.

| Parameter | Default | Least | Greatest | Reason |
| --- | --- | --- | --- | --- |
| device | nfet_01v8 | | | any device of tech.DEVICES (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, nfet_03v3_nvt) |
| w | 8000 | fingers times the least finger width | fingers times the greatest finger width (320 um) | one side, all fingers, a whole number of grid steps per finger |
| finger width (w / fingers) | 2000 | the device's least width in the model bins | 10000 | The LDO's input pair has 5 um fingers. A wider pair takes more fingers. |
| l | 1000 | the device minimum | 4000, or the longest gate of the model bins where that is shorter (0.905 um for nfet_03v3_nvt) | The LDO's pair uses 0.9 um, and a pair is drawn near its shortest gate for gm. |
| fingers | 4 | 4 (abba) or 8 (abba_baab) | 32 | per side, a multiple of 4 (abba) or 8 (abba_baab). The LDO's pair has 8. |
| pattern | abba | | | abba or abba_baab |
| dummies | 1 | 1 | 4 | at each end of every row |

| Port | Net |
| --- | --- |
| D1, G1 | drain and gate of side A |
| D2, G2 | drain and gate of side B |
| S | common source and the dummies' diffusion |
| B | body, tap ring, the end dummies' gates and every terminal of the dummy rows |

| Cell | Devices | Area (um2) | Wiring (fF) |
| --- | --- | --- | --- |
| pair_n_w8_l1_abba | nfet_01v8, 8 um / 1 um a side, 4 fingers, one row | 163.7 | 15.4 |
| pair_p_w16_l1_abba_baab | pfet_01v8, 16 um / 1 um a side, 8 fingers, two rows | 297.0 | 72.9 |
| pair_nvt_w8_l0p9_abba | nfet_03v3_nvt, 8 um / 0.9 um a side, 4 fingers, one row | 154.5 | 14.8 |

The dummy rows made the one-row pairs 17.6% larger and the two-row pair 6.4% larger than on commit c1de285 (139.1, 279.2 and 131.3 um2), and added 0.6 fF, 1.6 fF and 0.6 fF of wiring.

### Measured figures

The offset benches (`pairoffset_n`, `pairoffset_p`, `pairoffset_nvt`) hold both drains with ideal sources, feed 20 uA from an ideal tail and take the offset as the differential gate voltage that balances the drain currents, from 1 mV steps about the common mode (0.7 V for the nfet_01v8 pair, 0.4 V for the p-channel pair, and 0.6 V for the native pair, the level that VREF sets for the LDO's input pair).

| Figure | pair_n_w8_l1_abba | pair_p_w16_l1_abba_baab | pair_nvt_w8_l0p9_abba | Row |
| --- | --- | --- | --- | --- |
| offset sigma, 30 mismatch samples at tt (mV) | 1.79 | 1.85 | 4.68 | pair_*_offset_sigma (stretch), at most 3, met for the 1.8 V pairs and missed for the native pair |
| offset sigma, 300 mismatch samples at tt (mV) | 1.89 | 1.99 | 4.98 | none |
| offset without mismatch, every corner (mV) | -0.056 | below 1e-8 | -0.055 | pair_*_offset_layout (stretch), within 0.1, met |
| gm at 10 uA a side, tt (uS) | 156 | 124 | 163 | none |
| gate-source voltage at 10 uA a side, tt (mV) | 672 | 1152 | 112 | none |

The offset without mismatch is what the wiring alone causes. It is zero for the mirrored two-row pattern and -0.056 mV for the one-row pattern, whose wiring is not symmetric. The gm of the n-channel pair is below both the strong-inversion estimate of 208 uS (sqrt(2 x 270 uA/V2 x 8 x 10 uA)) and the weak-inversion limit of 297 uS (10 uA over 1.3 x 25.9 mV), as expected in moderate inversion with mobility loss, and within a factor of 1.4 of the nearer one. The sigma of 1.89 mV from 300 samples corresponds to a threshold matching coefficient of 5.3 mV um for nfet_01v8 at 8 um2.

The offset sigma is compared with a hand calculation from the kit's mismatch parameters. Each extracted finger is a device of its own with a threshold spread of sw_mm_vth0 over sqrt(W L), scaled by the narrow-width and short-channel factors of the device's model, and the offset is the difference of two sides of four fingers each. For nfet_01v8 (3.356 mV um, fingers of 2 um by 1 um) this gives 1.98 mV against 1.89 mV measured over 300 samples. For nfet_03v3_nvt (6.0 mV um times the model's factor of 1.37, fingers of 2 um by 0.9 um) it gives 4.78 mV against 4.98 mV. Both agree within the spread of a sigma taken from 300 samples (about 4%) plus a few percent of the hand calculation's own rounding. The native pair therefore needs roughly four to five times the gate area of this reference to come down to 2 mV, which the LDO's input pair must take into account.

The dummy rows left every figure of the pairs that does not depend on a random draw unchanged. The offset without mismatch, gm and gate-source voltage are the same to the printed digits as on commit c1de285. The sigmas taken from 30 samples moved by -14%, -12% and +12%, because every dummy finger of the extracted netlist is a device that takes its own mismatch draw, so each fixed seed now gives the pair's fingers different numbers. The spread of a 30-sample sigma is about 13%. The same 300-sample run on both commits gave 1.99, 2.09 and 5.05 mV on c1de285 and 1.89, 1.99 and 4.98 mV on 7f66544, 5.4%, 5.0% and 1.5% apart, inside the 5.8% spread of the difference of two 300-sample sigmas. A comparison to 1% would need some 5000 samples on each side and was not run.

The native pair's gate-source voltage at ss, 1.4 V, -40 C and 10 uA a side is 199.7 mV extracted and 195.3 mV at schematic level (`signoff sim signoff/prims.toml pairoffset_nvt --corner ss_hot_low --at temp=-40 --samples 0`, with and without `--schematic`, on commit f6c7968). The plan's figure of 195 mV for the bare device at the same point matches the schematic one.

signoff/prims.toml also runs the LDO's cold corner ss_cold_low (ss, 1.4 V, -40 C, high passives), so the native pair is measured at the four corners of signoff/ldo.toml. Its stretch rows pair_nvt_offset_sigma_corners (30 samples at each corner) and pair_nvt_vgs (at most 300 mV, which leaves the tail 0.3 V) read as follows, from `signoff sim signoff/prims.toml pairoffset_nvt --samples 30` on commit b1cb354.

| Figure, pair_nvt_w8_l0p9_abba | tt | ss_hot_low | ff_hot_high | ss_cold_low |
| --- | --- | --- | --- | --- |
| offset sigma, 30 mismatch samples (mV) | 4.68 | 4.72 | 4.72 | 4.66 |
| gate-source voltage at 10 uA a side and 0.6 V (mV) | 112.4 | 116.4 | 44.3 | 199.7 |
| gm at 10 uA a side (uS) | 163.0 | 140.2 | 147.1 | 185.7 |

The sigma hardly moves across the corners, because the kit's threshold mismatch parameters are the same at every process corner, and the gm changes less than 20%.

The rectangle on the marker layer 250/0 is not a layer of the kit, so Magic writes "Unknown layer/datatype in boundary, layer=250 type=0" as an error into the DRC and extraction logs of every pair and drops the shape. DRC, LVS and extraction are unaffected. The guard-ring rule deck reads the marker from the GDS with KLayout.

## cascode_mirror

A current mirror of n-channel or p-channel devices with one input branch (IN) and one or more outputs (OUT1, OUT2 and so on), drawn as a mirror row and, above it, a cascode row. Every branch is made of units of two fingers around a shared middle region, and the branch ratios are unit counts (1:4 is one unit on IN and four on OUT1). The units stand in the same order in both rows, placed symmetrically about the row centre by default (BBABB for 1:4, BCACB for 1:2:2, ABCCBA for 2:2:2), so every branch has its centroid at the centre of each row. An explicit order can be given instead, and it is refused unless every branch's centroid lies at the row centre.

An off dummy gate on the rail stands between neighbouring units in both rows, and every row ends in dummy gates. In the mirror row both regions beside such a gate are sources on the rail, so the dummy is shorted. In the cascode row the regions beside it are the drains of two units, which belong to different outputs where the branch changes, because a cascode unit's source is its own middle node and can't be shared. Those gates therefore stay in the schematic as off devices from one output to the other (named iso), and the shorted ones are dropped by LVS on both sides. The outermost regions of the cascode row join the drains of the unit beside them. Every unit thus keeps its own diffusion edges and sees a dummy gate on both sides.

Each unit's mirror drain lies under its cascode source and is joined to it by a straight met1 strap, so every unit is a stack of its own and all units are wired alike up to their drains. Only the drain risers differ between branches, in length, because each branch has a track of its own. Mirror sources drop on met1 to a rail bar below the row, which runs into the ring on both sides, and the dummy gates of both rows are contacted on that bar through poly lines that cross between the rows. The gates of each row rise to poly pads joined by an li bar, the mirror's bar running left to the met2 IN column and the cascode's bar right to the met1 VCAS pad. Drains rise on met1 to one met2 track a branch above the rows (IN lowest). A `dummy_row` of 1 um fingers lies under the rail's dummy gate pads, continuing the mirror row's pitch, and another over the top row's gate pads, continuing that row's pitch, each with its implant and threshold marks drawn across the gap to the row. Both lie in poly, diffusion and li only, so the rail bar, the drain risers and the tracks cross them. A `guard_ring` surrounds the cell (p-tap for n-channel devices, n-tap in n-well for p-channel ones) and takes the dummy rows' gate bars, and a rectangle on the marker layer 250/0 covers the diffusion of both matched rows, as in diff_pair.

With `cascode = False` the same generator draws the mirror row alone. Its drains rise straight to the tracks, and the cell has no VCAS port.

| Parameter | Default | Least | Greatest | Reason |
| --- | --- | --- | --- | --- |
| device | nfet_01v8 | | | any device of tech.DEVICES, used for both rows |
| mirror_w, cascode_w | 2000, 4000 | twice the device's least finger width | 16000 | Width of one unit (both fingers), with the finger width on the 5 nm grid. The LDO's units are 1 to 4 um. Units of 20 um put the point midway between the two rows 15.70 um from the ring's nearest contact, past the latch-up reach (Greatest sizes, below). |
| mirror_l, cascode_l | 2000, 2000 | the device minimum | 8000 | The LDO's mirrors use 1 and 2 um. The two lengths differ by a multiple of 10 nm, because the rows centre their gates on one pitch. The cascode's sizes are not checked when `cascode` is off. |
| ratios | (1, 4) | 1 unit a branch, 2 branches | 48 units on one branch, 64 in all, 9 branches | The LDO's widest mirror has 32 units on one branch and 42 in all. For the default pattern at most one branch may have an odd count. |
| pattern | centroid | | | centroid, or the units in order as letters (A for IN, B for OUT1 and so on) with every centroid at the row centre |
| cascode | True | | | False draws a simple mirror |
| dummies | 1 | 1 | 4 | dummy gates at each end of every row |

| Port | Layer | Net |
| --- | --- | --- |
| IN | met2, lowest track | input branch drain and the mirror gates |
| OUT1 to OUTk | met2, one track each | output drains |
| VCAS | met1, pad at the right end of the cascode gate bar | cascode gates (cascode mirrors only) |
| VSS or VDD | met1, rail bar below the rows | sources, body, ring and dummy gates; VSS for n-channel and VDD for p-channel devices |

| Cell | Devices | Size (um) | Area (um2) | Wiring (fF) |
| --- | --- | --- | --- | --- |
| mirror_n_1to4 | nfet_01v8, mirror units 2 um / 2 um, cascode units 4 um / 2 um, 1:4 | 43.97 x 10.68 | 469.6 | 37.8 |
| mirror_p_1to2to2 | pfet_01v8_lvt, mirror units 4 um / 2 um, cascode units 8 um / 2 um, 1:2:2 | 44.08 x 13.97 | 615.8 | 126.5 |
| mirror_p_simple_1to1to1 | pfet_01v8, units 4 um / 2 um, 2:2:2 units, no cascode | 50.78 x 8.87 | 450.4 | 82.3 |

The sizes and wiring come from `signoff run signoff/prims.toml` on commit ef0f929, which added the dummy rows and the ring generator to the mirror and left every row's figure at every corner as in the table below. The dummy gates between units take a third of each row's length.

### Design current and sizes

The LDO's bias is planned at a few microamps a branch inside a 30 uA quiescent budget, so the references run 2 uA a unit (2 uA into IN of mirror_n_1to4, whose output gives 8 uA). Units of W/L 1 for the n-channel mirror and 2 for its cascode keep the mirror devices near 0.15 V of saturation voltage at that current. The p-channel references serve the bias from VIN at 1.4 V, where pfet_01v8 needs about 1.1 V of source-gate voltage at ss and -40 C, so the cascoded one uses pfet_01v8_lvt. The simple p-channel reference uses pfet_01v8.

In the benches VCAS comes from a diode-connected kit device of one eighth of the cascode unit's W/L (nfet_01v8 1 um / 4 um, pfet_01v8_lvt 1 um / 2 um), fed by an ideal current equal to the input current, so it follows the corner. A quarter of the W/L leaves the mirror devices only 60 to 80 mV, because they run in moderate inversion. The input currents are ideal.

### Measured figures

The ratio error is |Iout / (k Iin) - 1| at the design current with every output held at half the supply (benches `mirror`, `mirror_p`, `mirror_simple`). The output resistance is taken from a 1 Hz AC test on the output source (bench `mirror_rout`). The ratio error from a DC sweep and the output floor (the lowest output from which the error stays within 2% up to half the supply) come from a DC sweep of the output in 10 mV steps (bench `mirror_sweep`, which no row reads). The output ceiling of the p-channel cell was taken the same way in a scratch deck.

| Figure | tt | ss_hot_low | ff_hot_high | Row |
| --- | --- | --- | --- | --- |
| ratio error, mirror_n_1to4 (%) | 0.112 | 0.004 | 0.148 | mirror_ratio, at most 2, met |
| ratio error from the DC sweep, mirror_n_1to4 (%) | 0.112 | 0.004 | 0.148 | none |
| output floor, mirror_n_1to4 (V) | 0.21 | 0.24 | 0.23 | none |
| output resistance, mirror_n_1to4 (Mohm) | 23.4 | 24.8 | 23.3 | mirror_rout (stretch), at least 12.5, met |
| ratio error, mirror_p_1to2to2 (%) | 0.217 | 0.057 | 0.696 | mirror_p_ratio (stretch), at most 2, met |
| output ceiling, mirror_p_1to2to2 (V) | 1.46 | 1.04 | 1.43 | none |
| ratio error, mirror_p_simple_1to1to1 (%) | 0.240 | 0.447 | 0.121 | mirror_simple_ratio (stretch), at most 2, met |

The rows come from `signoff run signoff/prims.toml -j 2` on commit 2a06ebf. The other figures come from `signoff sim` of the same benches on the same commit, with extracted netlists, in a scratch configuration outside the project that adds the crossing corners below.

The output resistance is compared with a hand calculation from the operating point of a schematic run at tt. One output unit's cascode has gm 34.4 uS, gmb 7.6 uS and gds 0.183 uS, and its mirror device gds 2.59 uS with 149 mV across it (saturation voltage 135 mV). The product gm ro of the cascode times ro of the mirror device, over the four output units, gives 18.1 Mohm, and with gmb added 22.1 Mohm. The full expression ((gm + gmb + gds) ro_c ro_m + ro_c) / 4 gives 23.55 Mohm against 23.57 Mohm from the AC bench on the same schematic and 23.40 Mohm extracted. The resistance is modest for a cascode because the mirror devices sit just above saturation, which is the price of the low output floor.

The ratio error of the operating point is compared with the DC sweep, which reads the output current at half the supply from a sweep started at 0 V. Both agree to the printed digits at every corner.

In ngspice a device with nf fingers is binned by its total width and evaluated per finger, while the extracted netlist holds one device a finger, which is binned by the finger width. The schematic of a unit (w 4 um, nf 2) therefore uses another model bin than the extracted fingers of 2 um. Ratios are unaffected, because every unit is binned alike, and the schematic and extracted output resistances differ by 0.7%, wiring included. A nfet_01v8 unit of w 4 um, nf 2 at L 1 um falls in a bin whose dsub turns negative at 2 um, and ngspice stops with a fatal parameter error on the schematic, so the references avoid that size.

### Crossings and headroom

The mirror benches were run once outside CI at the crossings of the ranges, from the same scratch configuration on commit 2a06ebf. No crossing fails.

| Figure | ss, 1.4 V, -40 C, high passives | ff, 1.4 V, 85 C, low passives | ss, 1.4 V, 85 C, low passives | ff, 1.8 V, 85 C, high passives |
| --- | --- | --- | --- | --- |
| ratio error, mirror_n_1to4 (%) | 0.037 | 0.034 | 0.004 | 0.148 |
| output floor, mirror_n_1to4 (V) | 0.19 | 0.23 | 0.24 | 0.23 |
| output resistance, mirror_n_1to4 (Mohm) | 20.6 | 20.4 | 24.8 | 23.3 |
| ratio error, mirror_p_1to2to2 (%) | 0.118 | 0.528 | 0.057 | 0.696 |
| output ceiling, mirror_p_1to2to2 (V) | 1.10 | 1.03 | 1.04 | 1.43 |
| ratio error, mirror_p_simple_1to1to1 (%) | 0.672 | 0.421 | 0.447 | 0.121 |

From all nodes at 0 V, ngspice's operating point for mirror_p_1to2to2 at ss and -40 C lands on a false solution with IN far below ground (a ratio error of 74%), in the compatibility mode that signoff runs. The bench therefore starts IN at half the supply, and both ratio benches print no figure when IN lies outside the supply, so that a false operating point fails its row instead of passing it.

At ss, 1.4 V and -40 C the cascodes fit. The tail of the native input pair at 0.6 V of VREF sits at 0.6 V less the pair's gate-source voltage (195 mV for 4 fingers of 2 um at L 0.9 um and 10 uA a side), about 0.405 V, against an output floor of 0.19 V, which leaves 0.215 V. The n-channel mirror's IN sits at 0.760 V and its VCAS at 0.864 V, and a p-channel cascode source feeding either needs 0.30 V below VIN (output ceiling 1.10 V), which leaves 0.34 V and 0.236 V. The p-channel mirror's IN sits 0.834 V below VIN and its VCAS at 0.407 V, and an n-channel cascode sink under either needs 0.19 V, which leaves 0.376 V and 0.217 V. A branch with a p-channel cascode source over an n-channel cascode sink uses 0.30 V plus 0.19 V and leaves 0.91 V for its load. The simple p-channel mirror's IN sits at 0.194 V at this corner, which leaves room for a simple n-channel sink only.

## guard_ring

A closed tap ring. `guard_ring.ring(cell, kind, inner, width)` draws it with its inside edge on a given box, and `guard_ring.around(cell, kind, clearance, width)` draws it around everything the cell holds below met2, so met2 and higher wiring may cross it. Tap, implant, li and met1 run closed, and licon and mcon run in one continuous row of cuts at the rule pitch along every side. A p-tap ring (kind `p`) sits in the substrate and ties the body of n-channel devices. An n-tap ring (kind `n`) draws an n-well over itself and everything inside it, 0.18 um beyond its outer edge (difftap.10), and ties the well of p-channel devices. The pass array and the pair draw their rings with `ring`, on the same boxes as before, so both keep their geometry (an XOR of the six reference GDS files before and after the move finds no difference).

The default clearance of 0.28 um from the content to the ring's tap is the largest of the spacings that apply across it: met1 next to a ring wider than 3 um (m1.3ab), li (li.3), and diffusion to tap with both implants drawn at their enclosure (difftap.3). A ring narrower than one licon with its licon.7 enclosure on both sides (0.41 um) or a clearance under 0.28 um is refused.

The reference cells ring one device of the base MOS generator (`devices.wired_row`, an even number of fingers wired out to an S bar, a G bar and a D bar). A ring alone has no device, and `signoff` refuses LVS on a schematic without one, so the device also lets LVS show that the ring ties the body.

| Parameter | Default | Least | Greatest | Reason |
| --- | --- | --- | --- | --- |
| kind | p | | | p (p-tap in substrate) or n (n-tap in n-well), and the one that ties the device's body |
| device | nfet_01v8 | | | the wired device, any device of tech.DEVICES |
| width | 410 | 410 | 2000 | Every generator draws its rings at the least width. |
| clearance | 280 | 280 | 5000 | The divider and dummy_row draw the least clearance, and the other generators place their rings by their own floorplans. |
| finger_w | 2000 | the device's least finger width | 10000 | the wired device, inside the model bins |
| l | 500 | the device minimum | 4000 | the wired device |
| fingers | 2 | 2 | 16 | the wired device, an even count |

| Port | Layer | Net |
| --- | --- | --- |
| D, G, S | met2, met1, met1 bars | the wired device |
| B | met1, bottom side of the ring | the ring and the device's body |

| Cell | Ring and device | Size (um) | Area (um2) | Wiring (fF) |
| --- | --- | --- | --- | --- |
| ring_p_nfet_w2_l0p5 | p-tap, 0.41 um wide, around nfet_01v8 of 2 fingers of 2 um by 0.5 um | 4.38 x 4.98 | 21.8 | 2.8 |
| ring_n_pfet_w4_l1_wide | n-tap, 1 um wide, 1 um clear, around pfet_01v8 of 4 fingers of 4 um by 1 um | 11.11 x 9.71 | 107.9 | 23.2 |

## dummy_row

Rows of off devices above and below an array, so that the array's outer rows see the same poly and diffusion around them as its inner rows. `dummy_row.row(cell, device, finger_w, l, fingers, x0, y0, sd, outward)` draws one row in poly, diffusion and li only, so an array's met1 and met2 tracks may cross it. Given the array's own x0, region width, L and finger count, its gates continue the array's poly pitch exactly. Each region's li runs out to a poly, li gate bar on the side away from the array (`outward`), which joins gates, sources and drains, and `dummy_row.tie` runs that bar on li to the ring. Gate, source, drain and body therefore all sit on the ring's net, the devices stay off, and LVS drops them as shorted. `dummy_row.bridge` draws the implant across the gap between a dummy row and the array's diffusion when the gap is narrower than the implant spacing (nsdm.1 and psdm.1, 0.38 um).

The pass array keeps its dummy fingers at both ends of its one row and has no dummy row. Every finger of a single row already has the same neighbours above and below, so a dummy row would match nothing. A dummy row on each side would add 1.5 to 2 um of height each between the row and the VIN bar or the gate bar, 120 to 160 um2 in all, to the 391 um2 that the repaired array takes against its 455 um2 target.

The reference cells put a dummy row of one finger more at each end than the wired device has under and over it, inside a ring of the body's kind.

| Parameter | Default | Least | Greatest | Reason |
| --- | --- | --- | --- | --- |
| device | nfet_01v8 | | | the wired device and the dummies, any device of tech.DEVICES |
| finger_w | 2000 | the device's least finger width | 10000 | the wired device, as for guard_ring |
| l | 500 | the device minimum | 4000 | the wired device and the dummies |
| fingers | 4 | 2 | 16 | the wired device, an even count |
| dummy_w | 1000 | the device's least finger width | 4000 | The pairs and mirrors draw 1 um. Dummies of 10 um put the middle of a wired device of 10 um past the latch-up reach (Greatest sizes, below). |
| gap | 280 | 280, the ring clearance | 2000 | the device's extent to each dummy row |

| Port | Layer | Net |
| --- | --- | --- |
| D, G, S | met2, met1, met1 bars | the wired device |
| B | met1, bottom side of the ring | the ring, the device's body and every terminal of the dummies |

| Cell | Device and dummies | Size (um) | Area (um2) | Wiring (fF) |
| --- | --- | --- | --- | --- |
| dummies_nfet_w2_l0p5 | nfet_01v8, 4 fingers of 2 um by 0.5 um, two rows of 6 fingers of 1 um | 8.38 x 9.00 | 75.4 | 4.3 |
| dummies_pfet_w4_l1 | pfet_01v8, 6 fingers of 4 um by 1 um, two rows of 8 fingers of 2 um | 14.49 x 13.11 | 190.0 | 34.7 |

The sizes and wiring of both tables come from `signoff run signoff/prims.toml` on commit ca2cd29. Both generators' cells are clean in DRC, match in LVS with sizes and extract. No bench simulates them, because a ring and a row of shorted devices have no figure of their own beyond their effect on the arrays that use them.

## mim_array

An array of cap_mim_m3_1 units on a regular grid, assigned to one or more capacitors in a common-centroid pattern and surrounded by a ring of dummy units. Each unit is a capm rectangle of w by l on its own met3 bottom plate, which encloses it by capm.3. A via3 array inside the capm (capm.4 from its edge) joins the met4 top plate, which covers the capm. The assignment lists the capacitor number of every active unit, top row first, and `Params.check()` refuses it unless every capacitor's centroid lies at the centre of the array.

Every unit is drawn alike, and its wiring is symmetric under a half turn about its own centre. It reaches the channel above and the channel below with one top-plate riser and one bottom-plate tab. The riser leaves the top plate in met4, drops through via3 to met3 once it is 1.34 um clear of the capm, and rises through via3 to its lane. The tab runs in met3 from the bottom plate to its lane and drops through via2. Every channel holds one lane of each capacitor, with the top-plate lane in met4 over the bottom-plate lane in met2, stacked in the order of the capacitor numbers. A unit therefore reaches a near lane on one side and the matching far lane on the other, and its two stubs add up to the same length whichever capacitor it belongs to. The lanes end on met3 spines beyond the dummy ring, odd capacitors on the left and even ones on the right, with the bottom-plate spine nearer the array. In the equal pair of the reference (1221 over 2112) a half turn about the centre of the array maps every layer onto itself with capacitors 1 and 2 exchanged, so both capacitors have exactly the same wiring and the same neighbours.

Both plates of every dummy unit sit on DUM. The dummies' bottom plates merge into one met3 ring, and each dummy top plate is tied to it through via3 outside its capm. With both plates on one net a dummy adds no capacitance between any two ports, and every outer active unit has a neighbour at a fixed potential, as the inner ones do. DUM should be tied to the quiet analog ground (VSS in the LDO). Left floating, the dummies would couple the capacitors to one another through a node of undefined charge.

The spacing follows the kit's MiM rules. Magic's full rules ask 1.34 um from a capm to metal3 of any other net (capm.11, where the KLayout deck asks 0.5 um), and capm.2b asks 1.2 um between bottom plates, so the columns are 1.48 um apart. Each channel keeps 1.34 um of clearance from both rows of capm before its via pads and lanes, which makes it 4.48 um tall for one capacitor and 0.7 um taller for each further one. No via2 lies under or near a capm (capm.8). The array has no tap ring. In the extracted netlist the substrate is Magic's untied substrate node, which signoff ties to ground, so the bottom-plate parasitic is measured to ground.

| Parameter | Default | Least | Greatest | Reason |
| --- | --- | --- | --- | --- |
| w | 5000 | 2500 | 30000 | Unit capm width, a multiple of 10 nm. Four risers of 0.4 um must fit side by side over the unit, and the kit's generator stops at 30 um. |
| l | 5000 | 2000 | 30000 | unit capm length, a multiple of 10 nm, the range of the kit's generator |
| rows, columns | 2, 4 | 1 | 8 | Active units. The LDO's largest capacitor has 10 units of 16 um in 2 rows of 5, and 64 units of 30 um hold about 115 pF. |
| assignment | ("1221", "2112") | | | a tuple of `rows` strings of `columns` digits, capacitors numbered from 1 up to at most 9 with none skipped, every capacitor's centroid at the centre of the array |
| dummy_ring | 1 | 1 | 2 | rings of dummy units |

| Port | Layer | Net |
| --- | --- | --- |
| Tk | met3, pin at the middle of the spine (left for odd k, right for even k) | top plate of capacitor k |
| Bk | met3, pin at the middle of the spine beside Tk, nearer the array | bottom plate of capacitor k |
| DUM | met3, the plate of the lower left dummy | both plates of every dummy unit |

The schematic holds one sky130_fd_pr__cap_mim_m3_1 instance per unit, with the drawn w and l, the top plate on the kit's first terminal (as Magic extracts the device and LVS compares it) and the bottom plate on the second. The dummies appear with both terminals on DUM. All three cells are extracted with `rc` parasitics, which takes seconds.

| Cell | Assignment | Units | Size (um) | Area (um2) | Wiring (fF) |
| --- | --- | --- | --- | --- | --- |
| mim_w5_l5_1to1 | 1221 over 2112, 5 um units, two equal capacitors | 8 active, 16 dummy | 43.28 x 35.82 | 1550.3 | 128.3 |
| mim_w4_l4_1to1to2 | 3123 over 3213, 4 um units, a 1:1:2 set | 8 active, 16 dummy | 39.28 x 33.92 | 1332.4 | 141.0 |
| mim_w10_l10_x4 | 11 over 11, 10 um units, one capacitor | 4 active, 12 dummy | 47.52 x 53.72 | 2552.8 | 133.7 |

The clearance of capm.11 sets the area. The reference holds 200 um2 of capm in 1550 um2 (13%), and the dummies hold twice the capm of the active units. A larger unit raises the share, so a compensation capacitor of about 0.8 pF (mim_w10_l10_x4) puts 400 um2 of capm in 2553 um2. The 1:1:2 set is the kind of capacitor group the switched-capacitor integrator of the next release needs.

### Measured figures

The bench `mim` holds every port of mim_w5_l5_1to1 on an ideal source, with the top plates at half of the supply and the bottom plates and DUM at ground. It drives one port with 1 V at 1 MHz and reads the AC current through the other sources. C1 is the current into T1 with B1 driven, so it counts the unit capacitors and every coupling between the two nets of capacitor 1. The bottom-plate parasitic is the current that leaves B1 and returns through none of the port sources, which is the capacitance from B1 to the substrate. The top-plate parasitic is taken in the same way from T1. A second measure of C1 integrates the charge into T1 while B1 ramps by 1 V in a transient run.

| Figure | tt | ss_hot_low | ff_hot_high | Row |
| --- | --- | --- | --- | --- |
| \|C1 / C2 - 1\| (%) | 0 | 0 | 0 | mim_ratio, at most 1, met |
| C1 = C2, extracted (fF) | 226.43 | 259.64 | 196.18 | none |
| C1, extracted, transient charge (fF) | 226.53 | 259.76 | 196.27 | none |
| C1, schematic (fF) | 212.18 | | | none |
| capacitance per unit, wiring included (fF) | 56.61 | 64.91 | 49.05 | mim_unit_cap (stretch), 45 to 66, met |
| bottom plate of C1 to substrate (fF) | 9.44 | 9.44 | 9.44 | none |
| bottom plate of C1 to substrate over C1 (%) | 4.17 | 3.63 | 4.81 | mim_bottom_plate (stretch), at most 5, met |
| top plate of C1 to substrate (fF) | 3.98 | 3.98 | 3.98 | none |

The figures come from `signoff run signoff/prims.toml` on commit 8a676ca (extracted netlists with `rc` parasitics), and the schematic one from `signoff sim signoff/prims.toml mim --schematic --corner tt` on the same source. signoff extracts at Magic's nominal values at every corner, so the parasitics don't change with the corner, while the kit's model follows the capacitance corner. The model has no temperature or voltage coefficient.

The ratio error is exactly zero because the extracted netlist inherits the half-turn symmetry of the layout. Two scratch builds outside CI on commit 8a676ca show what the symmetry is worth. The same array with the pattern 1212 over 2121, which is common-centroid but not symmetric under the half turn, gives 0.0004% at tt. In mim_w4_l4_1to1to2, C1 and C2 (two units each) differ by 0.042%, but C3 (four units) is 1.6% short of C1 + C2 (75.70, 75.67 and 148.93 fF at tt). Each capacitor has the same lanes and spines whatever its number of units, and the coupling between its stacked top-plate and bottom-plate lanes is part of its capacitance, so a capacitor of more units gets less of that wiring per unit. A ratio other than 1:1 therefore carries a systematic error of this size at 4 um units, which the integrator's design must allow for or which lanes that are not stacked would reduce. With mismatch, 30 fixed-seed samples of the reference at tt give a ratio error of at most 0.147% with a sigma of 0.040% (`signoff sim CONFIG mim --samples 30` with the scratch configuration of those builds). The kit's mismatch coefficient of 0.47% um over the square root of the area gives 0.091% for one unit of 5.15 um by 5.15 um, 0.046% for four units and 0.065% for the ratio, and the magnitude of a normal spread of 0.065% has a sigma of 0.039%.

The crossings that CI does not run gave the same figures for the mim bench, in a scratch configuration in a separate folder on commit 8a676ca. ss at -40 C and 1.4 V (high passives) and ff with high passives gave the ss_hot_low figures, and ff at 85 C and 1.4 V (low passives) and ss with low passives gave the ff_hot_high figures, with a ratio error of 0 at each. The array has no MOS device, so only the capacitance corner moves it.

### Hand checks

The kit's combined model gives a unit C = ca (w + dw)(l + dw), with ca = 2.00 fF/um2 and dw = 0.15 um at nominal, 2.23 fF/um2 and 0.245 um for high capacitance and 1.78 fF/um2 and 0.055 um for low. For a 5 um unit this is 53.05, 61.35 and 45.48 fF, which the schematic run matches (212.18 fF for four units at tt). The kit's device generator quotes 2.00 fF/um2 and 0.19 fF/um of perimeter, which gives 53.8 fF. The extracted figure adds 3.56 fF a unit, the coupling between the nets of one capacitor in the wiring (Magic's capacitors between T1 and B1 add up to 14.25 fF).

The bottom-plate parasitic is compared with Magic's nominal coefficients for metal to substrate (met3 12.37 aF/um2 and 40.99 aF/um of edge, met2 17.5 aF/um2 and 37.76 aF/um). B1 holds three met2 lanes of 39.48 um by 0.4 um, whose lower edges are free and whose upper edges face the B2 lanes 0.3 um away (47.4 um2 and 118 um of free edge, 5.30 fF). Its met3 is four plate rims, four pairs of tabs and a spine (32.5 um2), with 84.5 um of plate edge and 42.7 um of spine edge free (5.61 fF). The total of 10.9 fF is 16% above the extracted 9.44 fF. The area under the capm is missing from both, because Magic's extraction rules give the mimcap type no capacitance to substrate. It would add 12.37 aF/um2 over 100 um2, 1.24 fF, or 0.55% of C1. A scratch build with 10 um long units adds 1.78 fF to the extracted parasitic, against 2.6 fF expected for the longer rims, edges and spine alone and 3.8 fF if the area under the capm were counted.

## divider

A resistive divider of equal units of the kit's precision poly resistor, sky130_fd_pr__res_xhigh_po, in one row. The upper arm (A, TOP to MID) and the lower arm (B, MID to BOT) are interleaved in a pattern that reads the same from both ends (ABABABABBABABABA for 8:8, BABBAB for 2:4), so both arms have their centroid at the middle of the row. Every unit is a vertical segment of the same width and body length, with a contacted head at each end and a dummy segment at both ends of the row. Each arm runs as a series chain from its leftmost unit to its rightmost one, and consecutive units of a chain are joined head to head, alternately in the channel below the row and in the channel above it. The lower arm starts on the side where the upper one ends, so MID lies in one channel.

The kit's 2 kohm/sq resistor needs about a seventh of the squares of its 300 ohm/sq one, and the 0.69 um width is used because the kit's model spreads each body by 4.64% um over the square root of its area, so the 0.35 um width would take about a quarter of the area but leave a ratio sigma near 0.6% (7 mV of VOUT), which the 18 mV row accuracy_mismatch can't carry beside the input pair.

Each head is drawn as the kit's own device draws it. The poly runs 2.08 um past the body marker (poly_res, 66/13), a licon slot of 0.19 um by 2.0 um starts at the marker's edge, and li and met1 cover the head and reach 0.08 um into the body. Magic reads the poly under urpm outside the marker as the head contact and extracts the marker's length as `l`. One urpm and one npc cover the whole row, segments stand 0.48 um apart (poly.9), and the psdm fills the inside of the ring so that its edge never faces the ring's own implant across a gap. Every head rises or drops on a met1 stub to a met2 track of its net in the channel, and the three ports have full-width tracks of their own outside the links. The dummies' heads run in met1 straight to the ring. A `guard_ring` of p-tap encloses the row, and the urpm rectangle is drawn again on the marker layer 250/0, so the guard-ring rule deck judges the group.

| Parameter | Default | Least | Greatest | Reason |
| --- | --- | --- | --- | --- |
| w | 690 | | | one of the kit's widths, 350, 690, 1410, 2850 or 5730 |
| unit_l | 23780 | 560 | 100000 | Body length of one unit, on the 5 nm grid. The model takes l - 0.0592 um as its effective length, and its length term assumes 0.5 um of that. The model sets no upper length, and the LDO's feedback divider has units of 48 um. |
| upper, lower | 8, 8 | 1 | 32 | Units of each arm, not both odd, because no row of two odd counts reads the same from both ends. The LDO's bias resistor has 8 a side. |
| dummies | 1 | 1 | 4 | dummy segments at each end of the row |

| Port | Layer | Net |
| --- | --- | --- |
| TOP | met2, a full-width track in the channel where the upper arm starts | top of the upper arm |
| MID | met2, a full-width track in the channel where the upper arm ends | upper and lower arm |
| BOT | met2, a full-width track in the channel where the lower arm ends | bottom of the lower arm |
| B | met1, bottom side of the ring | the ring, the substrate under the row, every resistor's third terminal and both heads of every dummy |

The schematic holds one sky130_fd_pr__res_xhigh_po_0p69 (or the subcircuit of the width drawn) a unit, with `l` the drawn body length in um, chained in series along each arm with r0 at the end nearer TOP and `sub` on B. The dummies appear with all three terminals on B. LVS merges each arm's series units into one device and compares its summed length. A scratch schematic of the reference with one unit 2.2 um too long failed it (192.46 um against 190.24 um for the upper arm). It drops the shorted dummies on both sides.

| Cell | Units | Size (um) | Area (um2) | Wiring (fF) |
| --- | --- | --- | --- | --- |
| divider_w0p69_1to1 | 8 + 8 of 23.78 um by 0.69 um, 1.2 Mohm | 22.61 x 34.47 | 779.4 | 33.2 |
| divider_w0p35_1to2 | 2 + 4 of 10 um by 0.35 um, 441 kohm | 8.19 x 19.99 | 163.7 | 10.3 |

The sizes and wiring come from `signoff run signoff/prims.toml --only drc,lvs,pex` on commit cb5ed45, where both cells are clean in DRC, match in LVS with sizes and extract.

### Measured figures

The bench `divider` holds TOP of each reference at 1.2 V and BOT and B at ground, with MID unloaded. The ratio error is signed, MID / TOP against the lower arm's share of the units (1/2 and 2/3). The resistance per square divides the total resistance of divider_w0p69_1to1 by the squares of its drawn bodies (16 x 23.78 / 0.69 = 551.4), so it includes the heads and the wiring.

| Figure | tt | ss_hot_low | ff_hot_high | Row |
| --- | --- | --- | --- | --- |
| ratio error, 1:1, extracted (%) | 0.0158 | 0.0158 | 0.0157 | divider_ratio (stretch), within 0.1, met |
| ratio error, 1:1, schematic (%) | 0.0158 | 0.0158 | 0.0158 | none |
| ratio error sigma, 1:1, 30 samples at tt, extracted (%) | 0.261 | | | divider_ratio_sigma (stretch), at most 0.4, met |
| ratio error sigma, 1:1, 300 samples at tt, extracted (%) | 0.299 | | | none |
| total resistance, 1:1, extracted (kohm) | 1200.3 | 1379.9 | 1020.2 | none |
| total resistance, 1:1, schematic (kohm) | 1199.8 | 1379.5 | 1019.8 | none |
| resistance per drawn square, 1:1, extracted (ohm) | 2176.7 | 2502.5 | 1850.1 | none |
| ratio error, 1:2, extracted (%) | 0.0104 | 0.0104 | 0.0103 | none |
| ratio error sigma, 1:2, 300 samples at tt, extracted (%) | 0.680 | | | none |
| total resistance, 1:2, extracted (kohm) | 441.4 | 507.4 | 375.2 | none |

The figures come from `signoff sim signoff/prims.toml divider -j 2` on commit cb5ed45, with `--schematic` for the schematic rows and `--corner tt --samples 300` for the 300-sample ones. The worst of the 30 fixed-seed samples is -0.58%, which is 7 mV of VOUT. At ss_cold_low, the corner that signoff/prims.toml gained after those runs, the 1:1 cell reads a ratio error of 0.0158%, 1380.1 kohm (the same as at ss_hot_low, because both use high passives and ngspice drops the temperature coefficient) and a 30-sample sigma of 0.261% (`signoff sim signoff/prims.toml divider --corner ss_cold_low`, with and without `--samples 30`, on a commit that differs from b1cb354 only in documents). The same bench ran once outside CI at the crossings that signoff/prims.toml does not hold (ff and ss with low passives at 85 C and 1.4 V, ff with high passives at 85 C and 1.8 V), in a scratch configuration outside the project that adds them. None fails. The ratio error stays at 0.0157% and the 30-sample sigma at 0.261%, and the total follows the passives alone (1020.2 kohm with low, 1379.9 kohm with high), because the resistor has no MOS part and ngspice drops its temperature coefficient.

The kit's model of this resistor carries mismatch. In signoff's mismatch runs its body resistance is spread by sw_mm_sky130_fd_pr__res_xhigh_po (4.64% um) over the square root of w times l of each instance, and its heads by 6.3% over the square root of w, and each extracted unit takes its own draw.

The kit's model gives the body a temperature coefficient (tc1 of -2.47e-3 per K at nominal sheet resistance) in a resistor model whose value depends on the voltage across it, and ngspice drops that coefficient. A bare unit measured 75000.6 ohm at 25 C and 74987.2 ohm at 85 C in a scratch deck on the kit's tt models, where a plain resistor with the same kind of model moved by 12%. Every divider figure above is therefore the value at 25 C. At 85 C with low passives the body would be about 13% lower, so the 1.2 Mohm divider would draw about 1.35 uA at 1.2 V where the ff_hot_high run gives 1.18 uA, and at -40 C with high passives about 18% higher. The ratio is unaffected, because both arms share the coefficient.

### Hand checks

The kit states the sheet resistance of this resistor as 2000 ohm/sq, as sw_sky130_fd_pr__res_xhigh_po_rs in the continuous model parameters (parameters_res_nom.spice, with 2300 and 1700 for high and low passives) and as the uhrpoly resistance of 2000 ohm/sq in Magic's extraction rules. The model takes an effective length of l - 0.0592 um and an effective width of w - 0.056 um, and adds a head of 188.2 / (w - 0.056 + 1.41) ohm at each end (92.1 ohm at 0.69 um, 0.19 ohm per drawn square of the reference). One unit of 23.78 um is then 2000 x 23.7208 / 0.634 + 2 x 92.1 = 75013 ohm, and sixteen are 1200.2 kohm, or 2176.6 ohm per drawn square. The schematic run gives 1199.8 kohm, 0.03% lower, which is the model's substrate coefficient below. The extracted cell adds 0.5 kohm (about 31 ohm a unit) of Magic's head contacts, li and metal, for 2176.7 ohm per drawn square. The bare figure of 2000 ohm/sq is 8.1% below it, because the drawn width is 9% wider than the effective one. At high and low passives the same calculation gives 1380.2 and 1020.3 kohm against 1379.9 and 1020.2 kohm extracted.

The ratio error of 0.016% comes from the model's substrate voltage coefficient, which lowers each body by about 5.3e-4 per volt that its r1 end sits above the substrate. The units of the upper arm sit 0.6 V higher on average than those of the lower arm, so the upper arm is 3.2e-4 lower and MID / TOP reads 0.5 x 3.2e-4 = 0.0158% high. The same reasoning gives 0.0105% for the 1:2 cell, whose arms sit 0.6 V apart as well and whose ratio moves by a third of the difference. Interleaving cannot cancel this error, because it follows the voltage and not the place. It is 0.19 mV of VOUT.

The sigma is compared with the model's coefficient. One unit of 0.69 um by 23.78 um is spread by 4.64% / sqrt(16.41) = 1.15%, an arm of eight by 0.405%, and the ratio by half the difference of the two arms, 0.286%. The 300-sample run gives 0.299%, 4.4% above, about one standard error of a 300-sample sigma (4.1%). The heads' spread adds well under 0.1% to it. For the 1:2 cell (units of 0.35 um by 10 um, 2.48%) the arms are spread by 1.75% and 1.24%, and the ratio by a third of their difference, 0.716%, against 0.680% measured. The 0.35 um width would give the 1.2 Mohm divider a ratio sigma of about 0.61% by the same calculation.

## Guard-ring rule deck

Every matched group carries a rectangle on the marker layer 250/0, and the deck in cayldo/checks/guard_ring.py requires each group to lie inside a closed tap ring of its own type. The diffusion under the marker sets that type. N-diffusion (diff under nsdm outside n-well) needs a p-tap ring (tap under psdm outside n-well), and p-diffusion (diff under psdm in n-well) needs an n-tap ring (tap under nsdm) in the same n-well. A ring is closed when its tap is one loop around the whole marker, so a gap of one database unit fails. The ring then judges every diffusion in its hole, not only what the marker covers, because a marker drawn short must not hide a row. Dummy rows are judged as well. Every point of that diffusion must lie within 15 um, in a straight line, of the centre of a licon on the ring's tap under li. This is the latch-up rule of the SKY130 periphery rules (LU.2 for n-diffusion, LU.3 for p-diffusion), measured from the licon's centre as Magic's sky130A technology file measures it. A p-tap ring judges only n-diffusion and an n-tap ring only p-diffusion. Any other diffusion in the hole fails the ring, and the deck prints the place of the first such piece in um. When several rings hold a group, a ring that judged all the diffusion in its hole is preferred, and among those the deck reports the one with the nearest farthest point. Magic grows its reach as a square, so a group that passes the deck also passes Magic's check.

The farthest point is found by branch and bound to 1 nm, the step in which it is printed, and to 0.01 nm while 15 um lies between the best point found and the greatest bound of the boxes left, so the verdict does not depend on the coarser step and 15 um exactly passes. A long row holds thousands of points at the same farthest distance, and resolving each of them to 0.01 nm would take the greatest mirror over 3 million steps.

A marker over no diffusion but over precision poly resistors (poly under urpm) marks a resistor group, as in the divider. Such a group sits on the substrate, so it needs a closed p-tap ring with at least one contact on it and no n-well inside. The latch-up reach applies to diffusion only, so the deck measures no distance for it. N-diffusion in the hole of a resistor group's ring is judged by the reach of LU.2, and any other diffusion there fails the ring.

The deck runs as `python -m cayldo.checks.guard_ring FILE.gds [FILE.gds ...]`. It prints one line for each group, with the ring it found and the distance from the farthest diffusion point to its nearest contact, and a final line with the worst group. It exits non-zero when a group fails or when it can't judge a file (a missing or unreadable GDS, a GDS without a marker, a marker over neither diffusion nor a precision resistor, or over both kinds of diffusion). `make test` runs it as `make rings` after the unit tests on every built cell named in `cells.MATCHED`, and a unit test holds that list equal to the reference cells whose layout carries the marker, so a new matched cell joins by adding its name there.

| Cell | Ring | Farthest diffusion point (um) |
| --- | --- | --- |
| pair_n_w8_l1_abba | p-tap, 150 contacts | 4.278 |
| pair_p_w16_l1_abba_baab | n-tap, 194 contacts | 4.538 |
| pair_nvt_w8_l0p9_abba | p-tap, 144 contacts | 4.278 |
| mirror_n_1to4 | p-tap, 312 contacts | 4.988 |
| mirror_p_1to2to2 | n-tap, 330 contacts | 6.602 |
| mirror_p_simple_1to1to1 | n-tap, 340 contacts | 4.054 |
| divider_w0p69_1to1 | p-tap, 326 contacts | none, resistor group |
| divider_w0p35_1to2 | p-tap, 156 contacts | none, resistor group |

The pair figures come from `make rings` on commit ca2cd29, the mirror figures from the same target on commit ef0f929 and the divider figures from it on commit cb5ed45. `make rings` on commit 7687add, where the deck first judged every diffusion in the ring's hole, gave the same figures for every cell. They agree with a hand calculation from the ring's geometry. In pair_n_w8_l1_abba the licon rows above and below the row lie 8.55 um apart at a 0.34 um pitch, so the farthest point is midway between them and between two licons, at the square root of 4.275 squared plus 0.17 squared, which is 4.278 um. The p-channel pair's lower row has its top edge 4.535 um from the bottom licon row, which gives 4.538 um the same way. Before the dummy rows (commit 94dac7a) the figures were 3.589 um and 4.109 um. In mirror_n_1to4 the licon rows lie at -0.205 um and 9.815 um, and the farthest point is the bottom edge of the cascode row at 4.83 um, 4.985 um below the upper row, which with half the pitch gives 4.988 um.

## Greatest sizes

`cells.GREATEST` holds a cell for each generator with every greatest value of its range at once. Where the generator draws both channel types it holds one cell of each, and the pair also has one of nfet_03v3_nvt at that device's longest gate. `make greatest` builds the thirteen cells, runs `signoff run signoff/greatest.toml --only drc,lvs,pex` on them (the kit's DRC decks, LVS with sizes, and extraction with `rc` parasitics) and then the guard-ring rule deck on the six that hold a matched group. The configuration includes the locked limits of the primitives. CI does not run it.

`taskset -c 0,1 make greatest` on commit 9e73b48 took 402 s on two cores, about 70 s of it in the deck. Every cell is clean in DRC, matches in LVS with sizes and extracts, and the deck passes all six groups. signoff ends SIGNOFF PARTIAL, as it must with `--only`, and names the groups that were not run (lock, lef, spec, rebuilt, goals, faults). The same signoff command alone took 2 min 16 s on eight cores.

| Cell | Sizes | Size (um) | Area (um2) | Devices in LVS | Wiring (fF) | Farthest diffusion (um) |
| --- | --- | --- | --- | --- | --- | --- |
| greatest_pass_array_lvt | pfet_01v8_lvt, 12 segments of 12 fingers of 20 um by 1 um, 20 mA | 238.92 x 28.26 | 6752 | 14 | 2289 | no marker |
| greatest_pass_array | the same in pfet_01v8 | 238.92 x 28.26 | 6752 | 14 | 2289 | no marker |
| greatest_pair_n | nfet_01v8, 320 um / 4 um a side, 32 fingers, abba_baab, 4 dummies | 185.57 x 30.25 | 5614 | 98 | 407.8 | 12.536 |
| greatest_pair_p | the same in pfet_01v8 | 185.68 x 30.36 | 5637 | 98 | 1132 | 12.536 |
| greatest_pair_nvt | the same in nfet_03v3_nvt at L 0.905 um | 61.77 x 30.25 | 1869 | 98 | 219.2 | 12.536 |
| greatest_mirror_n | nfet_01v8_lvt, units of 16 um / 8 um in both rows, 48 + 8 x 2 units, 4 dummies | 1695.47 x 28.06 | 47575 | 270 | 2982 | 13.701 |
| greatest_mirror_p | the same in pfet_01v8_lvt | 1695.58 x 28.17 | 47764 | 270 | 8694 | 13.701 |
| greatest_ring_p | p-tap 2 um wide, 5 um clear, around nfet_01v8 of 16 fingers of 10 um by 4 um | 87.00 x 25.60 | 2227 | 1 | 70.17 | no marker |
| greatest_ring_n | n-tap, the same around pfet_01v8 | 87.11 x 25.71 | 2240 | 1 | 364.0 | no marker |
| greatest_dummies_n | nfet_01v8 of 16 fingers of 10 um by 4 um, dummies of 4 um, 2 um gap | 83.38 x 26.44 | 2205 | 37 | 69.71 | no marker |
| greatest_dummies_p | the same in pfet_01v8 | 83.49 x 26.55 | 2217 | 37 | 342.0 | no marker |
| greatest_mim | 8 x 8 units of 30 um, two capacitors, two dummy rings | 382.16 x 417.26 | 159460 | 144 | 9069 | no marker |
| greatest_divider | 32 + 32 units of 100 um by 5.73 um, 4 dummies | 448.67 x 110.69 | 49663 | 72 | 492.4 | resistor group |

The sizes are the cells' bounding boxes, the areas, device counts and wiring come from signoff's report of the run, and the farthest diffusion is the deck's. LVS counts devices after merging parallel fingers and dropping shorted dummies.

Two first choices of a greatest value failed this run and were lowered (review row F47). With dummies of 10 um around a wired device of 10 um fingers, Magic's DRC found the wired device's middle past the 15 um reach of LU.2 at 11 points, so the greatest dummy width is 4 um, where the farthest diffusion lies 12.891 um from a ring contact. With mirror units of 20 um the point midway between the two rows lay 15.701 um from the nearest contact. Magic passed that cell, because it grows its reach as a square, but the deck measures a straight line, so the greatest unit is 16 um (13.701 um). Those two distances come from the deck's own farthest-point search run on the drawn cells in a scratch script, since the dummy_row cell carries no marker. The first deck run on the greatest mirror ran out of its 2 million steps, which led to the coarser search step of the deck (Guard-ring rule deck, above).

The random draw that found the issue (review row F45) put pass arrays of 986.86 um and 761.10 um fingers through `check()`. Both are now refused for their gate length, which check() reads before the finger width. The same draw's mim array of 26.6 um by 23.8 um units, whose DRC had not finished in 20 minutes in a run beside those pass arrays, lies inside the new range in rows of up to 8 units. A scratch configuration holding only that unit size in 3 rows of 8 (`signoff run --only drc,lvs,pex`, on commit b5e7f92) passed DRC, LVS and extraction in 30 s on eight cores.
