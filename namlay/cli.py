import sys
from pathlib import Path

import click

from namlay.errors import NamlayError
from namlay.prims import CAP_EXITS
from namlay.prims.mim import SINGLE_EXITS


def _report(result):
    click.echo(f"wrote {result.gds} and {result.spice} (cell {result.cell})")


@click.group()
@click.version_option(package_name="namlay")
def main():
    """Active-inductor band-pass front end for IHP SG13G2."""


@main.group()
def prim():
    """Layout primitives, each a GDS cell with its SPICE subcircuit."""


@prim.command("pair")
@click.option("--dev", default="sg13_lv_nmos", show_default=True, help="kit device")
@click.option("--w", "width", default="2.0", show_default=True,
              help="finger width in um, or W1:W2 for M1 and M2 (unequal sizes need --style apart)")
@click.option("--l", "length", default="0.13", show_default=True,
              help="gate length in um, or L1:L2 for M1 and M2 (unequal sizes need --style apart)")
@click.option("--fingers", default="2", show_default=True,
              help="fingers per device, or N1:N2 for M1 and M2 (interdig and apart take any counts, cross equal even ones)")
@click.option("--style", type=click.Choice(["cross", "interdig", "apart"]), default="cross", show_default=True,
              help="cross: common centroid; interdig: interleaved; apart: each device on its own diffusion")
@click.option("--open-gate", is_flag=True, help="M1's gate is the port G1 instead of D2")
@click.option("--dummies", default=1, show_default=True, help="dummy fingers at each row end")
@click.option("-o", "--out", default="build/xpair.gds", show_default=True)
@click.option("--name", default=None, help="cell name (default: the file's stem)")
def prim_pair(dev, width, length, fingers, style, open_gate, dummies, out, name):
    """Cross-coupled pair: M1 drains D1 with gate D2 (or G1), M2 drains D2 with gate D1."""
    from namlay import prims
    _report(prims.cross_pair(w=width, l=length, dummies=dummies, fingers=fingers, style=style,
                             dev=dev, out=out, cell=name, open_gate=open_gate))


@prim.command("mos")
@click.option("--dev", default="sg13_lv_nmos", show_default=True, help="kit device")
@click.option("--w", "width", default="2.0", show_default=True, help="finger width in um, at least 0.70")
@click.option("--l", "length", default="0.13", show_default=True, help="gate length in um")
@click.option("--fingers", default="1", show_default=True, help="number of fingers")
@click.option("--dummies", default=1, show_default=True, help="dummy fingers at each row end")
@click.option("-o", "--out", default="build/mos.gds", show_default=True)
@click.option("--name", default=None, help="cell name (default: the file's stem)")
def prim_mos(dev, width, length, fingers, dummies, out, name):
    """Single transistor with drain D, gate G, source S and bulk B, dummies at both ends."""
    from namlay import prims
    _report(prims.mos(w=width, l=length, fingers=fingers, dummies=dummies, dev=dev, out=out, cell=name))


@prim.command("mirror")
@click.option("--dev", default="sg13_lv_pmos", show_default=True, help="kit device")
@click.option("--ratio", "ratio_text", default="1:4", show_default=True, help="reference to output, M:N units")
@click.option("--w", "width", default="2.0", show_default=True, help="finger width in um (two fingers a unit)")
@click.option("--l", "length", default="0.5", show_default=True, help="gate length in um")
@click.option("--style", type=click.Choice(["centroid", "interdig"]), default="centroid", show_default=True)
@click.option("--dummies", default=1, show_default=True, help="dummy fingers at each row end")
@click.option("-o", "--out", default=None, help="output GDS (default: build/mirror_MtoN.gds)")
@click.option("--name", default=None, help="cell name (default: the file's stem)")
def prim_mirror(dev, ratio_text, width, length, style, dummies, out, name):
    """Current mirror, REF diode-connected, sources and wells on the supply."""
    from namlay import prims
    _report(prims.mirror(ratio_text, w=width, l=length, dummies=dummies, style=style, dev=dev, out=out, cell=name))


