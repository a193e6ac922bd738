"""Datasheet plots."""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from regfile.read_post import access, output_name, read_cases  # noqa: E402
from regfile.waves import MeasureError, clock_edges, read_wave  # noqa: E402

TILE_GDS = "build/layout/tile.gds"
LAYER_PROPERTIES = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawn layers worth showing (GDS layer, datatype); implants, markers and pins stay hidden
TILE_LAYERS = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)}

NS = 1e9


def run_supply(run_folder):
    """The supply that signoff gave a run, from its deck."""
    deck = os.path.join(run_folder, "run.sp")
    with open(deck) as stream:
        for line in stream:
            if line.lower().startswith(".param vdd="):
                return float(line.split("=", 1)[1])
    raise MeasureError(f"{deck}: no .param vdd")


def figure(rows, title):
    fig, axes = plt.subplots(rows, 1, sharex=True, figsize=(7.0, 1.35 * rows + 0.9))
    fig.suptitle(title, fontsize=10)
    return fig, axes


def finish(fig, axes, png):
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    axes[-1].set_xlabel("time (ns)", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)
    print(f"datasheet: wrote {png}")


def trace(axis, time, values, label, color):
    axis.plot(time, values, color=color, linewidth=1.0)
    axis.set_ylabel(label, fontsize=8, rotation=0, ha="right", va="center")


def slowest_read(run_folder, cases_path):
    """The slowest case of one read run, as (access in seconds, case, wave, vdd)."""
    wave = read_wave(os.path.join(run_folder, "read_wave.txt"))
    vdd = run_supply(run_folder)
    edges = clock_edges(wave, vdd)
    slowest = None
    for case in read_cases(cases_path):
        delay, wrong = access(wave, case, edges, vdd)
        if wrong:
            raise MeasureError(f"{run_folder}: case on line {case['line']} read the wrong value")
        if slowest is None or delay > slowest[0]:
            slowest = (delay, case, wave, vdd)
    return slowest


def read_plot(runs_folder, cases_path, png):
    """CLK, the read wordline, the read bitline and the output of the slowest read over the runs."""
    folders = sorted(entry.path for entry in os.scandir(runs_folder)
                     if os.path.isfile(os.path.join(entry.path, "read_wave.txt")))
    if not folders:
        raise MeasureError(f"{runs_folder}: no read runs")

    # find the slowest read of every run
    worst = None
    for folder in folders:
        delay, case, wave, vdd = slowest_read(folder, cases_path)
        print(f"datasheet: {os.path.basename(folder)}: slowest read {delay * NS:.3f} ns")
        if worst is None or delay > worst[0]:
            worst = (delay, case, wave, folder)
    delay, case, wave, folder = worst
    corner = os.path.basename(folder).replace("_temp_", ", ") + " C"
    port = case["port"].lower()
    bit = case["bit"]
    edge = case["edge"]
    print(f"datasheet: slowest read is at {corner}, port {case['port']} bit {bit} at {edge * NS:g} ns")

    # pick the read wordline that rises after this edge
    time = wave.time
    start, end = edge - 1e-9, edge + 5e-9
    inside = (time >= start) & (time <= end)
    wordlines = [f"v(xdut.xcore.rwl{port}{row})" for row in (14, 15)]
    wordline = max(wordlines, key=lambda name: wave[name][inside].max())

    bitline = f"v(xdut.xcore.rbl{port}{bit})"
    output = output_name(case["port"], bit)
    fig, axes = figure(4, f"Read at {corner}: port {case['port']}, bit {bit}, "
                          f"access {delay * NS:.2f} ns from the CLK pin")
    shown = (time - edge) * NS
    for axis, name, label, color in zip(axes, ["v(clk)", wordline, bitline, output],
                                        ["CLK"] + [name.split(".")[-1].rstrip(")").upper()
                                                   for name in (wordline, bitline)] + [output[2:-1].upper()],
                                        ["black", "tab:blue", "tab:red", "tab:green"]):
        trace(axis, shown[inside], wave[name][inside], label, color)
    axes[-1].axvline(delay * NS, color="grey", linewidth=0.6, linestyle="--")
    finish(fig, axes, png)


