# ------------------------------------------------------------------------
# plot.py  One-cycle plots of characterised cells
# ------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from walc import edge, kit, spice
from walc.raw import RawError, read_raw


class PlotError(Exception):
    pass


# setting of the datasheet plots
CORNER = "typ_1p20V_25C"
FREQUENCY = 25e6

# load on each output, F
LOAD = 5e-15

# settling before the first edge and after the last, s
LEAD = 5e-9
TAIL = 10e-9

# largest time step, s
STEP = 0.05e-9

# figure size in inches and resolution
SIZE = (6.4, 3.6)
DPI = 100

# traces by vector name
CLOCK_TRACE = ("pcy", "PCy")
INPUT_TRACES = (("a", "A"), ("ab", "AB"))
OUTPUT_TRACES = (("y", "Y"), ("yb", "YB"))
PINS = ("a", "ab", "y", "yb", "pcy", "vdd", "vss")


def stimulus(vdd, frequency=FREQUENCY):
    """PCy and A as (time, value) points in seconds, and the stop time. AB stays low."""
    slew = edge.clock_slew(frequency)
    length = edge.duration(slew)
    quarter = 1 / (4 * frequency)

    # A leads PCy by a quarter period and falls a quarter period after the
    # top of PCy. PCy is held high until a quarter period after A is low,
    # so the fall of A is seen while the outputs hold.
    input_rise = LEAD
    clock_rise = input_rise + quarter
    clock_top = clock_rise + length
    input_fall = clock_top + quarter
    clock_fall = input_fall + length + quarter
    stop = clock_fall + length + TAIL

    clock = [(0.0, 0.0)] + edge.pwl(clock_rise, slew, 0.0, vdd) \
        + edge.pwl(clock_fall, slew, vdd, 0.0) + [(stop, 0.0)]
    rail = [(0.0, 0.0)] + edge.pwl(input_rise, slew, 0.0, vdd) \
        + edge.pwl(input_fall, slew, vdd, 0.0) + [(stop, 0.0)]
    return clock, rail, stop


def deck(cell_name, corner, netlist, frequency=FREQUENCY):
    header = spice.header(f"{cell_name} one power clock cycle at {corner}", corner, netlist)
    ports = [port.lower() for port in spice.subckt_ports(netlist, cell_name)]
    missing = [pin for pin in PINS if pin not in ports]
    if missing:
        raise PlotError(f"{cell_name} has no pin {', '.join(missing)}")
    vdd = spice.corner(corner).vdd
    clock, rail, stop = stimulus(vdd, frequency)

    lines = [header,
             f"xcell {' '.join(ports)} {cell_name}",
             "vvdd vdd 0 {vdd}",
             "vvss vss 0 0",
             f"vpcy pcy 0 {spice.pwl(clock)}",
             f"va a 0 {spice.pwl(rail)}",
             "vab ab 0 0",
             f"cload_y y 0 {LOAD * 1e15:g}f",
             f"cload_yb yb 0 {LOAD * 1e15:g}f",
             ".control",
             "set filetype=binary",
             f"tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}",
             "write cycle.raw v(a) v(ab) v(pcy) v(y) v(yb)",
             "quit",
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


def cycle(cell_name, corner, netlist, folder, png):
    """Simulate one power clock cycle of a cell and plot it to png."""
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed; install walc with its doc extra")
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    # simulation
    folder = Path(folder)
    old = folder / "cycle.raw"
    if old.exists():
        old.unlink()
    spice.run(deck(cell_name, corner, netlist), folder)
    waves = read_raw(folder / "cycle.raw")
    names = [CLOCK_TRACE] + list(INPUT_TRACES + OUTPUT_TRACES)
    for name, _ in names:
        if f"v({name})" not in waves:
            raise PlotError(f"{cell_name}: no vector v({name}) in cycle.raw")
    time = waves["time"] * 1e9

    # figure
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=SIZE)
    for axes, traces in ((upper, INPUT_TRACES), (lower, OUTPUT_TRACES)):
        name, label = CLOCK_TRACE
        axes.plot(time, waves[f"v({name})"], color="0.6", linestyle="--", linewidth=1.2,
                  label=label)
        for (name, label), colour in zip(traces, ("tab:blue", "tab:red")):
            axes.plot(time, waves[f"v({name})"], color=colour, linewidth=1.2, label=label)
        axes.set_ylabel("V")
        axes.set_ylim(-0.3, spice.corner(corner).vdd * 1.1)
        axes.grid(True, linewidth=0.4, alpha=0.5)
        axes.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8, frameon=False)
    lower.set_xlabel("time (ns)")
    lower.set_xlim(time[0], time[-1])
    figure.suptitle(f"{cell_name} at {corner}, {FREQUENCY / 1e6:g} MHz power clock", fontsize=10)
    figure.tight_layout()

    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=DPI)
    pyplot.close(figure)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m walc.plot",
                                     description="Plot one power clock cycle of extracted cells.")
    parser.add_argument("cells", nargs="+", metavar="CELL", help="cell names")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--output", default="doc/cells/img", help="folder of the plots")
    arguments = parser.parse_args(argv)

    build = Path(arguments.build)
    failed = 0
    for name in arguments.cells:
        netlist = build / "extracted" / f"{name}.spice"
        png = Path(arguments.output) / f"{name}_cycle.png"
        try:
            cycle(name, CORNER, netlist, build / "plot" / name, png)
        except (PlotError, spice.SpiceError, RawError, kit.KitError) as error:
            print(f"walc.plot: {name}: {error}", file=sys.stderr, flush=True)
            failed += 1
            continue
        print(f"{name}: {png}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
