# cuplay

cuplay is a Python library of parameterised SKY130 layout primitives, drawn with gdstk, and the analog blocks built from them. Each primitive takes a typed parameter set, refuses a set the kit cannot build before anything is drawn, and writes a GDS layout, a SPICE subcircuit made from the parameters (never extracted from the drawing) and a LEF abstract. The first block will be `fc_ota`, a micropower fully differential folded-cascode OTA.

## Commands

| Command | What it does |
|---|---|
| `make` | creates the virtual environment in `.venv` and builds every view of the sweep under `build/` |
| `make check` | builds the views and checks that every GDS, SPICE and LEF view of every sweep cell is at most 50 KB |
| `make test` | pytest, `make check`, `signoff run signoff/primitives.toml` whole, and `signoff/pending` printed last; fails when a check or sign-off fails |
| `make update-views` | copies the built SPICE and LEF views into `views/`, where they are committed |

`make test` needs the sign-off command `signoff` on the PATH, together with the tools it runs (Magic, Netgen, KLayout, ngspice) and the SKY130 kit under `$PDK_ROOT`. The project cannot be signed off without it. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, and that list holds every part, bench and fault that is not built or not met yet.

The Python packages are gdstk, NumPy, pydantic, PyYAML, klayout and pytest, all from PyPI. Set `PYTHON` to choose the interpreter that makes the virtual environment (`.ci/run` uses Debian's `/usr/bin/python3`).

## Devices

| Device | Use |
|---|---|
| `nfet_01v8`, `pfet_01v8` | every MOS device but the OTA's input pair |
| `pfet_01v8_lvt` | the OTA's input pair |

The generators know these three MOS devices. The list is extended by `pfet_01v8_lvt` because the standard `pfet_01v8` needs about 1 V of source-gate voltage at 1.25 uA at sf and -40 C, which leaves the tail source no headroom with the input common mode at 0.9 V. The low-threshold device needs about 0.6 V there. Both figures are the plan's single-device ngspice runs (cuplay architecture, section Circuit). L and W per finger are held inside the kit's model bins: L from 0.15 um (0.35 um for the lvt device) to 20 um and W from 0.42 um, all on the 5 nm grid. W per finger stops at 12 um with a tap strip and at 24 um with a ring, so that every diffusion lies within 15 um of a tap (rule LU.2).

## Primitives

| Generator | Ports | Parameters |
|---|---|---|
| `transistor` | D G S B | device, W per finger, L, fingers, multiplier (rows), dummies at each row end, ring |
| `diff_pair` | DA DB GA GB S B | device, W per finger, L, fingers per device, pattern (`common_centroid` or `interdigitated`), dummies, ring |
| `guard_ring` | the wrapped cell's ports and the ring's net | kind (`ptap` or `ntap`), the cell it goes around, net |

Fingers share one diffusion. Sources and drains alternate, and every change of device must fall on a source strip, so a pair is drawn as ABBA repeated for common centroid and as AABB repeated (A BBAA ... B for an odd count) for interdigitated. Drains run up in met1 to met2 buses above the row and sources down to a met2 bus below it. Gates join in a poly bar on one side, A above and B below, with a met1 pad at the row end. A dummy gate at a row end has its gate, source and drain tied to the strip it sits against, in li1.

The body is contacted by a tap ring (`ring = ptap` or `ntap`, matching the body) or, with `ring = none`, by a tap strip under every row, since every diffusion must lie within 15 um of a tap. A `guard_ring` cell adds a second ring of its own net around another cell: an n-tap ring in an n-well band around n-channel devices, or a p-tap ring around an n-well.

The sweep in `tests/cases/primitives_sweep.yaml` is the list of cells that sign-off judges.

## Views

Each cell has one file per view (GDS, SPICE, LEF), and each file must be at most 50 KB (51,200 bytes), which `make check` enforces on every view of every sweep cell. The GDS stays small through hierarchy. Each contact and via kind is a cell of one cut, placed as an array. A source or drain strip, with its contacts, li and met1, is drawn once per kind and placed at every strip of that kind, a multi-row transistor places one row cell as a column, and a guard ring places the cell it wraps. Labels and pin shapes are drawn in the top cell only. Sign-off flattens the layout before DRC and LVS, so both judge the same shapes as a flat drawing would. The sweep's largest cell by area, `lvt_w10_l0p5_f10_m4` (40 fingers in four rows), is 7.2 KB of GDS from `make views`, and 254 KB once flattened and written again by KLayout's Python module.