def wake_plot(run_folder, png, corner):
    """The cold wake: SLEEP, CLK, the header's gates, VDDP, ISO and READY."""
    wave = read_wave(os.path.join(run_folder, "sleep_wave.txt"))
    time = wave.time
    vdd = run_supply(run_folder)

    # show the first wake from its SLEEP fall to two cycles after READY
    sleep = wave["v(sleep)"]
    falls = [index for index in range(1, len(sleep)) if sleep[index - 1] >= vdd / 2 > sleep[index]]
    if not falls:
        raise MeasureError(f"{run_folder}: SLEEP never falls")
    start = time[falls[0]] - 5e-9
    end = start + 30e-9
    inside = (time >= start) & (time <= end)

    names = ["v(sleep)", "v(clk)", "v(xdut.seg1_n)", "v(xdut.seg2_n)", "v(vddp)", "v(xdut.iso)", "v(ready)"]
    labels = ["SLEEP", "CLK", "SEG1_N", "SEG2_N", "VDDP", "ISO", "READY"]
    colors = ["black", "black", "tab:purple", "tab:purple", "tab:red", "tab:orange", "tab:green"]
    fig, axes = figure(len(names), f"Cold wake at {corner}, VDDP from 0 V")
    for axis, name, label, color in zip(axes, names, labels, colors):
        trace(axis, time[inside] * NS, wave[name][inside], label, color)
    finish(fig, axes, png)


def sleep_plot(sweep_path, points_path, png, supply):
    """Sleep current against temperature from the model, with the transistor points."""
    curves = {}
    with open(sweep_path) as stream:
        for row in csv.DictReader(stream):
            if abs(float(row["supply_v"]) - supply) < 1e-6:
                curves.setdefault(row["process"], []).append((float(row["temperature_c"]),
                                                             float(row["sleep_ua"])))
    if not curves:
        raise MeasureError(f"{sweep_path}: no rows at {supply} V")

    fig, axis = plt.subplots(figsize=(7.0, 4.2))
    colors = dict(zip(sorted(curves), plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    for process, points in sorted(curves.items()):
        points.sort()
        axis.plot([point[0] for point in points], [point[1] for point in points],
                  color=colors[process], linewidth=1.2, label=f"model, {process} process")

    # transistor points of the whole-macro sleep bench
    with open(points_path) as stream:
        for row in csv.DictReader(stream):
            if abs(float(row["supply_v"]) - supply) > 1e-6:
                continue
            color = colors.get(row["process"], "black")
            axis.plot(float(row["temperature_c"]), float(row["sleep_ua"]), marker="o", color=color,
                      linestyle="none")
    axis.plot([], [], marker="o", color="grey", linestyle="none", label="whole macro, transistors")

    axis.set_yscale("log")
    axis.axhline(10.0, color="red", linewidth=0.8, linestyle="--", label="limit, 10 uA")
    axis.set_xlabel("temperature (C)", fontsize=9)
    axis.set_ylabel("sleep current (uA)", fontsize=9)
    axis.set_title(f"Sleep current at {supply:g} V, clock stopped, VDDP settled", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)
    print(f"datasheet: wrote {png}")


def tile_plot(gds, png):
    """The drawn tile, drawn layers only."""
    import klayout.lay as lay

    properties = os.path.expandvars(LAYER_PROPERTIES)
    for path in (gds, properties):
        if not os.path.isfile(path):
            raise MeasureError(f"{path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in TILE_LAYERS
        layer.next()
    view.zoom_fit()
    view.save_image(png, 900, 520)
    print(f"datasheet: wrote {png}")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from the runs' own output")
    parser.add_argument("--read-runs", required=True, help="folder of the read bench's runs, one a corner")
    parser.add_argument("--sleep", required=True, help="run folder of the sleep bench")
    parser.add_argument("--sleep-corner", required=True)
    parser.add_argument("--sweep", required=True, help="sleep current grid of make model-sweep")
    parser.add_argument("--points", required=True, help="transistor sleep currents")
    parser.add_argument("--supply", type=float, default=1.98)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    try:
        read_plot(args.read_runs, "benches/read_cases.csv", os.path.join(args.out, "read.png"))
        wake_plot(args.sleep, os.path.join(args.out, "wake.png"), args.sleep_corner)
        sleep_plot(args.sweep, args.points, os.path.join(args.out, "sleep_current.png"), args.supply)
        tile_plot(TILE_GDS, os.path.join(args.out, "tile.png"))
    except (MeasureError, OSError, KeyError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