@prim.command("ring")
@click.option("--kind", type=click.Choice(["ptap", "ntap"]), required=True)
@click.option("--around", required=True, help="GDS of the cell to enclose")
@click.option("-o", "--out", default=None, help="output GDS (default: STEM_ring.gds beside the input)")
@click.option("--name", default=None, help="cell name (default: the file's stem)")
@click.option("--width", default="1.0", show_default=True, help="ring width in um")
def prim_ring(kind, around, out, name, width):
    """Closed tap ring around the top cell of a GDS, tied to the cell's bulk tabs."""
    from namlay import prims
    _report(prims.ring(kind=kind, around=around, out=out, cell=name, width=width))


@prim.command("cap")
@click.option("--kind", type=click.Choice(["cap_cmim"]), default="cap_cmim", show_default=True)
@click.option("--value", default="50f", show_default=True, help="capacitance, e.g. 50f")
@click.option("--exit", "exit_side", type=click.Choice(CAP_EXITS), default="none",
              show_default=True, help="open the dummy ring on this side and land PLUS and MINUS on Metal3")
@click.option("-o", "--out", default=None, help="output GDS (default: build/cap_VALUE.gds)")
@click.option("--name", default=None, help="cell name (default: the file's stem)")
def prim_cap(kind, value, exit_side, out, name):
    """Array of equal MIM units with a ring of dummies."""
    from namlay import prims
    _report(prims.cap(kind=kind, value=value, out=out, cell=name, exit_side=exit_side))


@prim.command("mim")
@click.option("--side", required=True, help="side of the square MIM in um, 1.145 to 20")
@click.option("--exit", "exit_side", type=click.Choice(SINGLE_EXITS), default="bottom", show_default=True,
              help="side from which a Metal3 route reaches both pads")
@click.option("-o", "--out", default=None, help="output GDS (default: build/cmim_SIDE.gds)")
@click.option("--name", default=None, help="cell name (default: the file's stem)")
def prim_mim(side, exit_side, out, name):
    """One cap_cmim without dummies, PLUS and MINUS on Metal3 pads."""
    from namlay import prims
    _report(prims.mim_single(side, exit_side=exit_side, out=out, cell=name))


@main.group()
def cell():
    """Cells drawn from the primitives."""


@cell.command("ai")
@click.option("-o", "--out", default="build/gds/ai.gds", show_default=True, help="output GDS; its parts go beside it")
@click.option("--sizing", "sizing_path", default=None, help="sizing TOML (default: specs/bpf_sizing.toml)")
@click.option("--picture", "png", default=None, help="also write a PNG of the layout here")
def cell_ai(out, sizing_path, png):
    """The active inductor: its primitives in a row, routed over a channel, ports labelled."""
    from namlay import cells
    from namlay.size import filter as bpf
    cells.build_ai(out, sizing_path or bpf.SIZING, log=lambda text: click.echo(text, err=True))
    click.echo(f"wrote {out}")
    if png:
        cells.picture(out, png)
        click.echo(f"wrote {png}")


@cell.command("bpf")
@click.option("-o", "--out", default="build/gds/bpf.gds", show_default=True, help="output GDS; its parts go beside it")
@click.option("--schematic", "cell_path", default=None, help="SPICE of the filter (default: cells/bpf.spice)")
@click.option("--picture", "png", default=None, help="also write a PNG of the layout here")
def cell_bpf(out, cell_path, png):
    """The filter: every instance of its schematic as a primitive, in three rows around two channels."""
    from namlay import cells
    cells.build_bpf(out, cell_path or cells.BPF_CELL, log=lambda text: click.echo(text, err=True))
    click.echo(f"wrote {out}")
    if png:
        cells.picture(out, png, 1200, 1200)
        click.echo(f"wrote {png}")


@main.group()
def check():
    """The project's own layout checks."""


@check.command("layout")
@click.argument("gds", nargs=-1, required=True)
def check_layout(gds):
    """Every pair and mirror has a closed guard ring and dummies at both row ends."""
    from namlay.checks import layout
    failed = False
    for path in gds:
        report = layout.check_file(path)
        click.echo(report.text())
        failed |= not report.passed
    if failed:
        raise NamlayError("layout check failed")


