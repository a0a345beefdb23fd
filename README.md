# cuplay

cuplay is a Python library of parameterised SKY130 layout primitives, drawn with gdstk, and the analog blocks built from them. Each primitive takes a typed parameter set, refuses a set the kit cannot build before anything is drawn, and writes a GDS layout, a SPICE subcircuit made from the parameters (never extracted from the drawing) and a LEF abstract. The first block is `fc_ota`, a micropower fully differential folded-cascode OTA, which so far exists as a schematic netlist judged at 15 corners.

## Commands

| Command | What it does |
|---|---|
| `make` | creates the virtual environment in `.venv` and builds every view of the sweep under `build/` |
| `make check` | builds the views and runs the five own checks below over every sweep cell; fails if any of them fails |
| `make lut` | characterises the gm/ID tables of the three MOS devices at the 15 corners in ngspice, under `build/lut/` |
| `make size` | sizes `fc_ota` from `specs/fc_ota.yaml`, the locked limits and the tables; writes `build/size/fc_ota.json` and the report |
| `make netlist` | writes the SPICE views of `fc_ota` (`fc_ota`, `fc_ota_rsense`, `fc_ota_rdiv`) into `build/spice/` from the sizes in `build/size/fc_ota.json` |
| `make noise` | runs the `noise` bench at tt_27 on the schematic through `signoff sim` and writes the ranked contributors to `doc/fc_ota_noise.rst` |
| `make op-table` | runs the `op` bench at tt_27 on the schematic through `signoff sim` and writes `doc/fc_ota_op_table.rst`, every transistor beside the sizing's prediction |
| `make offset` | shifts the gate of each schematic device by 1 mV in turn in plain ngspice at tt_27 and writes `doc/fc_ota_offset.rst`, every device's share of the input offset and of the output common-mode error |
| `make cm-step` | runs the `cm_step` and `loop_cm` benches at the 15 corners on the schematic in plain ngspice and writes `doc/fc_ota_cm_step.rst` with its plot `doc/fc_ota_cm_step.svg`: the common-mode step's peak and settling times, the implied and the probe's margins, and the sense node's doublet |
| `make mc` | runs the `op`, `cmrr` and `psrr` benches at tt_27 over 500 mismatch samples and again over CI's 30 through `signoff sim`, and writes `doc/fc_ota_mc.rst` with one histogram a figure (`doc/fc_ota_mc_*.png`) |
| `make signoff` | builds the views, sizes and writes the OTA netlist, then runs `signoff run` on `signoff/primitives.toml` and `signoff/fc_ota.toml` |
| `make test` | `make size`, the committed sizing report compared with the one just built, `make netlist`, pytest, `make check`, `signoff run` whole on `signoff/primitives.toml` and on `signoff/fc_ota.toml`, and `signoff/pending` printed last; fails when any of them fails |
| `make update-views` | copies the built SPICE and LEF views, the OTA's included, into `views/`, where they are committed |
| `make update-sizing` | copies the built sizing report to `doc/fc_ota_sizing.rst`, where it is committed |

`make test` needs the sign-off command `signoff` on the PATH, together with the tools it runs (Magic, Netgen, KLayout, ngspice) and the SKY130 kit under `$PDK_ROOT`. The project cannot be signed off without it. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, and that list holds every part, bench and fault that is not built or not met yet.

The Python packages are gdstk, NumPy, pydantic, PyYAML, klayout, matplotlib (the mismatch report's histograms) and pytest, all from PyPI. Set `PYTHON` to choose the interpreter that makes the virtual environment (`.ci/run` uses Debian's `/usr/bin/python3`).

## Devices

| Device | Use |
|---|---|
| `nfet_01v8`, `pfet_01v8` | every MOS device but the OTA's input pair |
| `pfet_01v8_lvt` | the OTA's input pair, its PMOS cascodes and their bias diode |
| `res_xhigh_po` (0.35, 0.69, 1.41, 2.85 and 5.73 um) | the OTA's common-mode sense resistors and VCM divider |
| `cap_mim_m3_1` | the sense resistors' bypass capacitors |
| `pnp_05v5` (emitter 0.68 or 3.4 um square) | the 1:8 array for the next release's PTAT bias |

The generators know three MOS devices and three passive or bipolar ones. The MOS list is extended by `pfet_01v8_lvt` because the standard `pfet_01v8` needs about 1 V of source-gate voltage at 1.25 uA at sf and -40 C, which leaves the tail source no headroom with the input common mode at 0.9 V. The low-threshold device needs about 0.6 V there. The PMOS cascodes use it for the same reason: at gm/ID 15 and L = 1 um the standard device needs 1.27 V at ss and -40 C (the gm/ID tables), and a two-diode bias stack of such devices does not fit in 1.8 V. Both figures are the plan's single-device ngspice runs (cuplay architecture, section Circuit). L and W per finger are held inside the kit's model bins: L from 0.15 um (0.35 um for the lvt device) to 20 um and W from 0.42 um, all on the 5 nm grid. W per finger stops at 12 um with a tap strip and at 24 um with a ring, so that every diffusion lies within 15 um of a tap (rule LU.2).

## Primitives

| Generator | Ports | Parameters |
|---|---|---|
| `transistor` | D G S B | device, W per finger, L, fingers, multiplier (rows), dummies at each row end, ring |
| `diff_pair` | DA DB GA GB S B | device, W per finger, L, fingers per device, pattern (`common_centroid` or `interdigitated`), dummies, ring |
| `mirror` | IN OUT S B | device, W per finger, L, fingers of the reference, ratio 1:N (N up to 8), pattern, dummies, ring |
| `cascode_stack`, kind `stack` | D GC G S B | device, W per finger, L of the source device, L of the cascode (`l_cascode`, default L), stacks in parallel (`fingers`), dummies, ring |
| `cascode_stack`, kind `lv_mirror` | IN OUT GC S B | as `stack`, with ratio 1:N and pattern |
| `guard_ring` | the wrapped cell's ports and the ring's net | kind (`ptap` or `ntap`), the cell it goes around, net |
| `resistor_array` | P1 N1 ... Pk Nk B | width (a kit width of `res_xhigh_po`), segment length, segments per resistor, resistors (1 to 4), pattern, segments per band (`columns`), dummies at each band end |
| `mim_array` | TOP1 BOT1 TOP2 BOT2 B | unit side (2 to 30 um), units of each capacitor (one or two capacitors, at most 32 units), pattern, ring of dummy units |
| `pnp_array` | C B E1 E8 | emitter (`W0p68L0p68` or `W3p40L3p40`), n-well spacing (1.27 to 10 um), ring of dummy units |

Fingers share one diffusion. Sources and drains alternate, and every change of device must fall on a source strip, so a pair is drawn as ABBA repeated for common centroid and as AABB repeated (A BBAA ... B for an odd count) for interdigitated. Drains run up in met1 to met2 buses above the row and sources down to a met2 bus below it. Gates join in a poly bar on one side, A above and B below, with a met1 pad at the row end. A dummy gate at a row end has its gate, source and drain tied to the strip it sits against, in li1.

A mirror's reference (IN) and output (OUT) share one gate bar above the row, and the reference is diode-connected by a met1 riser from the gate pad to the IN bus. Units of one device come in pairs that share a drain, so a lone unit can only sit at a row end. Common centroid lays the pairs out as a palindrome with the reference pairs spread towards the quarter points (1:2 with four reference fingers is BBAABBBBAABB). Where both pair counts are odd, one output pair is split into lone units at the two row ends (1:1 with two fingers is BAAB). Interdigitated spreads the reference pairs evenly without the symmetry. A common-centroid cell needs an even number of reference fingers.

A cascode stack puts the source device next to the source strip and the cascode next to the drain strip, with an uncontacted 210 nm strip of shared diffusion between them, so each stack is source, gate G, inner node, gate GC, drain. The inner nodes of different stacks are not joined, and the SPICE view gives each one its own net (X1, X2 and so on). Source gates join below the row and cascode gates above it. The low-voltage cascode mirror (`lv_mirror`) is two stack devices in one row, laid out by the same patterns as `mirror`, with IN tied to the source devices' gates at the right row end. Its cascode gate GC is biased from outside.

A resistor array is a serpentine of `res_xhigh_po` segments side by side, joined by met1 jumpers at alternating ends, folded into bands that are joined in met2 at their ends. A matched group interleaves its resistors in every band (ABAB for interdigitated, ABBA for common centroid), with a dummy segment tied to B at each band end. Each head has the kit's 0.19 by 2.0 um licon slots. At 0.35 um the pitch is 0.70 um, not the 0.56 um that the poly gap alone allows, because slots side by side must be 0.51 um apart (licon.2c). A p-tap ring around the array is B, the body of every segment. The segment length is from 0.51 um (Magic reads 80 nm less body at each end and refuses a body under 0.35 um) to 1000 um, and the SPICE view writes the drawn body length, which Magic extracts unchanged.

