# namlay

```sh
make all     # venv, every layout and netlist, then signoff run signoff/bpf.toml
make test    # venv, then the pytest suite
```

Both commands do their own set-up on a fresh machine: they make a venv in `.venv` and install namlay into it with its Python dependencies (click, klayout, numpy, sympy, matplotlib, optuna, PyYAML, pytest). The layouts land in `build/gds`.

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
namlay prim pair --w 5.29:1.11 --l 0.13:0.295 --fingers 1 --style apart --open-gate -o build/xpair_ai.gds
namlay prim mos --dev sg13_lv_pmos --w 1.03 --l 0.3 --fingers 4
namlay prim mirror --dev sg13_lv_pmos --ratio 1:2 --style centroid
namlay prim ring --kind ptap --around build/xpair.gds
namlay prim cap --kind cap_cmim --value 50f
namlay prim cap --kind cap_cmim --value 5.72f --exit top
namlay prim mim --side 4.05 --exit top     # one cmim without dummies, both plates on Metal3 pads
```

and from Python:

```python
from namlay import prims
prims.cross_pair(w="2.0u", l="0.13u", dummies=1)
prims.mos(w="1.03u", l="0.3u", fingers=4, dev="sg13_lv_pmos")
```

| primitive | contents | subcircuit ports |
|---|---|---|
| pair | two transistors in one row of shared diffusion (or on two diffusions with `--style apart`), cross-coupled in metal, with a dummy at each end | D1 D2 S B, or D1 D2 G1 S B with `--open-gate` |
| mos | one transistor of any finger count with a dummy at each end, every gate contacted on top | D G S B |
| mirror | reference and output units of two fingers each, in a centroid or interleaved row with dummies | REF OUT VDD (VSS for NMOS) |
| ring | a closed ptap ring, or an ntap ring in NWell, around the top cell of a GDS, tied to its bulk tabs | those of the enclosed cell |
| cap | equal cap_cmim units with a ring of dummies and a shared top-plate route | PLUS MINUS |

`--w` is the width of one finger. The styles take these finger counts:

| primitive | style | fingers |
|---|---|---|
| pair | cross | the same even count on both devices (`--fingers 2`, `--fingers 4`), in a common-centroid row |
| pair | interdig | any count on each device, given as `--fingers N` or `--fingers N1:N2` (M1 : M2), interleaved in groups of two with a lone finger at a row end for an odd count |
| pair | apart | any count on each device, M1's block, then M2's, each on its own diffusion, M2 narrow if its finger is below 1.11 um |
| mos | | `--fingers N` |
| mirror | centroid, interdig | `--ratio M:N` units of two fingers each |

The pair also takes `--w W1:W2` and `--l L1:L2`, and devices of unequal size must use the apart style, where each dummy takes the size of its neighbour. With `--open-gate` the gate of M1 is the port G1 instead of D2, with no Metal2 of its own. The three Metal2 tracks that run over a pair or mirror need a finger of at least 1.11 um, and the two of the mos row (D and S) need 0.70 um. Dummies have gate, source and drain on the bulk, and their Metal1 runs out to the cell edge as a tab, which the ring generator joins to the ring. The row and the ring are drawn with the kit's `nmos`, `pmos`, `ptap1` and `ntap1` PCells, and the routing is our own.

In the apart style M2 can be narrower, down to the kit's 0.15 um, as M4 of the active inductor needs:

```sh
namlay prim pair --w 5.29:0.15 --l 0.13:1.0 --fingers 1 --style apart --open-gate -o build/xpair_narrow.gds
```

Drain and source leave the narrow finger on Metal1 and climb to the tracks over M1, which then lie as low as in a 1.11 um finger, so the climb is at most 0.7 um. Below 0.3 um the kit's PCell draws the finger as a dogbone, with one contact in a 0.3 um head of diffusion at each end. Such a width must be on 10 nm steps, because the PCell leaves the contacts out otherwise, and the pair refuses it. M2's gate is contacted below the row as in every apart pair. M1 must still be at least 1.11 um wide, since it carries the tracks.

The cap joins its active top plates on TopMetal1, and the dummy plates merge into a closed TopMetal1 ring that is tied to the shared Metal5 bottom plate. In the closed array PLUS can only be reached from TopMetal2. With `--exit top` (or bottom, left, right) the middle dummy of that side is left out, or the middle two for an even core, and the PLUS route runs out through the gap on TopMetal1. It ends over a Metal5 island 0.24 um beyond the plate, where a TopVia1, Via4 and Via3 stack brings it down to a 0.62 um Metal3 pad. MINUS gets the same stack down from the plate's corner on the far side. Both pads are labelled on Metal3 (30/25), and the report JSON beside the GDS gives each under `pins` with its layer and box in um. For `ccap6f_top` (bounding box (-0.6, -0.6) to (9.58, 10.76)) they are:

| pin | layer | box (um) |
|---|---|---|
| PLUS | Metal3 | (4.18, 9.82) to (4.80, 10.44), centred on the top edge |
| MINUS | Metal3 | (-0.60, -0.60) to (0.02, 0.02), in the bottom-left corner |

The dummy beside the gap would have its TopVia1 in the route's clearance, so it moves into the gap on its other side and shares it with its neighbour's via, 0.42 um apart. Every dummy still has its own via. The landing adds 1.18 um to the cell on the exit side, outside the 20 um outline that the array is sized to. The route beside the ring and over the plate also adds wiring capacitance, and Magic's extraction of `ccap6f_top` gives 2.14 fF between PLUS and MINUS beside the 5.72 fF unit (0.93 fF for the same array closed). The SPICE twin is the same as for the closed array, because LVS drops the shorted dummies either way. Without `--exit` the cell is drawn exactly as before, with PLUS labelled on TopMetal1 and MINUS on Metal5.

## Signed-off cells

`make layout` builds the cells that the filter will use and a set of sizes that once failed the kit's DRC, and `signoff/bpf.toml` lists them all. Their schematics in `cells/` are written apart from the generators, and a test builds each one with the Makefile's own arguments and compares the twin with it.

| cell | contents |
|---|---|
| xpair | NMOS pair, 2 x 2.0/0.13 um fingers a device, cross style, in a ptap ring |
| pmirror14 | PMOS mirror 1:4, 2.0/0.5 um fingers, centroid, in an ntap ring |
| ccap50f | 50 fF MIM array, four 2.835 um cap_cmim units in a 2 x 2 core with twelve shorted dummies around it, 17.46 x 17.46 um |
| ccap6f_top | 5.72 fF cmim for the P node, one 1.9 um cap_cmim unit with seven shorted dummies, opened at the top with PLUS and MINUS on Metal3, 10.18 x 11.36 um |
| xpair_l135 | NMOS pair, 2 x 2.0/0.135 um, cross, in a ptap ring |
| pmirror62_l545 | PMOS mirror 6:2, 3.31/0.545 um, centroid, two dummies a side, in an ntap ring |
| pmirror44_w3965 | PMOS mirror 4:4, 3.965/0.43 um, interdig, two dummies a side, in an ntap ring |
| xpair31_l675 | NMOS pair of 3 and 1 fingers, 1.5/0.675 um, interdig, in a ptap ring |
| nmirror14_l515 | NMOS mirror 1:4, 2.5/0.515 um, centroid, in a ptap ring |
| pxpair11_l295 | PMOS pair of single fingers, 1.11/0.295 um, interdig, two dummies a side, in an ntap ring |
| xpair_ai | M1 (6.76/0.13 um) and M4 (0.16/1.18 um, narrow) of the active inductor, apart, M1's gate on G1, in a ptap ring |
| nmos_m3 | M3 of the active inductor, one finger of 7.96/0.56 um, in a ptap ring |
| pmos_mp | MP of the active inductor, five fingers of 1.53/0.255 um, in an ntap ring |

signoff runs the kit's DRC without the antenna rules, and runs the density rules only on a cell marked as a finished tile (`density = true`), which none of these is. Neither set of rules has been run on these cells.

## Checks of our own

`namlay check layout FILE.gds ...` groups the transistor fingers into devices by their nets and finds each cross-coupled pair and mirror among them. Every other device that is not a dummy is judged on its own (as `device at (x, y)` in the report), by the same rules. Any of them that lacks a closed guard ring or a dummy at either row end fails the cell. Where a device shares a row with a pair, a missing end dummy is reported once under each of the two. `make check-layout` runs it on the signed-off cells and `ai`. `make layout` runs it on the cells before it draws `ai` from the same generators, and the `ring_deleted` and `ring_metal_cut` faults run `make layout` as their command. A ring counts only where its tap diffusion and the Metal1 over it are both closed around the row and its dummies, and every point of the tap lies within 1.0 um of a contact between the two. A gate partly in NWell, a PMOS gate not wholly under pSD and an NMOS gate touching pSD fail the cell. Where two rings enclose a row, the one its dummies are tied to is judged.

## Faults

| fault | patch | caught by |
|---|---|---|
| ring_deleted | the ring generator draws no tap segments | the layout check inside `make layout` (no closed ptap guard ring) |
| cap_pitch | the space between MIM units falls from 1.64 um to 0.50 um | the kit's DRC on ccap50f (Mim.b) |
| ring_metal_cut | the ring generator leaves out its own Metal1 over the right-hand tap segment | the layout check inside `make layout` (the Metal1 of the ring is not closed) |
| m4_upsized | M4 of both inductors widened from 0.16/1.18 to 40/0.13 um | the s21 bench (f0_band): the centre leaves the band at ss_hot (2.070 GHz) and ff_cold (no passband); at tt it stays in band (2.441 GHz) with S21 at -52 dB |
| cc_open | the coupling capacitor removed from the schematic | the s21 bench (gain), with the loss knob walking to the top of its range: 8.7, 11.6 and 6.5 dB, so the row fails at tt and ff_cold |
| mirror_shrunk | the mirrors into X1 and X2 shrunk from 1:5 and 1:4 to 1:1 | the s21 bench (f0_band): the centre ends under the band at every corner |

The three circuit faults patch the sizing and the schematic, and signoff draws the filter again from the patched schematic (`make bpf`), so its extraction and benches see the fault. m4_upsized and mirror_shrunk are caught on the extracted layout. cc_open cannot be judged there, because the gain row already fails on the healthy extracted filter, and it stays in `signoff/pending`. The margins below are those of the schematic. The circuit-fault patches are written from the committed sizing by `python tests/faults/circuit_faults.py write`, and `check` calibrates each patched copy at the three corners, with the whole calibration free (the loss knob included), and prints the margins that the patch headers quote.

## The filter schematic and the gain study

`cells/bpf.spice` is the filter: two active inductors, an input transconductor at X1 and an output stage at X2, with degenerated and filtered PMOS mirrors for the control currents. The mirror of IB1, the frequency control, has outputs MP_1 and MP_2 into X1 and X2 and feeds MI's bias. The mirror of IB2, the loss knob, has outputs MQ_1 and MQ_2 into P1 and P2, each with its gate driven from the other P node through a cmim. The 50 fF array `ccap50f` joins two taps, each a series cmim from a P node. The schematic is generated from `specs/bpf_sizing.toml` by `namlay/size/filter.py` (`python -m namlay.size.filter` writes `cells/bpf.spice`, `cells/ai.spice` and `benches/zin_reference.spi`, and a test checks that the committed files agree). Every transistor whose gate or drain is a signal node (M1, M3, M4, MP, MQ, MI and MO) runs in the kit's RF model (`rfmode=1`), which has the NQS channel charge that the 2.44 GHz band needs. The mirror references, MB and MPB run in the default model.

```sh
namlay sim bpf --corners tt,ss_hot,ff_cold --plot build/s21.png
namlay sim bpf --quasi-static --corners tt    # every device in the default model, for comparison
namlay sim bpf --wiring specs/bpf_wiring.toml  # with the wiring capacitance of the layout in
namlay sim knob --candidate a --ib2-ua 6,10,14,20 --wiring specs/bpf_wiring.toml   # the loss knob held at each IB2
namlay sim knob --candidate c --sizing specs/probes/knob_paired.toml              # the paired control, no knob
namlay sim mismatch --samples 10 --wiring specs/bpf_wiring.toml                   # seeds 1 to 10, X1 and X2 peaks
```

`namlay sim bpf` calibrates the schematic at each corner as the benches do, then measures f0, gain, bandwidth, NF, supply current, the ring ratio of a kick from power-up, g_m4 / g_m3, the V_D window and the headroom of M1, M3, MP, MQ, MI and MO. `--wiring` adds the per-net capacitances of `specs/bpf_wiring.toml` (to VSS and between nets, from the extracted `ai`) to the schematic it simulates, and `--wiring-scale` scales them; the committed cell carries none of them. It prints one row a corner, the branch currents with their growth over tt, and a progress line to stderr as each step ends. Each corner runs on a worker of its own, one ngspice thread each.

`namlay sim knob` is the loss-knob study (design review R23, R24): candidate a holds IB2 at each value of `--ib2-ua` on a split sizing, b steps V_D across its window and c runs without a knob, both on a paired sizing. Each point is re-centred by IB1, and each candidate is run again with the coupling array opened (the cc_open patch on a scratch copy) with the knob at its top. `namlay sim mismatch` calibrates each mismatch sample on its own and prints its gain, f0, IB1, IB2, supply and the peak of V(X1) and V(X2). [doc/gain_study.rst](doc/gain_study.rst) records both, with the choice of the knob.

| module | contents |
|---|---|
| `namlay.sim.ngspice` | batch ngspice runs at the corners of the specification, one run folder and one thread each, figures read from "name = number" lines |
| `namlay.sim.measure` | centre, gain (the dip of a split passband), bandwidth, group delay, NF from the input noise density, ring ratio |
| `namlay.size.model` | equations (1) to (4) of the letter and our nodal analysis of the inductor in sympy |
| `namlay.size.admittance` | the admittance at X and P of each candidate at 2.44 GHz and the current it needs, each entry checked with ngspice |
| `namlay.size.study` | the study's calibration, noise and kick runs |

The findings, the tables per corner and the record of the gain row are in [doc/gain_study.rst](doc/gain_study.rst). The committed topology is attempt 3 of 3, with the sizes that `namlay size ai` chose (section "Sizing" below). On the schematic without wiring it gives 14.7, 14.3 and 13.3 dB at tt, ss_hot and ff_cold with 296, 343 and 256 uA. With the wiring of the extracted `ai` it gives 11.1, 12.7 and 8.9 dB with 387, 474 and 322 uA, so the gain row is out of reach with that wiring, and the `bpf` floorplan has to cut it. Attempts 1 and 2 are recorded there too.

`python -m namlay.size.search` is the random search of attempt 2 (seed 20261224, fixed trial counts).

## Sizing

```sh
namlay size ai --spec specs/wur_2g45.yaml --trials 200 --seed 7 --workers 6
namlay size ai --trials 2 --corners ss_hot --finalists 0 --out build/size_short   # a short look
```

`namlay size ai` is the sizing search of attempt 3 (`namlay/size/optimize.py`). `specs/wur_2g45.yaml` holds the table as the optimiser reads it: each binding row with its limit, which a test holds equal to the locked limits, and the design margin beside it (gain at least 12 dB, supply at most 475 uA), the headroom of 50 mV on M1, M3, MP, MQ, MI and MO at tt, ss_hot, ff_cold, ss at -40 C and ff at 85 C, the latch bound of M4, the finalists' checks and the space of widths, lengths, resistors, cmim sides and mirror units that Optuna's TPE sampler varies. The search starts from a first sizing of the sympy model (M1 at the width of the most node Q and the cmim at P that places the odd mode on 2.44 GHz), printed beside the .ac peak of V(X1), and from the sizing of the loss-knob study (`specs/bpf_sizing_knob.toml`).

Each trial writes the filter with the wiring of `specs/bpf_wiring.toml` in and runs the benches' calibration at ss_hot, then at tt and ff_cold only if ss_hot holds, and at the two crossings only if all three hold. It minimises NF at the worst corner, subject to f0 in the band, the gain and supply with their margins, NF within its row, a positive group delay, the headroom and M4's triode current at V_GS = VDD - 0.1 V under half the surplus current at its X node. A corner that did not run counts as broken. Trials are asked six at a time and told in order, so a seed gives the same trials at any `--workers`, each worker with its own run folder and every ngspice run on one thread. A progress line is printed for each corner and trial.

The best three trials (those that hold, by NF, then the rest by their summed violation) run the kick bench at the three corners, 10 mismatch samples at tt with the X1 and X2 resonance of each, and the coupling array opened at the three corners with the calibration and loss knob free. A finalist whose opened filter gives more than 8 dB at a corner, or that rings, is refused, and the first that is not is written to `chosen.toml`. The run writes `trials.csv` (every trial, its values, the figures of each corner it reached, the constraints it broke and the corners it did not reach), `trials.json`, `trials.png` (the summed constraint violation of each trial, and gain against supply at ss_hot) and `finalists.txt` in `--out` (default `build/size`). `namlay size table --trials build/size/trials.json` writes the tables and the plot of a finished run again. The run of record and the sizing it chose are in [doc/gain_study.rst](doc/gain_study.rst), section "Sizing search".

## Benches

`namlay cell bpf` draws the whole filter from `cells/bpf.spice`: every instance becomes a primitive, the parts stand in three rows around two routing channels, and the two inductors are mirror images about the coupling array (`make layout` runs it into `build/gds/bpf.gds`). [doc/bpf.rst](doc/bpf.rst) describes the floorplan, the ports, the routing, the wiring report and the figures on the extracted netlist. `make extract` writes the extracted netlist (`signoff extract`) to `build/extracted/bpf.spice`, and then

```sh
namlay size wiring                  # rewrite specs/bpf_wiring.toml from the extraction, net pair by net pair
namlay bench wiring --csv doc/bpf_wiring.csv   # each net's wiring and its cost in centre and gain at tt
namlay bench point                  # the typical point on the extraction, the corner points on the schematic
```

`cells/ai.spice` is one active inductor with the mirror output that feeds X (ports X P VD G VDD VSS), generated from the same sizing as the filter. `namlay cell ai` draws its layout from the primitives (`make layout` runs it), and [doc/ai.rst](doc/ai.rst) describes the floorplan, the routing and the figures on the extracted netlist. `tests/test_ai.py` holds the tuning-law test (slope of f0 against the control current) and a test that M1 and M3 of `ai` have a V_D window at five corners; both fail on the committed sizing and are strict xfails (see `signoff/pending`). `tests/test_dc_state.py` holds the filter in the second DC state of the inductors (P at 1.1 V, X at 0.25 V) at each corner, releases it in a transient and checks that it ends at its operating point.

`signoff/bpf.toml` runs seven benches on the filter at tt, ss_hot and ff_cold, and s21 and kick on 10 mismatch samples. [doc/filter.rst](doc/filter.rst) describes each bench, the calibration and the typical point.

```sh
namlay bench s21 --corner tt        # calibrate the committed schematic, then print the s21 figures
namlay bench noise --corner ss_hot  # likewise kick and compress
namlay bench point                  # recalibrate: specs/bpf_point.spi from the extracted tt, specs/bpf_corners.toml from the schematic
```

Without `--corner`, a bench runs as a signoff command, from signoff's header and netlist. It prints each figure as `name = number` on stdout and the progress of the calibration on stderr.

| bench | kind | figures |
|---|---|---|
| s21 | command, `namlay bench s21` | f0_ghz, gain_db, bw_mhz, ripple_db, spur_db, idd_ua and the calibrated point |
| noise | command, `namlay bench noise` | nf_db |
| kick | command, `namlay bench kick` | ring_ratio |
| compress | command, `namlay bench compress` | vin_1db_mv |
| startup | deck `benches/startup.sp`, post `namlay bench post startup` | settle_ns, started, with VD applied before the control currents |
| startup_late_vd | deck `benches/startup_late_vd.sp`, post `namlay bench post startup_late_vd` | settle_ns, started, with VD applied after the control currents |
| mc | deck `benches/mc.sp`, post `namlay bench post mc` | f0_ghz at the committed typical point |
| zin | command on the cell `ai`, `namlay bench zin` (deck `benches/zin.sp`) | vd_v, the corner's V_D from `specs/bpf_corners.toml`, then f0, q, l_nh and f_ind_max of Zin at X at 10, 25 and 45 uA (suffixes _low, _mid, _high) |

The calibration (`namlay/bench/calibrate.py`, settings in `specs/bpf_calibration.toml`) sets V_D at the middle of its headroom window: it walks up a grid of 23 steps from 0.55 to 1.10 V, stops at the first step whose first resonator shows a negative node conductance, and takes the first run of steps in which M1 and M3 of both inductors keep 50 mV of V_DS - V_DSsat. With V_D held it steps the loss knob IB2 up from 6 to 14 uA until S21 at the centre reaches 14 dB, stopping before a step that shows a negative conductance, and then sweeps IB1 and halves the step that brackets 2.44 GHz. Three rounds run with fixed counts, each ending on the centre placement, and the final point is checked for the headroom, for a centre within 10 MHz of 2.44 GHz and for a gain no more than 2 dB under the knob's target; a miss is printed as `calibration_met = 0` with its reason on stderr. The headroom is read from PSP's vdss of M1 and M3, which the bench finds in whatever netlist it includes by their model and nets (M1 between P and VSS, M3 between X and P with its gate on VD), so the calibration runs on the schematic and on the extracted netlist alike. `tests/test_calibration.py` runs it on made-up readings, on a resonator whose conductance crosses zero (as V_D or as the knob rises), on a knob that moves f0 and on a passive network with two humps.

## Tests and CI

`make test` runs pytest. `.ci/run` installs what it needs, builds every layout, extracts `bpf` (`make extract`), runs the tests, runs `signoff run signoff/bpf.toml` and prints `signoff/pending`.

The P8 race of the kit's PCell loader (see the design review) has a patch of its own, `tests/faults/tmpdir_shared.patch`, which removes the private temp folder of each generator run. `tests/test_tmpdir.py` applies it to a copy of the tree and expects its own test to fail there. It is not a signoff fault, because what it breaks is seen only by that test.