@main.group()
def sim():
    """Simulation runs on the schematic."""


@sim.command("bpf")
@click.option("--corners", default="tt,ss_hot,ff_cold", show_default=True,
              help="comma-separated corners of the specification, or the crossings ss_cold and ff_hot")
@click.option("--sizing", default=None, help="sizing file (default: specs/bpf_sizing.toml)")
@click.option("--workers", default=None, type=int, help="parallel corners (default: one a corner, up to the cores)")
@click.option("--no-figures", is_flag=True, help="calibrate only, without the noise and kick runs")
@click.option("--plot", "plot_path", default=None, help="write the calibrated S21 of every corner to this PNG")
@click.option("--quasi-static", is_flag=True, help="run every device in the kit's default quasi-static model")
@click.option("--wiring", "wiring_path", default=None,
              help="add the wiring capacitors of this file (specs/bpf_wiring.toml) to the schematic")
@click.option("--wiring-scale", default=1.0, show_default=True, type=float,
              help="scale the wiring capacitors by this factor")
def sim_bpf(corners, sizing, workers, no_figures, plot_path, quasi_static, wiring_path, wiring_scale):
    """Calibrate the filter schematic at each corner and print its figures."""
    from namlay.sim import ngspice
    from namlay.size import filter as bpf
    from namlay.size import study
    names = [name.strip() for name in corners.split(",") if name.strip()]
    if not names:
        raise NamlayError("--corners names no corner")
    for name in names:
        ngspice.corner(name)
    chosen = bpf.load(sizing) if sizing else bpf.load()
    if quasi_static:
        chosen = chosen.but(rfmode=0)
    from namlay.size import wiring
    extra = wiring.lines(wiring.load(wiring_path), wiring_scale) if wiring_path else []
    click.echo(f"calibrating {len(names)} corner(s) on the schematic"
               + (f" with {wiring_scale:g} times the wiring of {wiring_path}" if extra else ""), err=True)
    results = study.run(chosen, names, workers=workers, figures=not no_figures, wiring=extra)
    click.echo(study.table(results))
    click.echo("\nbranch currents in uA, with the growth over tt")
    click.echo(study.currents_table(results))
    if plot_path:
        study.plot(results, plot_path)
        click.echo(f"wrote {plot_path}")


@sim.command("knob")
@click.option("--candidate", required=True, type=click.Choice(["a", "b", "c"]),
              help="a: IB2 on the MQ feeds held at each --ib2-ua (split sizing); b: V_D at each step of its "
                   "window; c: no knob (b and c need a paired sizing, such as specs/probes/knob_paired.toml)")
@click.option("--corners", default="tt,ss_hot,ff_cold", show_default=True, help="comma-separated corners")
@click.option("--sizing", default=None, help="sizing file (default: specs/bpf_sizing.toml)")
@click.option("--ib2-ua", "ib2_text", default="", help="candidate a: comma-separated values of IB2 in uA")
@click.option("--wiring", "wiring_path", default=None, help="add the wiring capacitors of this file")
@click.option("--wiring-scale", default=1.0, show_default=True, type=float, help="scale the wiring by this factor")
@click.option("--workers", default=None, type=int, help="parallel calibrations (default: the cores, up to 8)")
def sim_knob(candidate, corners, sizing, ib2_text, wiring_path, wiring_scale, workers):
    """The loss-knob study: each candidate knob at each corner, f0 re-placed at every point, and the
    coupling capacitor opened with the knob at its top (design review R23, R24)."""
    from namlay.sim import ngspice
    from namlay.size import filter as bpf
    from namlay.size import knob, wiring
    names = [name.strip() for name in corners.split(",") if name.strip()]
    if not names:
        raise NamlayError("--corners names no corner")
    for name in names:
        ngspice.corner(name)
    try:
        knobs = [float(value) * 1e-6 for value in ib2_text.split(",") if value.strip()]
    except ValueError:
        raise NamlayError(f"--ib2-ua is not a list of numbers: {ib2_text!r}") from None
    if any(value <= 0 for value in knobs):
        raise NamlayError(f"--ib2-ua values must be positive: {ib2_text!r}")
    chosen = bpf.load(sizing) if sizing else bpf.load()
    extra = wiring.lines(wiring.load(wiring_path), wiring_scale) if wiring_path else []
    click.echo(f"knob candidate {candidate} at {', '.join(names)}"
               + (f" with {wiring_scale:g} times the wiring of {wiring_path}" if extra else ""), err=True)
    rows = knob.run(candidate, chosen, names, knobs, extra, workers)
    click.echo(knob.table(rows))