A MiM array is a square grid of `cap_mim_m3_1` units with the bottom plate on met3 and the top plate brought up to met4 through via3. The units of the two capacitors are placed in pairs symmetric about the array centre, and an odd count takes the centre unit, so only one capacitor may have an odd count in common centroid. Capacitor 1 runs its top plates up and bottom plates down, and capacitor 2 the other way, so every column wire runs the full array height and the two members of a pair see the same routing. A ring of dummy units with both plates on B surrounds the array, inside a p-tap ring (B).

A PNP array is nine vertical `pnp_05v5` units in a 3 by 3 grid: the centre unit is E1 and the eight around it are joined as E8. Each unit is a p+ emitter in an n-well of its own under the PNP marker, with an n-tap base ring inside the well, because Magic extracts one device per marked well. Bases join in met2, E8 in a met3 loop around the centre, and E1 leaves through a gap in that loop. A p-tap mesh with a strip between every pair of wells is the collector C. The optional dummies are a ring of sixteen units with the emitter on the base. The kit models only the two emitter sizes, and each is its own subcircuit.

The body is contacted by a tap ring (`ring = ptap` or `ntap`, matching the body) or, with `ring = none`, by a tap strip under every row, since every diffusion must lie within 15 um of a tap. A `guard_ring` cell adds a second ring of its own net around another cell: an n-tap ring in an n-well band around n-channel devices, or a p-tap ring around an n-well.

The sweep in `tests/cases/primitives_sweep.yaml` is the list of cells that sign-off and the own checks judge (40 cells over the eight generators).

## Benches

Sign-off runs each bench on the extracted netlist of its cell at all 15 corners (tt, ff, ss, sf and fs at -40, 27 and 125 C).

| Bench | Cell | Setup | Row | Limit | Worst of 15 corners |
|---|---|---|---|---|---|
| `benches/pair_offset.sp` | `dp_lvt_cc_f10` | 2.5 uA tail, gates at 0.9 V, drains at 0.4 V, input swept by +-0.5 mV | `pair_offset` | 0.5 mV | 0.0057 mV at fs_125 |
| `benches/mirror_ratio.sp` | `mir_nfet_cc_1to4` (R and C extracted) | 1 uA into IN, OUT held at the voltage of IN | `mirror_ratio` | 1 % | 0.0073 % at ff_m40 |
| `benches/resistor_ratio.sp` | `res_pair_w0p35_id` (R and C extracted) | both resistors from 0.9 V to ground, current ratio | `resistor_ratio` | 0.5 % | 0.00026 % at ss_125 |
| `benches/mim_ratio.sp` | `mim_pair_cc` | 1 MHz AC on one top plate at a time, every other net at ground | `mim_ratio` | 1 % | 8.2e-6 % at every corner |
| `benches/pnp_dvbe.sp` | `pnp_1to8_w3p40` | 1 uA into E1 and 1 uA into E8, base and collector at ground, against (kT/q) ln 8 at the corner's temperature | `pnp_dvbe` | 3 % | 1.33 % at fs_125 |

The worst figures are from `signoff run signoff/primitives.toml -v` on the commit that added the passive arrays. The mirror's error is the drop on its source bus, which is why it is extracted with wire resistance. With capacitance only, `signoff sim signoff/primitives.toml mirror --corner tt_27` read 7e-11 %. The resistor pair is extracted with wire resistance too. With capacitance only, `signoff sim signoff/primitives.toml resarray` read 0 %.

The PNP bench runs on the 3.4 um emitter. The kit's model of the 0.68 um unit has nf = 1.028, which alone puts its ratio 2.8 % above (kT/q) ln 8, and its 33 uA high-injection knee and 219 ohm emitter resistance add more. The bench run in plain ngspice on the schematic view over the corners (scratch runs, not committed) read 4.6 to 5.5 % at 1 uA, and at tt never under 3.2 % from 20 to 500 nA. The 3.4 um unit has nf = 1.0009. What is left of its 1 to 1.3 % comes mostly from the model's base recombination current and its reverse Early voltage, which we found by switching one model term off at a time in a scratch copy of the model card at tt and 27 C.

Each bench's measurement is tested on stand-in circuits with known answers in `tests/cases/`: planted mismatches near each limit in both directions, an open and a shorted resistor, an open plate, a 1:7 array, swapped emitters and an emitter on the base. The PNP bench's expected value is compared with a hand calculation at -40, 27 and 125 C.

## Own checks

