# namlay

```sh
make all     # venv, every layout and netlist, then signoff run signoff/bpf.toml
make test    # venv, then the pytest suite
```

Both commands do their own set-up on a fresh machine: they make a venv in `.venv` and install namlay into it with its Python dependencies (click, klayout, pytest). The layouts land in `build/gds`.

namlay designs a current-tuned 2.4 GHz band-pass front end for a wake-up receiver on IHP SG13G2, with no spiral inductors. The filter rebuilds the cross-coupled active inductor of "Wide tunable CMOS active inductor" (Reja, Filanovsky and Moez), section "Tunable active inductor", as two inductors joined by a 50 fF capacitor. The plan is in the architecture notes that the project was started from, and the findings against it are in [doc/design_review.rst](doc/design_review.rst).

## What it needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` |
| KLayout (`klayout` binary) | runs the primitive generators under `klayout -zz -r` with the kit's SG13_dev PCells |
| Magic, Netgen, ngspice | called by `signoff` for extraction, LVS and simulation, and by the tests |
| IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2` | PCells, DRC deck and models |
| Python 3.11 | the package and its venv |

## Primitives

Every primitive writes one GDS cell and a SPICE subcircuit of the same name beside it.

```sh
namlay prim pair --dev sg13_lv_nmos --w 2.0 --l 0.13 --style cross --dummies 1 -o build/xpair.gds
namlay prim mirror --dev sg13_lv_pmos --ratio 1:2 --style centroid
namlay prim ring --kind ptap --around build/xpair.gds
namlay prim cap --kind cap_cmim --value 50f
```

and from Python:

```python
from namlay import prims
prims.cross_pair(w="2.0u", l="0.13u", dummies=1)
```

| primitive | contents | subcircuit ports |
|---|---|---|
| pair | two transistors in one row of shared diffusion, cross-coupled in metal, with a dummy at each end | D1 D2 S B |
| mirror | reference and output units of two fingers each, in a centroid or interleaved row with dummies | REF OUT VDD (VSS for NMOS) |
| ring | a closed ptap ring, or an ntap ring in NWell, around the top cell of a GDS, tied to its bulk tabs | those of the enclosed cell |
| cap | equal cap_cmim units with a ring of dummies and a shared top-plate route | PLUS MINUS |

`--w` is the width of one finger. A pair device has `--fingers` fingers (two by default), and a mirror unit is two fingers. The three Metal2 tracks that run over the row need a finger of at least 1.11 um. Dummies have gate, source and drain on the bulk, and their Metal1 runs out to the cell edge as a tab, which the ring generator joins to the ring. The row and the ring are drawn with the kit's `nmos`, `pmos`, `ptap1` and `ntap1` PCells, and the routing is our own.

## Signed-off cells

`make layout` builds the cells that the filter will use, and `signoff/bpf.toml` lists them. Their schematics in `cells/` are written apart from the generators.

| cell | contents |
|---|---|
| xpair | NMOS pair, 2 x 2.0/0.13 um fingers a device, cross style, in a ptap ring |
| pmirror14 | PMOS mirror 1:4, 2.0/0.5 um fingers, centroid, in an ntap ring |
| ccap50f | 50 fF MIM array, four 2.835 um cap_cmim units in a 2 x 2 core with twelve shorted dummies around it, 17.46 x 17.46 um |

## Checks of our own

`namlay check layout FILE.gds ...` finds each pair and mirror by its devices and fails any that lacks a closed guard ring or a dummy at either row end. `make check-layout` runs it on the signed-off cells, and `signoff` runs it as the command of the `ring_deleted` fault. The ring is judged on its tap diffusion, so a cut in the ring's Metal1 alone is not caught.

## Faults

| fault | patch | caught by |
|---|---|---|
| ring_deleted | the ring generator draws no tap segments | `make check-layout` (no closed ptap guard ring) |
| cap_pitch | the space between MIM units falls from 1.64 um to 0.50 um | the kit's DRC on ccap50f (Mim.b) |

## Tests and CI

`make test` runs pytest. `.ci/run` installs what it needs, builds every layout, runs the tests, runs `signoff run signoff/bpf.toml` and prints `signoff/pending`.