@sim.command("mismatch")
@click.option("--samples", default=10, show_default=True, type=int, help="mismatch samples, seeds 1 to N")
@click.option("--corner", default="tt", show_default=True, help="corner of the samples")
@click.option("--sizing", default=None, help="sizing file (default: specs/bpf_sizing.toml)")
@click.option("--wiring", "wiring_path", default=None, help="add the wiring capacitors of this file")
@click.option("--wiring-scale", default=1.0, show_default=True, type=float, help="scale the wiring by this factor")
@click.option("--workers", default=None, type=int, help="parallel samples (default: the cores, up to 8)")
def sim_mismatch(samples, corner, sizing, wiring_path, wiring_scale, workers):
    """Mismatch samples of the filter, each calibrated on its own, with the peak frequency of
    V(X1) and V(X2) for the input (design review R25)."""
    from namlay.sim import ngspice
    from namlay.size import filter as bpf
    from namlay.size import knob, wiring
    if samples < 1:
        raise NamlayError(f"--samples must be at least 1, got {samples}")
    ngspice.corner(corner)
    chosen = bpf.load(sizing) if sizing else bpf.load()
    extra = wiring.lines(wiring.load(wiring_path), wiring_scale) if wiring_path else []
    click.echo(f"{samples} mismatch samples at {corner}"
               + (f" with {wiring_scale:g} times the wiring of {wiring_path}" if extra else ""), err=True)
    click.echo(knob.sample_table(knob.mismatch(chosen, range(1, samples + 1), corner, extra, workers)))


@main.group()
def size():
    """Sizing of the filter."""


@size.command("ai")
@click.option("--spec", "spec_path", default="specs/wur_2g45.yaml", show_default=True,
              help="the table as the optimiser reads it")
@click.option("--trials", default=200, show_default=True, type=int, help="trials of the search")
@click.option("--seed", default=7, show_default=True, type=int, help="seed of the TPE sampler")
@click.option("--workers", default=2, show_default=True, type=int,
              help="trials run side by side, one run folder and one ngspice thread each; a seed repeats "
                   "a run exactly with the same count")
@click.option("--out", default="build/size", show_default=True, help="folder for the tables, plot and chosen sizing")
@click.option("--corners", default=None, help="comma-separated corners in place of the spec's (crossings dropped)")
@click.option("--no-first", is_flag=True, help="start without the model's first sizing")
@click.option("--finalists", "finalist_count", default=None, type=int, help="finalists to judge (default: the spec's)")
def size_ai(spec_path, trials, seed, workers, out, corners, no_first, finalist_count):
    """Optuna on the attempt-3 filter with the wiring in, then the finalists' kick, mismatch and
    cc_open runs."""
    from namlay.size import optimize
    spec = optimize.load_spec(spec_path)
    if finalist_count is not None:
        if finalist_count < 0:
            raise NamlayError(f"--finalists must not be negative, got {finalist_count}")
        spec = spec.but(finalists=finalist_count)
    if corners:
        from namlay.sim import ngspice
        names = tuple(name.strip() for name in corners.split(",") if name.strip())
        if not names:
            raise NamlayError("--corners names no corner")
        for name in names:
            ngspice.corner(name)
        spec = spec.but(corners=names, crossings=(),
                        headroom_corners=tuple(name for name in spec.headroom_corners if name in names))
    folder = Path(out)
    click.echo(f"{trials} trials at {', '.join(spec.corners)} (crossings {', '.join(spec.crossings) or 'none'}), "
               f"seed {seed}, {workers} workers, wiring {spec.wiring}", err=True)
    trials_run = optimize.search(spec, trials, seed, workers, folder / "runs", first=not no_first)
    table = optimize.write_table(spec, trials_run, folder / "trials.csv")
    optimize.write_json(spec, trials_run, folder / "trials.json")
    click.echo(f"wrote {table} and {folder / 'trials.json'}")
    click.echo(optimize.corner_table(spec, optimize.ranked(trials_run)[:10]))
    optimize.plot(spec, trials_run, folder / "trials.png")
    click.echo(f"wrote {folder / 'trials.png'}")

    if spec.finalists < 1:
        return
    found = optimize.finalists(spec, trials_run, workers, folder / "runs")
    report = optimize.finalist_report(spec, found)
    (folder / "finalists.txt").write_text(report + "\n")
    click.echo(report)
    chosen = optimize.choose(spec, found)
    if chosen is None:
        click.echo("every finalist is refused, so no sizing is chosen")
        return
    path = folder / "chosen.toml"
    path.write_text(optimize.sizing_text(chosen.trial.sizing, f"trial {chosen.trial.number} of namlay size ai "
                                         f"--spec {spec_path} --trials {trials} --seed {seed} --workers {workers}"))
    click.echo(f"chosen: trial {chosen.trial.number}, wrote {path}")