Sign-off owns DRC, LVS, extraction, the LEF abstract and the specification rows. `make check` adds what sign-off does not judge. The centroid, guard-ring and implant checks read the GDS with KLayout's Python module and flatten it; the first two extract every MOS gate with its nets by KLayout netlist extraction (`pfet_01v8_lvt` is a p-channel gate under lvtn). What they expect comes from each cell's parameters, never from the drawing: a `diff_pair`, `mirror` or `lv_mirror` declares one or two matched groups, every ring parameter declares a ring on its net (B, or the `guard_ring` cell's own net), and a resistor or MiM array declares its p-tap ring on B around its resistor bodies (poly under the poly.res marker) or its MiM units (capm).

| Check | Fails on |
|---|---|
| `cuplay.checks.view_size` | a GDS, SPICE or LEF view over 51,200 bytes, or missing |
| `cuplay.checks.pins` | a netlist port with no LEF pin or a LEF pin that is no port; a LEF pin rectangle with no pin shape (datatype 16) of the same layer and coordinates in the GDS top cell, or with no label of the pin's name on that layer inside it; a GDS pin shape or label that belongs to no LEF pin; a view that is missing, or a LEF line it cannot parse |
| `cuplay.checks.centroid` | a member of a matched group found with a different finger count or device type, or not at all; gate-area centroids of two members of a common-centroid group more than one 5 nm grid step apart in x or y; a row holding a member without a shorted dummy gate at each end; a GDS that is missing or unreadable |
| `cuplay.checks.guard_ring` | a ring not found (no tap of its kind and implant around all that it guards: the cell's gates, resistor bodies or MiM units); nothing of that kind in the cell; a ring that is not one polygon with exactly one hole (an open loop); a guarded shape outside the hole; an edge-to-edge gap of more than 2 um between licons along the ring's centre line; a ring tap not on its labelled net (floating); a ring that is not a plain rectangular band, whose contact spacing it cannot measure; a GDS that is missing or unreadable |
| `cuplay.checks.implant` | the implant rules below that sign-off's decks let through; diff butting tap, which it does not judge; a GDS that is missing, unreadable or without diffusion |

Sign-off's report does not show pin names. Its lvs item reads "8 devices and 5 ports match", a count of ports matched by label, and its lef items read "5 pins" and check that each pin lies on its own net's metal. A port label on drawn metal with its pin shape deleted passed drc, lvs and lef, so the pin check compares names, layers and rectangles among the three views itself. A planted fault (`tests/faults/pin_shape_dropped.patch`, the GDS writer leaves out every met2 pin shape) must make `make check` report it.

The centroid check looks for MOS gates, so the resistor, MiM and PNP arrays declare no group to it. Their patterns are tested in their generator tests instead: the MiM test reads each capacitor's unit centroid back from the GDS, and the PNP test reads one emitter of the right size per well and a collector mesh with nine holes. The PNP's p-tap is a mesh with nine holes, not a ring, so it is declared to no ring check; the implant check covers it. All rings of the sweep are plain rectangular bands, the passive arrays' included (33 rings of 29 cells).

### Implants

A diffusion or tap takes its kind from the n-well (p-diff and n-tap inside it, n-diff and p-tap outside), and the rules are those of the kit's periphery rules, section "n/psd". To find what sign-off already checks, each case below was planted in a flattened copy of a built cell and run through `signoff run --only drc` (signoff 1.6c, the kit's KLayout deck and Magic's full rules, 2026-12-25). The implant check covers what both decks let through, and was run on the same planted copies.

| Case planted | Rule | Decks | Implant check |
|---|---|---|---|
| p-tap with no psdm (`pnp_1to8_w0p68`, one collector post) | n/psd.9 | passed | caught |
| p-diff with no psdm (`pfet_w1_l0p15_f3`) | n/psd.9 | passed (Magic reads unimplanted diffusion as p-diffusion) | caught |
| 5 nm strip of a p-tap or an n-tap uncovered | n/psd.9 | passed | caught |
| n-tap ring with no nsdm (`pfet_w4_l1_f6_m2`, the well's only n-tap) | n/psd.9 | Magic nwell.4, LU.3 | caught |
| n-diff with no nsdm, whole or a 5 nm strip | n/psd.9 | Magic diff/tap.8 (read as p-diffusion outside the well) | not judged |
| p-tap under nsdm as well as psdm | n/psd.8 | passed | caught |
| p-tap or n-tap under the opposite implant only | n/psd.8 | Magic diff/tap.10, 11; KLayout nsdm.1, psdm.1 | caught |
| n-diff or p-diff under the opposite implant, alone or with its own | n/psd.8 | Magic diff/tap.9, 11; KLayout nsdm_psdm_overlap | not judged |
| implant flush with a p-diff, n-diff, p-tap or n-tap | n/psd.5a, 5b (0.125 um) | passed | caught |
| opposite implant 0.10 um from an n-diff, a p-diff or a p-tap | n/psd.7 (0.13 um) | passed | caught |
| nsdm or psdm island of 0.16 um^2 | n/psd.10a, 10b | passed | caught |
| nsdm or psdm hole of 0.16 um^2 | n/psd.11 | passed | caught |

The rules that neither deck checks are on the pending list as a `tool:` row, with the implant check standing in. On the sweep the least enclosure is 0.125 um and the least spacing to the opposite implant 0.275 um (`make check`). A planted fault (`tests/faults/pnp_post_unimplanted.patch`, the PNP's collector posts drawn without psdm) must make `make check` report an uncovered p-tap, and sign-off's faults check runs it.

Members are found by their nets. A finger in a cascode stack is traced through the unlabelled inner node to the labelled nets at the ends of the stack, so the reference and output sides of an `lv_mirror` are told apart. Interdigitated groups are checked for members and dummies but not for centroids. A planted fault (`tests/faults/guard_ring_segment.patch`, one side of every `guard_ring` cell's ring left out) must make `make check` report an open loop, and sign-off's faults check runs it.

## Views

Each cell has one file per view (GDS, SPICE, LEF), and each file must be at most 50 KB (51,200 bytes), which `make check` enforces on every view of every sweep cell. The GDS stays small through hierarchy. Each contact and via kind is a cell of one cut, placed as an array. A source or drain strip, with its contacts, li and met1, is drawn once per kind and placed at every strip of that kind, a multi-row transistor places one row cell as a column, and a guard ring places the cell it wraps. Labels and pin shapes are drawn in the top cell only. Sign-off flattens the layout before DRC and LVS, so both judge the same shapes as a flat drawing would. The sweep's largest cell by area, `lvt_w10_l0p5_f10_m4` (40 fingers in four rows), is 7.2 KB of GDS from `make views`, and 254 KB once flattened and written again by KLayout's Python module.

## Sizing

`fc_ota` is sized by gm/ID from lookup tables, because most of its devices sit in weak or moderate inversion, where square-law formulas fail.

### Lookup tables

`make lut` (`cuplay.sizing.lut`) characterises each MOS device in ngspice with the kit's combined library, at the 15 corners of `signoff/fc_ota.limits.toml`. Each table is one device at one corner, `build/lut/DEVICE/CORNER.npz`.

| Axis | Points |
|---|---|
| device, W per finger | `nfet_01v8` 2 um, `pfet_01v8` 2 um, `pfet_01v8_lvt` 6 um, one finger |
| L | 0.15 (0.35 for lvt), 0.25, 0.5, 1, 2, 4, 8 um |
| VGS | 0 to 1.8 V in 10 mV steps |
| VDS | 0.05, 0.1, 0.2, 0.4, 0.6, 0.9, 1.2, 1.8 V |
| VSB | 0, 0.2, 0.4, 0.7 V |
| noise grid | VDS 0.2, 0.6, 1.2 V, VSB 0 and 0.4 V, VGS in 20 mV steps |

Each point stores ID/W, gm/ID, gm/gds, fT, Cgg/W, Cdd/W, Vth and Vdsat, and the noise grid stores the channel thermal and flicker drain-current densities per um of W (flicker at 1 kHz and 100 kHz). Voltages and currents of the p-channel devices are stored as magnitudes. The noise of every device comes from one `.noise` run, because each device's drain current passes through its own 0 V source into a chain of noiseless current-controlled sources, so each device's own contribution is its drain-current noise. Cdd has no junction part, since the kit's subcircuits default AD and PD to 0.

`lut.load(device, corner).at(l, vds, vsb, vgs=... | gm_id=... | id_w=...)` interpolates linearly in VGS, VDS and VSB and in log L. A gm/ID query is solved on the branch above the gm/ID peak. `noise(...)` reads the noise grid the same way. A query outside a table is refused with the value and the range named, and so is a missing, garbled or mislabelled table.

`tests/test_lut.py` compares one point of each device with a direct ngspice operating point (within 2 %), checks the largest gm/ID at 27 C against 1/UT = 38.66 /V and 1/(1.6 UT) = 24.16 /V, and checks the noise chain against a 1 kOhm resistor's 4kT/R.

### Sizing procedure

`make size` (`cuplay.blocks.fc_ota.sizing`) reads `specs/fc_ota.yaml` (supply, load, VCM, load parts and design margins) and the limits from the locked file. The YAML holds no limit, and a key named like a row or figure of the specification is refused. It writes `build/size/fc_ota.json` (sizes, every device with its nets, the budget and the operating points at every corner) and the report `doc/fc_ota_sizing.rst`, which `make update-sizing` copies and `make test` compares with the committed copy.

The tail mirrors a resistor-free self-biased reference of the self-cascode kind. A PMOS self-cascode (REF1 in triode, REF2 diode-connected) takes the source-gate difference of a 1:8 PMOS pair (REF4, REF3) across its triode device, and an NMOS 1:1 mirror closes the loop, so each branch carries about 0.14 to 0.17 uA. Its current is a loop solution, so it is never read from the tables: at each corner the sized reference, with the tail and a replica of the pair on it, is run in ngspice from a 10 us supply ramp and read 50 us later, and then solved as an operating point. The start-up's sense device (STARTUP2) is gated from REFA with its source on BIASN, so it conducts while REFA sits high and BIASN low, which is the off state after a fast supply ramp. Its pull-up (STARTUP1) is a small copy from BIASP that holds the injector (STARTUP3) off once the loop runs.

Power-up is judged on a 10 us supply ramp only, and a 1 ms ramp fails it at the five -40 C and five 27 C corners. The block ends that ramp nearly off, with BIASN at 0.38 to 0.44 V and REFA at 0.78 to 0.88 V, so the sense device is off at -40 C (START within 25 mV of VDD) and only partly on at 27 C (START at 0.98 to 1.25 V). 50 us after the ramp the supply current is 0.4 % of the operating point's at -40 C and 1 to 10 % at 27 C, with the outputs' common mode 0.36 to 1.17 V. The bias then starts on its own, later: within 0.2 ms of the ramp's end at tt_27, and 0.5 to 1 ms after it at ss_m40, tt_m40, ff_m40 and sf_m40. The 125 C corners read 1.000. These are scratch runs (not committed) of the `powerup` decks that sign-off assembled at the 15 corners, with both ramps lengthened to 1 ms and the transient to 1.05 ms, and to 3 ms at the five corners named.

The procedure sizes the NMOS cascodes at gm/ID 20 and the lvt PMOS cascodes at gm/ID 15 at tt and 27 C. The input pair's area comes from the offset row: the pair may take 85 % of its variance, and the kit's threshold mismatch coefficient for `pfet_01v8_lvt` (10.89 mV um, read from the kit's `models_global.spice`) then asks for 69.8 um2 a side, 12 fingers of 6 by 1 um. The tail count is the smallest that puts the tail over the slew and bandwidth floors at every corner, and the sense chains are the fewest segments that hold the gain margin at every corner.

The sinks run in strong inversion, and their fixed part and the cascode gates have bias branches of their own. The fixed part of each sink is 16 units of 0.5/16 um `nfet_01v8`, mirrored from BIASS, a diode of two such units fed by four PMOS units from BIASP, so the fixed part follows the tail and the top sources through one mirror each. The CMFB share is 8 units of 0.5/8 um against a 5-unit diode. VBN is one diode of two 0.45/20 um devices in series, fed by two PMOS units, and VBP one diode of two 0.6/8 um lvt devices, fed by half an NMOS unit. A diode in strong inversion has a gate voltage of a threshold and an overdrive, and the cascode in weak inversion takes its own threshold back off, so the folding node and the top node sit an overdrive from the rails at every corner (0.20 to 0.35 V and 1.54 to 1.63 V in the sizing report), where the old threshold-set diodes let them move by 0.2 to 0.5 V. These devices are longer than the tables' 8 um, so the reference's ramp run holds the bias branches and gives BIASS, VBN and VBP, and a second run per corner gives the current, gm, gds and 100 kHz noise of one side's fixed part and share at the predicted folding node.

Some choices come from schematic runs instead, because the tables cannot make them. They are scratch runs of the same decks at the 15 corners (not committed), and the attempts are listed under Noise, offset and swing below. In the kit's models a stack of four 1/8 um devices in series is quieter than one 0.5/16 um device of the same W/L (16.6 against 24.3 nV/rtHz at the input for one side, 2.67 uA, tt_27), but a diode of stacked devices stalled the power-up transient: a four-device VBN diode at fs_27 and fs_125 (not 2 us of it in 90 s, where two devices ran 10 us in 7 s), and the stacked BIASS diode at ss_125 and sf_27. The BIASS diode must be the sinks' own unit, so the sinks are single devices, and VBN keeps two in series, which ran at every corner. A share of 0.5/8 um in series pairs cut the noise by another 5 nV/rtHz but left the common-mode loop 44.4 degrees. The share's nominal current is 12.8 of the 44 PMOS units each sink needs, and the fixed part takes the rest in whole units, which leaves the common-mode error at 0.2 to 3.1 mV. The CMFB pair is 4/4 um in weak inversion, so that its NMOS tail keeps its VDS. The slew load is the output's own without the input gate, whose body is the tail node that follows it, plus 0.18 pF: the 13-finger 0.5 um pair and the 12-finger 1 um pair slewed alike, 1.33 pF at ss_m40, where the old model (one more input gate) was 7 % off for the larger pair.

The report gives the budget of the plan at each corner (Co with the input gate and the resistor end, slew, UGB, supply, the tail window, gain from each corner's Rout, a phase-margin estimate, noise at 100 kHz), the folding and top nodes with the output range they leave and the sinks' figures, the common-mode loop's pole, unity-gain frequency, margin and error, the tripled-tail fault's supply current, the operating point of every transistor the tables hold at tt and 27 C and an area estimate. These are predictions, not sign-off figures.

The run of `make size` on the commit that moved the sinks into strong inversion gave these worst figures over the 15 corners.

| Figure | Limit | Predicted worst |
|---|---|---|
| tail | inside its window | 2.94 uA at ss_m40 (floor 2.93); 3.78 uA at ff_27, 0.03 uA over its ceiling of 3.75, so the supply keeps 0.44 of its 0.5 uA design margin there |
| supply current | 10 uA | 9.56 uA at ff_27 |
| gain | 60 dB | 63.0 dB at sf_125 |
| UGB | 3 MHz | 3.30 MHz at ss_125 |
| slew rate | 2 V/us | 2.21 V/us at ss_m40 |
| tripled-tail supply | must exceed 10 uA | 9.11 to 11.99 uA |
| noise at 100 kHz (stretch) | 50 nV/rtHz | 67.0 nV/rtHz at ss_125 |
| swing (stretch) | 2 Vpp | 1.35 Vpp at fs_125 |
| pair's offset sigma (stretch) | 1.84 mV of the row's 2 mV | 1.82 mV |

The phase-margin estimate counts the folding node only, with an estimated junction and wiring load. The swing estimate stops each output where its cascode keeps its table vdsat and four thermal voltages. The common-mode loop's predictions are still poor (errors of -15.8 to -1.1 mV where the schematic runs below read 0.2 to 3.1 mV), because the prediction misses how the share and the fixed part of each sink balance.

## fc_ota

`make netlist` (`cuplay.blocks.fc_ota.netlist`) writes the OTA from the sizes in `build/size/fc_ota.json`. Only kit devices are used, each unit is its own instance, and a sense resistor or divider half is a chain cell of its own (`fc_ota_rsense`, one section of 109 segments of 0.35 by 45.5 um, two to a sense resistor with the tap SP1 or SN1 between them, and `fc_ota_rdiv`, 134 segments), which keeps each view under 50 KB. The committed copies in `views/spice/` are compared with the built ones by both sign-off runs.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| INP, INN | input | differential input |
| OUTP, OUTN | output | differential output, 1 pF load each |
| VCM | input | output common-mode reference, held at half the supply by a 2 x 45 MOhm divider; may be left open or overdriven |
| CMFB_OUT, CMFB_IN | output, input | the CMFB amplifier's output and the sinks' share input; tie them together |
| VDD_START | supply | the bias start-up branch's own supply; tie it to VDD |

The tail and the top sources mirror the resistor-free reference (see Sizing procedure). Each sink is a fixed part in strong inversion, mirrored from BIASS, and a share set by the CMFB. The CMFB senses the outputs through the two chains, each in two sections bypassed by MiM capacitors of 150 fF (output side) and 100 fF (sense side) (see Common-mode step), compares the sense node with VCM in a 4/4 um NMOS pair and drives the share devices through a 1:4 mirror into a five-unit diode. Each cascode gate comes from one strong-inversion diode fed by the reference, an lvt one on the PMOS side.

Sign-off judges each row of the specification on this schematic until the layout exists (`layout = ""` in `signoff/fc_ota.toml`, so each row is the item `ROW/schematic`). The benches are plain ngspice decks in `benches/`, with 1 pF on each output.

| Bench | Setup | Figures |
|---|---|---|
| `fc_ota_op.sp` | unity-gain differential feedback through two 0.5 V/V sources, so the differential output follows a level of -1, 0 or +1 V; each level solved on its own | `idd_ua` (VDD and VDD_START), `startup_na` (VDD_START alone), `vos_mv` (the differential output at level 0, which in unity gain is the input offset), `vocm_error_mv` (largest of the three levels) |
| `fc_ota_loop_dm.sp` | Tian probe on both feedback paths driven in antiphase, differential unity-gain feedback | `gain_db` at 0.1 Hz, `ugb_mhz`, `pm_deg` |
| `fc_ota_loop_cm.sp` | Tian probe between CMFB_OUT and CMFB_IN | `gain_db`, `ugb_khz`, `pm_deg` |
| `fc_ota_step_large.sp` | differential output stepped from -0.5 to +0.5 V and back in unity gain | `sr_vus`, the slower of the two 30 % to 70 % slopes |
| `fc_ota_powerup.sp` | both supplies ramped from 0 in 10 us, read 50 us later, with gear integration; a 1 ms ramp fails (see Sizing procedure) | `idd_ratio` against the operating point, `out_cm_v` at the reading |
| `fc_ota_step_small.sp` | Tian probes at the outputs in differential unity-gain feedback, then a 10 mV and a 0.1 V differential step | `pm_deg`, `overshoot_small_pct` (10 mV), `overshoot_pct` and `settle_us` (0.1 V, to 1 %); `benches/post/pm_gap.py` adds `pm_gap_deg` and the implied margins |
| `fc_ota_icmr.sp` | inverting unity gain through equal 10 GOhm input and feedback resistors, the source's common mode moved over a grid and then halved at each end | `low_v`, `high_v` at the pair's own common mode, where the gain at 1 Hz is 3 dB below its value with the source at 0.9 V |
| `fc_ota_swing.sp` | the `op` bench's feedback with the level moved over a grid and then halved at each end | `vpp_diff`, `vod_low_v`, `vod_high_v`, where the gain at 1 Hz is 3 dB below its peak |
| `fc_ota_noise.sp` | the `op` bench's feedback at level 0, noise of v(OUTP, OUTN) referred to the level source, 10 Hz to 1 MHz | `vn_100k_nv`, `vn_int_uv`; every device's contribution at 100 kHz goes to `noise_contributions.raw` in the run folder |
| `fc_ota_cmrr.sp` | the `op` bench's feedback at level 0 with one 1 Hz source in series with both inputs | `cmrr_db`, the differential output per volt of input common mode, in dB below unity |
| `fc_ota_psrr.sp` | the same with the 1 Hz source on VDD and VDD_START together, VCM on its own divider | `psrr_db`, the differential output per volt of supply, in dB below unity |
| `fc_ota_cm_step.sp` | the `op` bench's feedback at level 0 with VCM held at half the supply over the divider, stepped by 10 mV at 1 us, 400 us run; run by `make cm-step` only, and no row judges it | `change_mv`, `peak_ratio` (largest change over the final one), `settle_1_us` and `settle_01_us` (last exit from 1 % and 0.1 % of the final change, from the step), and the sense node's transfer from the outputs' common mode at its phase dip: `phase_min_deg`, `f_min_hz`, `sense_min` |

A dead bias, a loop gain that never crosses unity and an output that never reaches 70 % of its step each print an `Error` line, which voids the run. Where the outputs miss a level of the `op` bench, `vocm_error_mv` is left out and the supply figures are still printed, so a supply row can fail by value. ngspice often failed to step from one level to the next, and its last resort, a 10 us transient, then returned the unsettled sense chains as the solution. Each level is therefore solved afresh from a start near its outputs and the inner nets (see Bench run time), with dynamic gmin stepping after 100 iterations and a 2 ms transient as the last resort. Each bench's measurement is tested in `tests/test_fc_ota_benches.py`, `tests/test_fc_ota_noise.py` and `tests/test_fc_ota_rejection.py` on ideal stand-ins whose figures are computed by hand. `tests/cases/fc_ota_standin.spice` has two-pole differential and common-mode loops, an input offset, common-mode and supply terms, a gain window over the input common mode and a tanh output stage. The test runner leaves out the kit's model library (5 s of parsing) where no cell and no deck line uses a kit device.

In unity-gain feedback the differential output per volt of an input common-mode or supply signal is the conversion gain over the differential gain, so `cmrr` and `psrr` read the rejection directly. Without mismatch the balanced circuit converts almost nothing (about 1e-13 V/V), so both cap their figure at 160 dB. Because VCM stays on its own divider, the supply figure includes half the common-mode conversion; with VCM held at an ideal 0.9 V the worst of the 30 samples read 72.7 dB instead of 76.4 dB in a scratch run. The `icmr` and `swing` benches solve every point afresh from its own nodeset, because an ngspice dc sweep of this netlist took about 10 s a point against under 2 s. The stand-ins carry the real cell's inner nets as 1 GOhm resistors to ground, because ngspice refuses a `.nodeset` on a missing net when a bench resets. An end beyond the grid is printed at the grid's edge with a note, which is on the safe side of its row. `step_small` takes its margin from its own probes, which agree with `loop_dm` within 0.05 degrees at every corner. Where the 10 mV step overshoots by less than 1 %, the implied margin is only known to be at least 70 degrees and the gap is the amount by which the loop margin falls short of that.

`make noise` (`cuplay.blocks.fc_ota.noise_report`) groups the noise contributions by schematic device, refers them to the input, ranks them beside the sizing's predicted parts and fails unless the squared contributors add up to the total within 1 %. `make op-table` (`cuplay.blocks.fc_ota.op_table`) reads `mos_op.txt`, which the `op` bench writes at level 0 with ngspice's `show` (naming no device and printing no figure, so the deck still runs on an extracted netlist), sums Id, gm and gds over each device's units and fails on a device or unit missing from it, a stray instance, or units that differ by more than 1 mV in Vds or Veff. One row is compared with a direct ngspice operating point in its test. At tt_27 the predictions are furthest off where the tables do not hold the drawn width: the 0.6 um lvt VBP stack sits 93 mV high, and the 5 um PMOS mirror units have Veff about 30 mV lower and up to 55 % less gds than the 2 um table devices predict.

`signoff run signoff/fc_ota.toml -v` on the commit that split the sense bypass into two sections gave these figures over the 15 corners (the mismatch rows at tt_27 over 30 samples). The worst figure before it is from the same command on the commit that moved the sinks into strong inversion, with one bypass and the benches as they were then.

| Row | Limit | Worst | Range | Worst before |
|---|---|---|---|---|
| `idd` | at most 10 uA | 9.66 uA at ff_27 | 7.52 to 9.66 | 9.66 uA |
| `gain` | at least 60 dB | 62.9 dB at sf_m40 | 62.9 to 64.5 | 62.9 dB |
| `ugb` | at least 3 MHz | 3.33 MHz at ss_125 | 3.33 to 4.07 | 3.25 MHz |
| `pm` | at least 60 degrees | 77.2 degrees at sf_m40 | 77.2 to 78.2 | 77.3 degrees |
| `slew` | at least 2 V/us | 2.26 V/us at ss_m40 | 2.26 to 2.92 | 2.19 V/us |
| `cmfb_pm` | at least 45 degrees | 95.9 degrees at ff_m40 | 95.9 to 102.0 | 60.6 degrees |
| `vocm_error` | at most 20 mV | 2.4 mV at sf_125 | 0.07 to 2.4 | 2.4 mV |
| `vocm_error_mc` | at most 20 mV | 14.7 mV, sample 20 | 1.1 to 14.7 | 14.6 mV |
| `powerup` | 0.9 to 1.1 | 0.999 to 1.001, nearest a limit 1.001 at sf_m40 | 0.999 to 1.001 | 0.997 at ss_m40 |
| `startup_off` | at most 50 nA | 0.11 nA at ff_125 | 0.003 to 0.11 | 0.11 nA |
| `pm_gap` | at most 10 degrees | 0 at every corner | no overshoot of 1 % at any corner | 0 |
| `noise` (stretch) | at most 50 nV/rtHz | 76.0 nV/rtHz at fs_125, missed | 56.3 to 76.0 (60.4 at tt_27) | 76.0 nV/rtHz |
| `offset_sigma` (stretch) | at most 2 mV | 1.99 mV, sigma of 30 samples | | 1.99 mV |
| `swing` (stretch) | at least 2 Vpp | 1.53 Vpp at fs_125, missed | 1.53 to 2.22 | 1.53 Vpp |
| `cmrr` (stretch) | at least 70 dB | 89.7 dB, sample 2 | 89.7 to 131 | 89.7 dB |
| `psrr` (stretch) | at least 60 dB | 81.7 dB, sample 2 | 81.7 to 113 | 81.7 dB |
| `icmr_low` (stretch) | at most 0.8 V | 0.43 V at fs_125 | 0.05 to 0.43 | 0.43 V |
| `icmr_high` (stretch) | at least 1.0 V | 1.16 V at sf_m40 | 1.16 to 1.73 | 1.16 V |

The lock's three mismatch rows at 3 sigma came after that run. The same command on the commit that copied them, with the design unchanged, misses all three, and each is on the pending list. Every other row read as in the table. The mean and sigma are from the 30 samples' run logs, which give sign-off's figure to the last digit.

| Row | Limit | Figure (mean and 3 sigma) | Corner | Mean | Sigma | Samples past the limit |
|---|---|---|---|---|---|---|
| `idd_mc` | at most 10 uA | 11.61 uA, missed | ff_27 | 9.82 uA | 0.60 uA (6.1 %) | 11 of 30 |
| `ugb_mc` | at least 3 MHz | 2.82 MHz, missed | ss_125 | 3.39 MHz | 0.19 MHz (5.6 %) | 0 of 30 |
| `slew_mc` | at least 2 V/us | 1.77 V/us, missed | ss_m40 | 2.30 V/us | 0.18 V/us (7.7 %) | 2 of 30 |

Two stretch rows still miss, noise at every corner and swing at the ten corners at 27 and 125 C, and both are on the pending list. The offset row is met by 0.01 mV in its 30 samples, and `make offset` predicts 1.96 mV (see below). Its spec check took 369 s on 6 cores (`taskset -c 2-7`). The whole run took 10 minutes on 8 cores before the benches' start values.

### Bench run time

Every operating point of this netlist (232 MOS units and about 700 resistor segments, whose body resistance depends on their own voltage, 2,800 nodes in all) costs about 14 ms a Newton iteration, and ngspice's direct iteration from its junction start failed at many corners. After 500 iterations it went on to dynamic gmin stepping, so a solve took 600 to 2,000 iterations (10 to 45 s) at sf_125, ss_27, sf_m40 and ss_m40 and in some mismatch samples, against 53 at tt_27 (scratch runs of the op bench's run folders with ngspice's iteration count). Every analysis solves its own operating point, and a `reset` reparses the deck with the kit's library (0.6 s), so `op`, `icmr` and `swing` paid for it at every point.

Each bench now starts its operating points from `benches/fc_ota_start.inc`, the values of 15 inner nets at tt and -40, 27 or 125 C. The bench reads the circuit's temperature from ngspice (`$temp`), sets it with `alterparam` and resets once before its first analysis. TAIL and VBP are left free, because their spread over the process corners (0.14 V either way at sf and fs) slowed the solve more than no start at all. From this start the first operating point of `op` took 12 to 18 iterations at each of the 15 corners and in three mismatch samples (scratch runs of the sign-off run folders). Each net has a line of its own, because ngspice refuses a `.nodeset` line on a reset once a net on it is missing, and `tests/test_fc_ota_benches.py` checks that every net named is in the schematic. The layout must label these nets, or an extracted run is void.

A close start showed that ngspice's default tolerance (reltol 1e-3) lets Newton stop while a node still moves by up to 0.9 mV at 0.9 V. At tt_27 one start read an output common-mode error of 0.03 mV where the solution is 0.57 mV, and at ss_125 another read 2.28 mV against 2.41 mV (scratch runs of the op bench's first operating point, the solution taken at reltol 1e-6). The benches that read an operating point (`op`, `loop_dm`, `loop_cm`, `noise`, `cmrr`, `psrr`, `icmr`, `swing`, and the reference point of `powerup`) therefore solve at reltol 1e-5, where every start we tried agreed within 1 uV. The transients keep the default, which sets their step. Newton iteration gives up after 100 iterations instead of 500. Three transients take longer steps where the reading allows: `powerup` at most 1 us (was 100 ns) with trtol 1 (was 7), `step_large` at most 25 ns (was 10 ns) and `step_small` at most 10 ns (was 5 ns). `powerup` needs the tighter trtol at the plan's low crossing supply: at 1.62 V and ss_m40 the bias starts slowly, and steps of at most 1 us at the default trtol read a ratio of 0.37, 250 ns read 0.87, 100 ns (the old bench) 0.95, and 20 ns 0.98. With trtol 1 it reads 0.973, and at 1.8 V every corner we tried (tt_27, ss_m40, sf_m40, ff_125) is within 3e-4 of a run with steps of 20 ns (scratch runs of the sign-off run folders).

The fc_ota spec check (`signoff run signoff/fc_ota.toml --only spec`) took 2,373 s before the change and 1,024 s after it, a ratio of 0.43. Both runs used the single-bypass netlist and ran at the same time on the same machine, one under `taskset -c 0,1` and one under `taskset -c 2,3`, while a `signoff sim` of 4 jobs ran on the other cores. A 45 s scratch run shared cores 0 and 1 with the first run, which shifts the ratio by at most 0.01. The `step_small` step, the `powerup` trtol and its reference's tolerance came after that measurement. The times of each run, from its run folder:

| Bench | Runs | Before, tt_27 | Before, slowest | Before, all runs | After, tt_27 | After, slowest | After, all runs |
|---|---|---|---|---|---|---|---|
| `op` | 45 | 5.4 s | 89.6 s (sample 30) | 590 s | 5.9 s | 7.2 s | 239 s |
| `loop_dm` | 15 | 4.8 s | 23.9 s (sf_125) | 130 s | 3.9 s | 4.9 s | 60 s |
| `loop_cm` | 15 | 6.4 s | 36.9 s (ff_125) | 163 s | 4.5 s | 5.3 s | 65 s |
| `step_large` | 15 | 27.8 s | 47.2 s (sf_m40) | 433 s | 16.6 s | 17.4 s | 209 s |
| `powerup` | 15 | 52.5 s | 83.0 s (sf_m40) | 743 s | 13.6 s | 22.1 s | 251 s |
| `step_small` | 15 | 20.8 s | 49.5 s (ff_125) | 397 s | 25.7 s | 28.4 s | 352 s |
| `icmr` | 15 | 29.1 s | 230.9 s (fs_27) | 816 s | 17.6 s | 50.3 s (sf_m40) | 357 s |
| `swing` | 15 | 31.6 s | 227.3 s (sf_125) | 822 s | 20.5 s | 21.5 s | 260 s |
| `noise` | 15 | 3.5 s | 39.0 s (ss_27) | 183 s | 4.3 s | 5.2 s | 54 s |
| `cmrr` | 30 | | 32.7 s (sample 15) | 192 s | | 4.6 s | 82 s |
| `psrr` | 30 | | 31.7 s (sample 11) | 196 s | | 3.8 s | 95 s |
| all | 255 | | | 4,665 s | | | 2,023 s |

With `step_small` at 10 ns its transient takes 475 Newton iterations at tt_27 instead of 817 (scratch runs). The slowest runs left are two points of `icmr` at the upper end at sf_m40 and ss_m40 (565 and 1,953 iterations), where a start for TAIL did not help.

No figure moved by more than its own reading tolerance. The table gives the largest move of each bench's figures over the 15 corners between two `signoff sim` runs of all benches, before and after, on the single-bypass netlist (the mismatch rows over the 30 samples).

| Bench | Figure | tt_27 before / after | Worst corner before / after | Largest move | Reading tolerance |
|---|---|---|---|---|---|
| `op` | `idd_ua` | 9.367 / 9.367 | 9.657 / 9.657 (ff_27) | 0.0001 | the default tolerance, 1e-3 of the current |
| `op` | `vocm_error_mv` | 0.6285 / 0.6285 | 2.445 / 2.445 (sf_125) | 0.0032 (sf_m40) | up to 0.9 mV at the default tolerance, 0.13 mV seen |
| `op` | `vocm_error_mv`, 30 samples | 14.608 / 14.609 (worst) | | 0.019 (sample 3) | as above |
| `op` | `vos_mv`, 30 samples | sigma 1.9876 / 1.9869 | | 0.0034 (sample 3) | as above |
| `loop_dm` | `gain_db`, `pm_deg`, `ugb_mhz` | 64.33, 77.92, 3.912 / same | 62.89 (sf_m40), 77.32 (sf_m40), 3.248 (ss_125) / same | 0.0001 dB, 0.0006 degrees, 3e-5 MHz | interpolation on 50 points a decade |
| `loop_cm` | `pm_deg`, `ugb_khz` | 61.14, 793.4 / 61.14, 793.4 | 60.63, 766.8 / 60.63, 766.6 (ff_m40) | 0.0035 degrees, 0.17 kHz | as above |
| `step_large` | `sr_vus` | 2.747 / 2.749 | 2.192 / 2.190 (ss_m40) | 0.0062 (fs_m40) | crossings interpolated between steps of 10 to 25 ns, 0.3 % |
| `powerup` | `idd_ratio` | 1.0001 / 1.0004 | 0.9972 / 1.0014 (ss_m40) | 0.0042 (ss_m40) | 0.003: a run with steps of 20 ns at reltol 1e-4 read 1.0001 at ss_m40; with trtol 1 the bench reads 0.9996 there |
| `step_small` | `pm_deg`, `settle_us` | 77.91, 0.1562 / same | | 0.016 degrees (ff_27), 0.11 ns | 20 points a decade for the margin, a time step of 5 to 10 ns for the settling |
| `icmr` | `low_v`, `high_v` | 0.0504, 1.430 / same | 0.431 (fs_125), 1.162 (sf_m40) / same | 0.06 mV | 50 mV after three halvings, interpolated in dB |
| `swing` | `vpp_diff` | 1.866 / 1.866 | 1.527 / 1.526 (fs_125) | 0.02 mV | as above |
| `noise` | `vn_100k_nv` | 60.42 / 60.42 | 75.95 / 75.95 (fs_125) | 0.0012 | the operating point's |
| `cmrr` | `cmrr_db`, 30 samples | 89.70 / 89.66 (worst) | | 3.4 dB at 117 dB (sample 30) | 6e-7 V/V of conversion at the default tolerance |
| `psrr` | `psrr_db`, 30 samples | 81.70 / 81.72 (worst) | | 0.57 dB at 113 dB (sample 29) | as above |

The large moves in `cmrr` and `psrr` are at rejections far above their rows, where a conversion of about 1e-6 V/V is at the limit of what a solution at the default tolerance holds. At their worst samples the moves are 0.04 and 0.02 dB. `powerup` moved more than the others because the old 100 ns steps read 0.003 low at ss_m40. At 1 us and the default trtol the reading was 0.0013 above the fine run there, and with trtol 1 it is 0.0003 below it.

### Noise, offset and swing

The three stretch rows were traced to their causes before anything was changed.

Swing. `swing` reads 3 dB of gain loss where one output's NMOS cascode and the other's PMOS cascode run out of headroom together. Before, the folding node and the top node were set by diodes in weak inversion, so they followed a threshold over the corners: the folding node sat at 0.59 V at fs_m40 and the PMOS cascodes had 0.16 V at sf_m40 with the outputs at 0.9 V. An operating point at each end of the `swing` bench (scratch runs, not committed) found the device whose gds rose most over its value at zero output.

| Corners | Swing before (Vpp) | Device that set the ends before | Swing after (Vpp) | Device after |
|---|---|---|---|---|
| ss and sf at -40, 27 and 125 C, tt_m40, tt_27 | 0.68 to 1.19 | M7/M8 (PMOS cascode), gds 4 to 20 times its value at zero output | 1.53 to 2.22 | M5/M6 at 125 and 27 C, M7/M8 with them at -40 C |
| fs at -40, 27 and 125 C, ff_27, ff_125, tt_125 | 0.68 to 1.21 | M5/M6 (NMOS cascode), gds about 3 times, with the folding node as high as 0.59 V (fs_m40) | 1.53 to 2.15 | M5/M6, gds 4 to 5 times, M7/M8 3 to 4 times |
| ff_m40 | 0.88 | both, gds 3 times | 2.20 | M7/M8 |

After, both cascodes reach the ends together at about 0.14 to 0.19 V (NMOS) and 0.18 to 0.29 V (PMOS), because each cascode gate comes from a strong-inversion diode of its own kind. The 125 C corners stay near 1.5 Vpp: a weak-inversion cascode needs several thermal voltages more at 125 C, and the sinks' overdrive rises with temperature. Wider cascodes (M7 of two fingers, M5 of ten) left fs_125 at 1.54 Vpp.

Offset. `make offset` gives each device's share of the input offset. Before, the pair was 77 % of the variance (1.74 mV a side), the CMFB shares 20 % (0.89 mV a side) and everything else 3 %, for 2.80 mV predicted against the 30 samples' 2.51 mV. A scratch run of 200 samples of the same bench read 2.60 mV, within the 30 samples' spread. The pair is `pfet_01v8_lvt`, whose mismatch coefficient (10.89 mV um) is almost twice that of `pfet_01v8`, so the pair now has 72 um2 a side (12 fingers of 6/1 um, 39 um2 before), sized by the procedure from the offset row. With the shares in strong inversion the offset is 1.96 mV predicted and 1.99 mV over the 30 samples, 86 % of it the pair. The common-mode error's largest parts are the CMFB load MC3 (42 %) and the BIASS feed and diode (MS1, MS0, 28 %).

Noise. At tt_27 the noise was 79.3 nV/rtHz, 83 % of its power from the sinks and shares in weak inversion (M3C and M4C 41.2 nV/rtHz each, M3 and M4 30.2). After, it is 60.4 nV/rtHz: M3 and M4 27.1 each (20.2 % each), M3C and M4C 22.3 (13.6 %), M1 and M2 17.2 (8.1 %), M9 and M10 17.2 (8.1 %). In the kit's models the flicker noise of an NMOS device at a given current falls with its length, and its thermal noise with gm/ID. The sinks carry twice the pair's current, so even at gm/ID near 8 their thermal noise alone is about as large as the pair's, and the pair (17.2) and the top sources (17.2) already give 34 nV/rtHz at tt_27. The worst corners are at 125 C, where every part rises.

The attempts were scratch runs of the benches at the 15 corners (not committed), with the kit's library in plain ngspice as sign-off assembles it. Attempts 1 and 3 ran `op` (and its 30 samples), `loop_dm`, `loop_cm`, `step_large`, `swing` and `noise`, the others a part of them, and "those run met" means the binding rows of those benches. A predicted offset is `make offset`'s method.

| Attempt | Change | Noise (nV/rtHz), worst and tt_27 | Offset (mV) | Swing (Vpp), worst | Binding rows | Kept |
|---|---|---|---|---|---|---|
| before | sinks in weak inversion, threshold-set cascode bias | 96.8, 79.3 | 2.51 | 0.68 | met | |
| 1 | fixed part 16 x 0.5/16 um on BIASS, share 6 x 2/1 um, strong-inversion VBN and VBP diodes | 82.7, 65.0 | 2.94 | 1.51 | common-mode error 36 mV in 30 samples, missed | bias diodes |
| 2 | pair 12 x 6/1 um, share 6 x 0.5/8 um, CMFB loads 4/4 um | 69.3, 55.5 | 1.96 predicted | | met, CMFB margin down to 49.7 degrees | pair, share unit |
| 3 | CMFB loads back to 2/2 um, BIASS from 4 PMOS units into 2, share 8 against a 5-unit diode | 70.0, 56.2 | 1.79 | 1.54 | those run met, common-mode error 13.0 mV in 30 samples | all |
| 4 | fixed part of four 1/8 um devices in series | 66.5, 53.4 | 1.92 predicted | 1.55 | those run met | no, see 7 |
| 5 | share of two 0.5/8 um devices in series | 59.8, 48.0 | 1.88 predicted | 1.54 | CMFB margin 44.4 degrees, missed | no |
| 6 | wider cascodes (M7 two fingers, M5 ten) | 66.7, 53.6 | | 1.54 (14 corners) | those run met | no |
| 7 | 4 with the sizing procedure's own sizes (sense chains of 201 to 218 segments) | | | | power-up transient stalled at fs_27, fs_125, ss_125 and sf_27 (stacked diodes) | no |
| after | 3 with single 0.5/16 um sink units, VBN of two devices in series | 76.0, 60.4 | 1.99 | 1.53 | met | |

The next attempt at noise would have to lower the sinks' thermal noise or raise gm1. A smaller gm/ID in the sinks costs the swing at 125 C, where it is already short, and a larger tail costs the supply row, which has 0.34 uA left. Tops below half the tail would raise gm1 at the same slew rate, but the common-mode loop would then fight the slewing edge, since the two outputs slew at different rates. Neither is likely to bring 76 nV/rtHz to 50 at 125 C, where the pair and the top sources alone give 43.7 (fs_125). The swing at 125 C would need cascodes that need less than a few thermal voltages, which a weak-inversion cascode cannot give.

The reference has a second solution with no current, which the start-up branch removes after a 10 us supply ramp but not by the end of a 1 ms one (see Sizing procedure). Two scratch checks (not committed), on the decks that sign-off assembled for the `op` and `powerup` benches at each corner, show a single operating point at every corner. The `op` deck at level 0 was solved from a start in the off state (BIASP and REFA at VDD, BIASN at 0) and from one far above it (BIASP at 0.2 V, BIASN at 1.2 V), and the two supply currents agreed within 0.006 % at all 15 corners. The `powerup` deck read 600 us after the ramp instead of 60 us gave a ratio of 0.99998 to 1.00000, with the outputs' common mode at 0.896 to 0.897 V. The `powerup` row's 1.012 to 1.047 at 60 us was therefore the common mode still settling through the sense chains (0.72 to 0.88 V at that time), not the bias. With the sinks in strong inversion and shorter sense chains the row reads 0.997 to 1.002, with the common mode at 0.898 to 0.904 V at the reading. These two checks were not repeated on the new design.

The fault `tail_widened` (`tests/faults/tail_widened.patch`) triples the tail in the generator, and sign-off's faults check must see `idd` fail. In the run above the patched schematic drew 9.73 uA to 12.59 uA (ff_27), so the row fails by value at 13 of the 15 corners. The sizing report predicts 9.11 to 11.99 uA for the same patch.

### Mismatch samples

`make mc` (`cuplay.blocks.fc_ota.mc_report`) runs the benches of the rows with samples (`op`, `cmrr`, `psrr`) at tt_27 over 500 mismatch samples through `signoff sim`, and again over CI's 30, and writes `doc/fc_ota_mc.rst` with one histogram a figure. Each figure is held to its mismatch row, or to its corner row where it has none, in every sample. A figure that a bench withholds, or a sample whose run is voided, counts as outside and as the worst. The report also compares the first 30 of the 500 with the run of 30, which draws the same seeds. It runs outside CI. Its tests in `tests/test_fc_ota_mc.py` take a small table by hand (sigma and yield), pick the worst in both orders for a max row, a min row and the signed offset, put a sample just past and one on a limit, and fail on missing, repeated, garbled or non-finite figures, a missing sample or seed, a log or `values.csv` that disagrees, and a sign-off exit other than 0 or 1. Sign-off's sigma is the sample standard deviation (n - 1), which a stored three-sample run reproduces.

`make mc` on this commit (23.3 minutes for the 500 on 4 cores, one ngspice thread a run):

| Figure | Row | Limit | Mean | Sigma | Worst (sample = seed) | Yield |
|---|---|---|---|---|---|---|
| `idd_ua` | `idd` (corner row) | at most 10 uA | 9.398 uA | 0.509 uA | 11.01 uA (450) | 436 of 500 (87.2 %), missed |
| `vocm_error_mv` | `vocm_error_mc` | at most 20 mV | 5.21 mV | 3.67 mV | 19.03 mV (110) | 500 of 500 |
| `startup_na` | `startup_off` (corner row) | at most 50 nA | 0.0031 nA | 2.2e-6 nA | 0.0031 nA (228) | 500 of 500 |
| `vos_mv` | `offset_sigma` (stretch) | sigma at most 2 mV | -0.017 mV | 1.846 mV | 5.10 mV (232) | sigma met |
| `cmrr_db` | `cmrr` (stretch) | at least 70 dB | 103.5 dB | 9.4 dB | 87.0 dB (252) | 500 of 500 |
| `psrr_db` | `psrr` (stretch) | at least 60 dB | 95.6 dB | 10.0 dB | 81.0 dB (339) | 500 of 500 |

The first 30 samples agree with the run of 30 in every seed and figure. The 30 read a sigma of 1.987 mV for the offset against 1.846 mV over the 500, and 3.70 against 3.67 mV for the common-mode error, and their worst values (14.66 mV and 10.66 uA) lie below the 500's.

The supply current is the miss. Without mismatch it is 9.37 uA at tt_27 and at most 9.66 uA at ff_27, but mismatch spreads it by 5.4 % (one sigma), so 64 of the 500 samples draw more than 10 uA. Which devices set that spread is not analysed yet. It stands on the pending list as `cuplay:miss:mismatch_idd`, and the locked row `idd_mc` now judges it at ff_27 (see fc_ota). The common-mode error's worst sample is 1 mV inside its limit.

### Common-mode step

`make cm-step` (`cuplay.blocks.fc_ota.cm_step`) runs the `cm_step` bench and the `loop_cm` probe at the 15 corners in plain ngspice (about 5 minutes on 6 cores) and writes `doc/fc_ota_cm_step.rst` with the plot of the step at tt_27 and at the slowest corner. No row judges the step, so it runs outside CI. Its reading is tested in `tests/test_fc_ota_cm_step.py` on `tests/cases/fc_ota_cm_standin.spice`, an ideal common-mode loop with a planted sense network, against hand figures: a two-pole loop at damping 0.5 (16.3 % overshoot, settling times from the analytic response, implied margin beside the probe's), a doublet of 30 us with a 50 % tail (peak 1.5, settling 30 us times ln 50 and ln 500, pole and zero from the phase dip within 4 %), a tail that does not settle inside the run and one just inside and just past the bench's last-third rule (each an `Error` line), a loop that does not follow VCM, and missing or garbled logs and waveforms. The pole and zero come from the dip as one doublet: r - 1/r is twice the tangent of the dip's depth, and the pole and zero lie at the dip's frequency over and times r.

Each sense chain (218 segments, 73 MOhm, 0.32 pF of its own to the substrate) is split at its middle into two sections, bridged by 150 fF on the output side and 100 fF on the sense side. A 10 mV step of VCM moves the outputs' common mode to 3.66 times its final change at tt_27, within 1 % after 19.7 us and 0.1 % after 27.9 us, and the slowest corner (sf_m40) is within 0.1 % after 28.3 us (`make cm-step` on this commit). The loop probe reads 95.9 to 102.0 degrees. As one doublet the pole is at 9.45 kHz and the zero at 47.65 kHz.

Until this commit each chain had one 100 fF bypass. Its step went to 2.31 times the final change at tt_27 and took 35.5 us to 1 % and 53.7 us to 0.1 %, 54.2 us at ss_125, with the probe at 60.6 to 65.0 degrees (`make cm-step` on the commit before). The cause was the sense network, not the loop. An ac run of the sense node over the outputs' common mode at tt_27 (a scratch deck of the bench's circuit, not committed) read 1 at DC, 0.33 at 40 kHz and 0.73 at 1 MHz. At 1 MHz the bypass holds SENSE against the CMFB gate and the chains' last segments, about 74 fF. In the tens of kHz each chain's distributed capacitance draws a current that cancels part of the bypass's, and the loop, fast beside that, holds SENSE at VCM, so the outputs follow VCM over that transfer: a jump to about twice the change, then a decay at the chains' own pace. As one doublet with the same phase dip (-31.9 degrees at 12.6 kHz) the pole was at 7.41 kHz and the zero at 24.17 kHz.

The tail is the chain's own R C (73 MOhm by 0.32 pF, 23 us). A larger bypass makes the jump smaller but the decay longer, and a smaller one the reverse, with less loop gain at high frequency. Splitting each chain into sections, each bridged by its own capacitor, drives the middle of the chain from the output and shortens the decay. The attempts, first on the sense network alone under an ideal loop of 1.6 MHz with a 2.5 MHz pole (scratch runs, not committed), then on the whole schematic at tt_27 with the bench:

| Bypass per chain, output side first | Peak | 1 % (us) | 0.1 % (us) | Probe margin, loop gain crossing | Run |
|---|---|---|---|---|---|
| 100 fF across the chain (before) | 2.31 | 35.5 | 53.7 | 61.1 degrees | schematic |
| 200 fF across the chain | 1.84 | 49.9 | 70.1 | | network |
| 400 fF across the chain | 1.44 | 103.0 | 160.0 | | network |
| 100 fF across, 150 fF from the output to the middle | 2.11 | 36.4 | 45.3 | | network |
| 200 and 200 fF, two sections | 3.06 | 22.7 | 49.1 | | network |
| 100 and 100 fF | 5.22 | 21.3 | 30.1 | | network |
| 200 and 100 fF | 3.24 | 25.8 | 40.5 | 89.8 degrees, 515 kHz | schematic |
| 150 and 100 fF (adopted) | 3.66 | 19.7 | 27.9 | 96.9 degrees, 436 kHz | schematic |
| 200, 100 and 100 fF, three sections | 5.23 | 17.3 | 21.5 | 71.0 degrees, 153 kHz | schematic |

The network alone read 34.2 and 52.1 us for the single 100 fF bypass, against 35.5 and 53.7 on the schematic. Two sections of 150 and 100 fF (`bypass_ff: [150, 100]` in `specs/fc_ota.yaml`, which the sizing, the netlist and the reports take) halve both settling times at every corner. Against the single bypass, `signoff run signoff/fc_ota.toml -v` on this commit gives:

- The ladder in series loads each output with 60 fF instead of 100, so the UGB rose from 3.25 to 3.33 MHz and the slew rate from 2.19 to 2.26 V/us at their worst corners. The gain is unchanged, because the chains keep their 218 segments.
- The loop's gain at high frequency falls with the ladder's (the sense node over the outputs' common mode at 1 MHz, 0.73 and 0.50, scratch ac runs at tt_27). The common-mode loop therefore crosses lower (248 kHz at ss_125 and 421 kHz at ff_m40, against 612 and 767 kHz), and its margin rises from 60.6 to 65.0 degrees to 95.9 to 102.0.
- `powerup` reads 0.999 to 1.001, against 0.997 to 1.002 before (the bench's own step changed too, see Bench run time).
- MiM area: two capacitors of 75 um2 and two of 50 um2 instead of two of 50 um2.

The sections waited one commit for the benches. With the taps' capacitors, ngspice's direct Newton iteration failed at most operating points of the `swing` bench at some corners, and gmin stepping then found them: at ss_27 and fs_27 one run took 526 and 441 s against 78 and 53 s with the single bypass (scratch runs, four at a time on 8 cores), with the figures the same to the digit, and a clean `.ci/run` under `taskset -c 0,1` ran past CI's hour. With every operating point started from the inner nets' values (see Bench run time), `signoff sim signoff/fc_ota.toml swing icmr op --schematic --samples 0` with the sections at ss_27, fs_27, sf_125 and tt_27 took 16 to 28 s a run of `swing` and 17 to 19 s of `icmr`, four at a time on 8 cores. Three sections would settle faster still (21.5 us to 0.1 %), but they leave the loop crossing at 122 to 153 kHz and the peak at 5.2. Whichever is chosen, the tail left is the chains' R C, and a shorter one needs fewer segments, which the gain row does not allow (see Sizing procedure).

At the plan's low crossing supply, `signoff sim signoff/fc_ota.toml powerup step_large --schematic --samples 0 --at vdd=1.62` at the 15 corners on this commit gives at ss_m40, the worst corner of both, a `powerup` ratio of 0.973 and a slew rate of 2.184 V/us, so both hold. With one bypass and the old `powerup` steps the same command read 0.948 and 2.114 V/us, and the review's 1.119 and 1.989 V/us were from the design with the sinks in weak inversion. At that corner the outputs' common mode is within 2 mV of its 0.81 V at the reading, so the ratio's shortfall is the bias still rising at -40 C, not the sense chains.