@size.command("table")
@click.option("--spec", "spec_path", default="specs/wur_2g45.yaml", show_default=True, help="the spec of the run")
@click.option("--trials", "trials_path", default="build/size/trials.json", show_default=True,
              help="trials.json of a run of namlay size ai")
@click.option("--out", default=None, help="folder for the table and plot (default: beside trials.json)")
def size_table(spec_path, trials_path, out):
    """Write the trial table, the per-corner table and the plot of a finished run again."""
    from namlay.size import optimize
    spec = optimize.load_spec(spec_path)
    trials_run = optimize.load_trials(spec, trials_path)
    folder = Path(out) if out else Path(trials_path).parent
    click.echo(f"wrote {optimize.write_table(spec, trials_run, folder / 'trials.csv')}")
    click.echo(optimize.corner_table(spec, optimize.ranked(trials_run)[:10]))
    optimize.plot(spec, trials_run, folder / "trials.png")
    click.echo(f"wrote {folder / 'trials.png'}")


@size.command("wiring")
@click.option("--from", "source", default="build/extracted/bpf.spice", show_default=True,
              help="netlist of bpf as `signoff extract signoff/bpf.toml bpf` writes it")
@click.option("-o", "--out", default="specs/bpf_wiring.toml", show_default=True, help="wiring file to write")
def size_wiring(source, out):
    """Rewrite the sizing's wiring file from the extracted filter, net pair by net pair."""
    from namlay.prims.runner import write_text_atomic
    from namlay.size import wiring
    caps, unnamed = wiring.from_extraction(source)
    write_text_atomic(out, wiring.text(caps, source, unnamed))
    totals = wiring.totals(caps)
    for net in ("X1", "X2", "P1", "P2", "T1", "T2", "IN", "OUT", "QG1", "QG2"):
        click.echo(f"{net:4s} {totals.get(net, 0.0):6.2f} fF")
    click.echo(f"wrote {out} ({len(caps)} pairs, {unnamed:.2f} fF on unnamed pieces left out)")


@main.group()
def bench():
    """The filter's benches: calibration, then one kind of figure, printed as "name = number"."""


def _filter_bench(corner):
    from namlay.bench import bpf as benches
    from namlay.sim import ngspice

    def log(text):
        click.echo(f"  {text}", err=True)

    if corner:
        return benches.FilterBench(corner=ngspice.corner(corner), log=log)
    return benches.FilterBench.from_signoff(log=log)


def _calibrated(corner):
    from namlay.bench import bpf as benches
    filter_bench = _filter_bench(corner)
    calibrated = filter_bench.calibrate()
    click.echo(f"calibrated in {calibrated.outcome.runs} runs"
               + (f": {calibrated.outcome.problem}" if calibrated.outcome.problem else ""), err=True)
    return filter_bench, calibrated, benches


_CORNER = click.option("--corner", default=None,
                       help="run on the committed schematic at this corner (default: inside a signoff run)")


@bench.command("s21")
@_CORNER
def bench_s21(corner):
    """Centre, gain, bandwidth, ripple, spur and supply current at the calibrated point."""
    _, calibrated, benches = _calibrated(corner)
    benches.print_figures(benches.s21_figures(calibrated))


@bench.command("noise")
@_CORNER
def bench_noise(corner):
    """Noise figure at the centre, referred to the 1 kOhm source at 290 K."""
    filter_bench, calibrated, benches = _calibrated(corner)
    figures = {"f0_ghz": calibrated.point.f0_hz / 1e9 if calibrated.point.f0_hz else float("nan"),
               "nf_db": filter_bench.noise_figure(calibrated.point)}
    benches.print_figures({name: value for name, value in figures.items() if value == value})


@bench.command("kick")
@_CORNER
def bench_kick(corner):
    """Ring ratio of a 1 mV, 100 ps kick after power-up."""
    filter_bench, calibrated, benches = _calibrated(corner)
    benches.print_figures({"ring_ratio": filter_bench.ring_ratio(calibrated.point)})


@bench.command("compress")
@_CORNER
def bench_compress(corner):
    """Input amplitude at which the gain at the centre has fallen by 1 dB."""
    filter_bench, calibrated, benches = _calibrated(corner)
    inputs, gains, point = filter_bench.compression(calibrated.point)
    for amplitude, gain in zip(inputs, gains):
        click.echo(f"  at {amplitude * 1e3:.3g} mV the gain is {gain:.2f} dB", err=True)
    benches.print_figures({"vin_1db_mv": point * 1e3, "small_gain_db": gains[0]})


@bench.command("zin")
@_CORNER
@click.option("--folder", default=None,
              help="with --corner, keep the run in this folder (default: a temporary one)")
def bench_zin(corner, folder):
    """Zin at X of the cell ai at 10, 25 and 45 uA, with V_D at the corner's calibrated point."""
    from namlay.bench import ai
    from namlay.bench import bpf as benches

    if corner:
        zin = ai.ZinBench(corner, Path(folder) if folder else None)
    elif folder:
        raise NamlayError("--folder goes with --corner; under signoff the run stays in $SIGNOFF_DIR")
    else:
        zin = ai.ZinBench.from_signoff()
    click.echo(f"  {zin.corner}: V_D {zin.vd():.4f} V from {zin.points}", err=True)
    benches.print_figures(zin.figures())


@bench.command("point")
@click.option("--corners", default="tt,ss_hot,ff_cold", show_default=True,
              help="corners to calibrate; the first is the typical point of mc and startup")
@click.option("--typical-netlist", "typical", default="build/extracted/bpf.spice", show_default=True,
              help="netlist of bpf on which the typical point is calibrated (make extract writes it)")
def bench_point(corners, typical):
    """Calibrate the committed schematic at each corner for specs/bpf_corners.toml, and the extracted
    filter at the first corner for specs/bpf_point.spi."""
    from concurrent.futures import ThreadPoolExecutor

    from namlay.bench import bpf as benches
    from namlay.sim import ngspice

    names = [name.strip() for name in corners.split(",") if name.strip()]
    if not names:
        raise NamlayError("give at least one corner")
    found_corners = [ngspice.corner(name) for name in names]

    def one(corner):
        bench = benches.FilterBench(corner=corner, log=lambda text: click.echo(f"  {corner.name}: {text}", err=True))
        return bench.calibrate()

    typical_path = Path(typical)
    if not typical_path.is_file():
        raise NamlayError(f"{typical_path} does not exist; run make extract first")

    def extracted():
        corner = found_corners[0]
        bench = benches.FilterBench(corner=corner, cells=(typical_path,),
                                    log=lambda text: click.echo(f"  {corner.name} extracted: {text}", err=True))
        return bench.calibrate()

    with ThreadPoolExecutor(len(found_corners) + 1) as pool:
        typical_job = pool.submit(extracted)
        calibrated = dict(zip(names, pool.map(one, found_corners)))
        typical_point = typical_job.result()
    benches.POINT.write_text(benches.point_text(typical_point, names[0], f"the extracted netlist ({typical})"))
    benches.CORNER_POINTS.write_text(benches.corners_text(calibrated))
    for name, found in calibrated.items():
        click.echo(f"{name}: V_D {found.outcome.vd:.4f} V, IB1 {found.outcome.ib * 1e6:.3f} uA"
                   + (f" ({found.outcome.problem})" if found.outcome.problem else ""))
    click.echo(f"{names[0]} extracted: V_D {typical_point.outcome.vd:.4f} V, IB1 {typical_point.outcome.ib * 1e6:.3f} uA"
               + (f" ({typical_point.outcome.problem})" if typical_point.outcome.problem else ""))
    click.echo(f"wrote {benches.POINT} and {benches.CORNER_POINTS}")


@bench.command("post")
@click.argument("deck", type=click.Choice(["mc", "startup", "startup_late_vd", "zin"]))
@click.option("--folder", default=None, help="the deck's run folder (default: $SIGNOFF_DIR)")
def bench_post(deck, folder):
    """Figures of a plain deck from the files it wrote."""
    import os

    from namlay.bench import ai
    from namlay.bench import bpf as benches
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise NamlayError("no run folder: give --folder or run under signoff, which sets SIGNOFF_DIR")
    posts = {"mc": benches.post_mc, "startup": benches.post_startup,
             "startup_late_vd": lambda found: benches.post_startup(found, "startup_late_vd"), "zin": ai.post_zin}
    figures = posts[deck](folder)
    benches.print_figures(figures)


@bench.command("wiring")
@click.option("--netlist", default="build/extracted/bpf.spice", show_default=True,
              help="netlist of bpf as `signoff extract signoff/bpf.toml bpf` writes it")
@click.option("--corner", default="tt", show_default=True, help="corner of every run")
@click.option("--out", default="build/wiring", show_default=True,
              help="folder for the copies, one run folder a run, wiring.csv and wiring.txt")
@click.option("--csv", "csv_path", default=None, help="also write the table to this CSV")
@click.option("--nets", default=",".join(("X1", "X2", "P1", "P2", "T1", "T2", "IN", "OUT")), show_default=True,
              help="comma-separated nets, each deleted on its own")
@click.option("--workers", default=2, show_default=True, type=click.IntRange(1, 2), help="runs side by side")
def bench_wiring(netlist, corner, out, csv_path, nets, workers):
    """Wiring capacitance of each net of the extracted filter, and its cost in centre and gain with
    the trim held and with the filter calibrated again."""
    import time

    from namlay.bench import wiring_report

    start = time.monotonic()
    report = wiring_report.WiringReport(netlist, corner, out, workers=workers,
                                        log=lambda text: click.echo(f"  {time.monotonic() - start:6.0f} s  {text}",
                                                                    err=True))
    names = [name.strip() for name in nets.split(",") if name.strip()]
    cases = report.cases(names)
    click.echo(f"wiring of {', '.join(cases[:-1])} in {netlist} at {corner}: "
               f"{2 * len(cases) + 2} runs, {workers} at a time", err=True)
    found = report.run(names)
    text = wiring_report.table(found)
    folder = Path(out)
    (folder / "wiring.txt").write_text(text + "\n")
    written = [wiring_report.write_csv(found, folder / "wiring.csv")]
    if csv_path:
        written.append(wiring_report.write_csv(found, csv_path))
    click.echo(text)
    click.echo(f"wrote {', '.join(str(path) for path in written)} and {folder / 'wiring.txt'} "
               f"in {time.monotonic() - start:.0f} s")
    failed = [row["case"] for row in found if row["problem"]]
    if failed:
        raise NamlayError(f"the wiring report has problems in {', '.join(failed)}; see the table")


def run():
    try:
        main(standalone_mode=False)
    except NamlayError as error:
        click.echo(f"namlay: error: {error}", err=True)
        sys.exit(1)
    except click.ClickException as error:
        error.show()
        sys.exit(error.exit_code)
    except click.exceptions.Abort:
        sys.exit(1)
