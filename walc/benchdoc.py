# ------------------------------------------------------------------------
# benchdoc.py  Tables and plots of the bench sweeps
# ------------------------------------------------------------------------

import argparse
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from walc import chain, screen, spice
from walc.raw import RawError, read_raw


class BenchDocError(Exception):
    pass


POST_LOG = "post.log"

# A run folder is named by sign-off after its corner and the changes of
# its point, as slow_1p08V_125C_freq_100000000.0_temp_-40.
CORNER   = r"(?P<process>[a-z]+)_(?P<vdd>\d+p\d+)V_(?P<temperature>m?\d+)C"
RUN_NAME = re.compile(rf"(?P<corner>{CORNER})(?P<changes>(?:_[a-z]+_[^_]+)*)")
CHANGE   = re.compile(r"_([a-z]+)_([^_]+)")
CHANGES  = ("freq", "temp")

# a line of post.log
FIGURE = re.compile(r"(?P<name>[a-z]\w*) = (?P<value>\S+)")

# figure size in inches and resolution
CYCLE_SIZE  = (6.4, 5.0)
ENERGY_SIZE = (6.4, 4.4)
DPI         = 100

# Stage 5 is drawn over its cycle 8, which lies inside the judged cycles
# and starts at the minimum of PC5.
CYCLE = 8

# colour of each form and line style of each condition
COLOURS     = {"n": "tab:blue", "nf1": "tab:orange", "nf2": "tab:green", chain.CMOS_KEY: "0.2"}
LINE_STYLES = ("-", "--", ":", "-.")


# ------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Condition:
    corner: str
    process: str
    vdd: float
    temperature: float

    @property
    def name(self):
        """The Liberty corner of the same models, vdd and temperature, as the datasheets name it.

        sign-off names a run after the corner that it changes, so a run of
        slow_1p08V_125C at -40 C is named slow_1p08V_m40C, and a condition
        with no corner of its own is named by its models and vdd.
        """
        try:
            section = spice.corner(self.corner).section
        except spice.SpiceError as error:
            raise BenchDocError(str(error))
        for corner in spice.CORNERS.values():
            if (corner.section, corner.vdd, corner.temperature) == (section, self.vdd,
                                                                    self.temperature):
                return corner.name
        return f"{section} {self.vdd:g} V"

    @property
    def title(self):
        return f"{self.name}, {self.temperature:g} C"

    def order(self):
        return (self.process != "typ", self.corner, -self.temperature)


@dataclass
class Run:
    name: str
    folder: Path
    condition: Condition
    freq: float
    figures: dict

    def figure(self, name):
        try:
            return self.figures[name]
        except KeyError:
            raise BenchDocError(f"{self.name}/{POST_LOG} has no figure {name}")

    def works(self, key):
        value = self.figure(f"{key}_works")
        if value not in (0, 1):
            raise BenchDocError(f"{self.name}/{POST_LOG} gives {key}_works = {value:g}, not 0 or 1")
        return int(value)


def number(text, what, name):
    try:
        value = float(text)
    except ValueError:
        raise BenchDocError(f"run folder {name} has {what} '{text}', not a number")
    if not math.isfinite(value):
        raise BenchDocError(f"run folder {name} has {what} {text}")
    return value


def parse_name(name):
    """Condition and clock frequency of a run folder's name."""
    match = RUN_NAME.fullmatch(name)
    if not match:
        raise BenchDocError(f"run folder {name} is not named as CORNER_freq_F or "
                            f"CORNER_freq_F_temp_T")
    changes = {}
    for key, text in CHANGE.findall(match["changes"]):
        if key not in CHANGES:
            raise BenchDocError(f"run folder {name} changes {key}, which these tables do not show")
        if key in changes:
            raise BenchDocError(f"run folder {name} changes {key} twice")
        changes[key] = number(text, key, name)
    if "freq" not in changes:
        raise BenchDocError(f"run folder {name} has no clock frequency")
    if changes["freq"] <= 0:
        raise BenchDocError(f"run folder {name} has clock frequency {changes['freq']:g}")

    temperature = match["temperature"].replace("m", "-")
    condition = Condition(corner=match["corner"], process=match["process"],
                          vdd=float(match["vdd"].replace("p", ".")),
                          temperature=changes.get("temp", float(temperature)))
    return condition, changes["freq"]


def read_figures(path, name):
    if not path.is_file():
        raise BenchDocError(f"run folder {name} has no {POST_LOG}")
    figures = {}
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise BenchDocError(f"{name}/{POST_LOG} line {index} is not 'name = value': '{line}'")
        try:
            value = float(match["value"])
        except ValueError:
            raise BenchDocError(f"{name}/{POST_LOG} line {index} has a garbled value: '{line}'")
        if not math.isfinite(value):
            raise BenchDocError(f"{name}/{POST_LOG} line {index} is not a finite number: '{line}'")
        if match["name"] in figures:
            raise BenchDocError(f"{name}/{POST_LOG} gives {match['name']} twice")
        figures[match["name"]] = value
    if not figures:
        raise BenchDocError(f"{name}/{POST_LOG} holds no figure")
    return figures


class Sweep:
    """Runs of the chain bench under one parent folder, by condition and clock."""

    def __init__(self, parent):
        parent = Path(parent)
        if not parent.is_dir():
            raise BenchDocError(f"{parent} is not a folder")
        folders = sorted(parent.iterdir())
        if not folders:
            raise BenchDocError(f"{parent} holds no run folder")

        self.runs = {}
        for folder in folders:
            if not folder.is_dir():
                raise BenchDocError(f"{folder.name} in {parent} is not a run folder")
            condition, freq = parse_name(folder.name)
            if (condition, freq) in self.runs:
                other = self.runs[condition, freq].name
                raise BenchDocError(f"run folders {other} and {folder.name} are the same point")
            self.runs[condition, freq] = Run(folder.name, folder, condition, freq,
                                             read_figures(folder / POST_LOG, folder.name))

        # A run missing from one condition would move its highest working
        # clock, so every condition must hold every clock of the sweep.
        clocks = {freq for _, freq in self.runs}
        for condition in self.conditions():
            missing = sorted(clocks - {run.freq for run in self.at(condition)})
            if missing:
                raise BenchDocError(f"{parent} has no run of {condition.title} at "
                                    f"{', '.join(megahertz(freq) for freq in missing)} MHz")

    def conditions(self):
        return sorted({condition for condition, _ in self.runs}, key=Condition.order)

    def at(self, condition):
        return sorted((run for run in self.runs.values() if run.condition == condition),
                      key=lambda run: run.freq)

    def run(self, name):
        for run in self.runs.values():
            if run.name == name:
                return run
        raise BenchDocError(f"no run folder {name}")


def highest_working(runs, key):
    """Highest clock up to which the form works at every clock of the sweep, or None."""
    best = None
    for run in sorted(runs, key=lambda run: run.freq):
        if not run.works(key):
            break
        best = run.freq
    return best


# ------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------

def megahertz(freq):
    return f"{freq / 1e6:g}"


def fixed(value, places):
    text = f"{value:.{places}f}"
    return text[1:] if float(text) == 0 and text.startswith("-") else text


def rst_table(heads, rows, spans=()):
    """Simple reStructuredText table, with spans as (label, columns) over the heads."""
    widths = [max(len(cell) for cell in column) for column in zip(heads, *rows)]
    first = 0
    for label, count in spans:
        last = first + count - 1
        room = sum(widths[first:last + 1]) + 2 * (count - 1)
        widths[last] += max(0, len(label) - room)
        first += count
    if spans and first != len(heads):
        raise BenchDocError(f"table spans cover {first} of {len(heads)} columns")

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    border = line(["=" * width for width in widths])
    lines = [border]
    if spans:
        first, labels, underlines = 0, [], []
        for label, count in spans:
            room = sum(widths[first:first + count]) + 2 * (count - 1)
            labels.append(label.ljust(room))
            underlines.append("-" * room)
            first += count
        lines += ["  ".join(labels).rstrip(), "  ".join(underlines)]
    lines += [line(heads), border]
    lines += [line(row) for row in rows]
    lines.append(border)
    return "\n".join(lines)


def paragraphs(parts):
    """Sentences filled to 79 columns and tables as they are, a blank line apart."""
    return "\n\n".join(part if part.startswith("=") else textwrap.fill(part, 79)
                       for part in parts) + "\n"


def level_table(runs):
    heads = ["MHz"]
    spans = [("Clock", 1)]
    for form in chain.FORMS:
        heads += ["Works", "Logic-0", "Hold", "Idle"]
        spans.append((form.title, 4))
    rows = []
    for run in runs:
        row = [megahertz(run.freq)]
        for form in chain.FORMS:
            row += [str(run.works(form.key))]
            row += [fixed(run.figure(f"{form.key}_{name}_v"), 3)
                    for name in ("logic0", "hold0", "idle")]
        rows.append(row)
    return rst_table(heads, rows, spans)


def energy_table(runs):
    titles = [form.title for form in chain.FORMS]
    count = len(titles)
    heads = ["MHz"] + titles + ["CMOS"] + titles + titles
    spans = [("Clock", 1), ("Energy per cycle and stage, fJ", count + 1),
             ("Ratio to CMOS", count), ("Returned share, %", count)]
    rows = []
    for run in runs:
        row = [megahertz(run.freq)]
        row += [fixed(run.figure(f"{form.key}_energy_fj"), 2) for form in chain.FORMS]
        row += [fixed(run.figure(f"{chain.CMOS_KEY}_energy_fj"), 2)]
        row += [fixed(run.figure(f"{form.key}_energy_ratio"), 3) for form in chain.FORMS]
        row += [fixed(run.figure(f"{form.key}_returned_pct"), 1) for form in chain.FORMS]
        rows.append(row)
    return rst_table(heads, rows, spans)


def working_table(sweep):
    keys = [form.key for form in chain.FORMS] + [chain.CMOS_KEY]
    heads = ["Corner", "Temperature"] + [form.title for form in chain.FORMS] + ["CMOS"]
    rows = []
    for condition in sweep.conditions():
        runs = sweep.at(condition)
        row = [condition.name, f"{condition.temperature:g} C"]
        for key in keys:
            best = highest_working(runs, key)
            row.append("none" if best is None else megahertz(best))
        rows.append(row)
    return rst_table(heads, rows)


def stage_table(run):
    heads = ["Form", "Stage", "Cell", "Logic-0", "Hold", "Idle", "Droop", "Works"]
    rows = []
    for form in chain.FORMS:
        for stage, cell in enumerate(form.stages, start=1):
            prefix = f"{form.key}_s{stage}"
            rows.append([form.title, str(stage), cell]
                        + [fixed(run.figure(f"{prefix}_{name}_v"), 3)
                           for name in ("logic0", "hold0", "idle", "droop")]
                        + [str(run.works(prefix))])
    return rst_table(heads, rows)


def tables(sweep, stages=None):
    """Text of every table, each after a sentence that says what it holds."""
    parts = []
    for condition in sweep.conditions():
        runs = sweep.at(condition)
        parts += [f"The fifth stage of each chain gives the following levels in V at "
                  f"{condition.title}. Works is 1 where every stage of the chain works.",
                  level_table(runs)]
        parts += [f"The chains take the following energy at {condition.title}. The ratio is "
                  f"taken to the CMOS chain, and the returned share is that of all clocks of "
                  f"a chain.", energy_table(runs)]
    parts += ["Each chain works up to the following clock in MHz, and at every lower clock "
              "of the sweep.", working_table(sweep)]
    if stages is not None:
        run = sweep.run(stages)
        parts += [f"Each stage gives the following levels in V at {run.condition.title} and "
                  f"{megahertz(run.freq)} MHz.", stage_table(run)]
    return paragraphs(parts)


# ------------------------------------------------------------------------
# screen tables
# ------------------------------------------------------------------------

def screen_key(cell):
    if cell not in screen.SCREENED:
        raise BenchDocError(f"{cell} is not screened; the screened cells are "
                            f"{', '.join(screen.SCREENED)}")
    return screen.key(cell)


def screen_table(sweep, cell):
    """Works and logic-0 level of a cell at each clock and condition."""
    key = screen_key(cell)
    conditions = sweep.conditions()
    heads = ["MHz"] + ["Works", "Logic-0"] * len(conditions)
    spans = [("Clock", 1)] + [(condition.title, 2) for condition in conditions]
    rows = []
    for freq in sorted({freq for _, freq in sweep.runs}):
        row = [megahertz(freq)]
        for condition in conditions:
            run = sweep.runs[condition, freq]
            row += [str(run.works(key)), fixed(run.figure(f"{key}_logic0_v"), 3)]
        rows.append(row)
    return rst_table(heads, rows, spans)


def screen_working(sweep, cell):
    """Highest working clock of a cell at each condition, under both loads and the light one."""
    key = screen_key(cell)
    heads = ["Corner", "Temperature", "Both loads", "Light load", "Drivers"]
    rows = []
    for condition in sweep.conditions():
        runs = sweep.at(condition)
        row = [condition.name, f"{condition.temperature:g} C"]
        for name in (key, f"{key}_light", f"{key}_drivers"):
            best = highest_working(runs, name)
            row.append("none" if best is None else megahertz(best))
        rows.append(row)
    return rst_table(heads, rows)


def screen_overview(sweep, condition):
    """Works and logic-0 level of every screened cell at each clock of one condition."""
    heads = ["MHz"] + ["Works", "Logic-0"] * len(screen.SCREENED)
    spans = [("Clock", 1)] + [(cell, 2) for cell in screen.SCREENED]
    rows = []
    for run in sweep.at(condition):
        row = [megahertz(run.freq)]
        for cell in screen.SCREENED:
            key = screen.key(cell)
            row += [str(run.works(key)), fixed(run.figure(f"{key}_logic0_v"), 3)]
        rows.append(row)
    return rst_table(heads, rows, spans)


def screen_summary(sweep):
    """Highest working clock of every screened cell at each condition, under both loads."""
    heads = ["Corner", "Temperature"] + list(screen.SCREENED)
    rows = []
    for condition in sweep.conditions():
        runs = sweep.at(condition)
        row = [condition.name, f"{condition.temperature:g} C"]
        for cell in screen.SCREENED:
            best = highest_working(runs, screen.key(cell))
            row.append("none" if best is None else megahertz(best))
        rows.append(row)
    return rst_table(heads, rows)


def screen_all(sweep):
    parts = []
    for condition in sweep.conditions():
        parts += [f"The screened cells give the following Works and logic-0 level in V at "
                  f"{condition.title}.", screen_overview(sweep, condition)]
    parts += ["Each cell works with both loads up to the following clock in MHz, and at every "
              "lower clock of the screen.", screen_summary(sweep)]
    return paragraphs(parts)


def screen_tables(sweep, cell):
    parts = [f"{cell} gives the following Works and logic-0 level in V in the pipeline screen. "
             f"Works is 1 where the cell holds every bit right with both loads, and the level "
             f"is the higher of the two loads.", screen_table(sweep, cell),
             f"{cell} works up to the following clock in MHz, and at every lower clock of the "
             f"screen, with both loads and with the light load alone. The last column gives "
             f"the same for the drivers of its inputs.", screen_working(sweep, cell)]
    return paragraphs(parts)


# ------------------------------------------------------------------------
# plots
# ------------------------------------------------------------------------

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise BenchDocError("matplotlib is not installed; install walc with its doc extra")
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure, png):
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=DPI)
    return png


def plot_cycle(folder, png):
    """PC5, Y5 and YB5 of each adiabatic form over one cycle of stage 5."""
    folder = Path(folder)
    condition, freq = parse_name(folder.name)
    period = 1 / freq
    if not chain.SETTLE <= CYCLE < chain.SETTLE + chain.CYCLES:
        raise BenchDocError(f"cycle {CYCLE} is not one of the judged cycles")
    start = CYCLE * period + chain.offset(chain.LOADED, period)
    stop = start + period
    waves = read_raw(folder / chain.RAW)
    time = chain.vector(waves, "time")
    if time[0] > start or time[-1] < stop:
        raise BenchDocError(f"{folder.name}/{chain.RAW} does not hold cycle {CYCLE} of stage 5")
    inside = (time >= start - period / 100) & (time <= stop + period / 100)

    plt = pyplot()
    figure, panels = plt.subplots(len(chain.FORMS), 1, sharex=True, figsize=CYCLE_SIZE)
    stage = chain.LOADED
    for axes, form in zip(panels, chain.FORMS):
        traces = ((f"v({form.key}_pc{stage})", f"PC{stage}", "0.6", "--"),
                  (f"v({form.key}_y{stage})", f"Y{stage}", "tab:blue", "-"),
                  (f"v({form.key}_yb{stage})", f"YB{stage}", "tab:red", "-"))
        for name, label, colour, style in traces:
            axes.plot(time[inside] * 1e9, chain.vector(waves, name)[inside], color=colour,
                      linestyle=style, linewidth=1.2, label=label)
        axes.set_ylabel(f"{form.title}\nV")
        axes.set_ylim(-0.1 * condition.vdd, 1.1 * condition.vdd)
        axes.grid(True, linewidth=0.4, alpha=0.5)
        axes.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8, frameon=False)
    panels[-1].set_xlabel("time (ns)")
    panels[-1].set_xlim(start * 1e9, stop * 1e9)
    figure.suptitle(f"Stage {stage}, cycle {CYCLE}, at {condition.title}, "
                    f"{megahertz(freq)} MHz power clock", fontsize=10)
    figure.tight_layout()
    try:
        return save(figure, png)
    finally:
        plt.close(figure)


def minor_label(value, _):
    """Label 2 and 5 of each decade of a log axis."""
    return f"{value:g}" if f"{value:.0e}"[0] in "25" else ""


def plot_energy(sweep, png):
    """Energy per cycle and stage against the clock, one line per form and condition."""
    conditions = sweep.conditions()
    if len(conditions) > len(LINE_STYLES):
        raise BenchDocError(f"{len(conditions)} conditions, but lines of only "
                            f"{len(LINE_STYLES)} styles")
    keys = [(form.key, form.title) for form in chain.FORMS] + [(chain.CMOS_KEY, "CMOS")]

    plt = pyplot()
    from matplotlib.lines import Line2D
    from matplotlib.ticker import FuncFormatter, NullFormatter
    figure, axes = plt.subplots(figsize=ENERGY_SIZE)
    clocks = set()
    for index, (condition, style) in enumerate(zip(conditions, LINE_STYLES)):
        runs = sweep.at(condition)
        clocks.update(run.freq / 1e6 for run in runs)
        width, size, alpha = (1.6, 5, 1.0) if index == 0 else (1.0, 4, 0.75)
        for key, _ in keys:
            energy = [run.figure(f"{key}_energy_fj") for run in runs]
            works = [run.works(key) for run in runs]
            colour = COLOURS[key]
            axes.plot([run.freq / 1e6 for run in runs], energy, color=colour, linestyle=style,
                      linewidth=width, alpha=alpha)
            for run, value, good in zip(runs, energy, works):
                axes.plot(run.freq / 1e6, value, marker="o", markersize=size, color=colour,
                          markerfacecolor=colour if good else "white", alpha=alpha)

    # legend of colours, line styles and markers
    handles = [Line2D([], [], color=COLOURS[key], linewidth=1.6, label=title)
               for key, title in keys]
    handles += [Line2D([], [], color="0.4", linestyle=style, linewidth=1.2, label=condition.title)
                for condition, style in zip(conditions, LINE_STYLES)]
    handles += [Line2D([], [], color="0.4", linestyle="", marker="o", markerfacecolor="0.4",
                       label="works"),
                Line2D([], [], color="0.4", linestyle="", marker="o", markerfacecolor="white",
                       label="fails")]
    axes.legend(handles=handles, loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8,
                frameon=False)

    # axes, labelled at the clocks of the sweep
    plain = FuncFormatter(lambda value, _: f"{value:g}")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xticks(sorted(clocks))
    axes.xaxis.set_major_formatter(plain)
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.yaxis.set_major_formatter(plain)
    axes.yaxis.set_minor_formatter(FuncFormatter(minor_label))
    axes.set_xlabel("power clock (MHz)")
    axes.set_ylabel("energy per cycle and stage (fJ)")
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    figure.suptitle("Energy of the five-stage chains", fontsize=10)
    figure.tight_layout()
    try:
        return save(figure, png)
    finally:
        plt.close(figure)


# ------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------

def command_tables(arguments):
    print(tables(Sweep(arguments.parent), arguments.stages), end="")


def command_screen(arguments):
    sweep = Sweep(arguments.parent)
    print(screen_all(sweep) if arguments.cell is None else screen_tables(sweep, arguments.cell),
          end="")


def command_cycle(arguments):
    folder = Path(arguments.parent) / arguments.run
    if not folder.is_dir():
        raise BenchDocError(f"no run folder {arguments.run} in {arguments.parent}")
    print(plot_cycle(folder, arguments.png))


def command_energy(arguments):
    print(plot_energy(Sweep(arguments.parent), arguments.png))


def parser():
    found = argparse.ArgumentParser(prog="python -m walc.benchdoc",
                                    description="Tables and plots of sign-off sweeps of the "
                                                "chain bench and the pipeline screen.")
    commands = found.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("tables", help="print the figures as reStructuredText tables")
    sub.add_argument("parent", metavar="PARENT", help="folder of the run folders")
    sub.add_argument("--stages", metavar="RUN", help="run folder of the per-stage table")
    sub.set_defaults(handler=command_tables)

    sub = commands.add_parser("screen", help="print the screen's tables of every cell or of one")
    sub.add_argument("parent", metavar="PARENT", help="folder of the screen's run folders")
    sub.add_argument("cell", metavar="CELL", nargs="?", help="screened cell, as wa_pal2n_buf")
    sub.set_defaults(handler=command_screen)

    sub = commands.add_parser("cycle", help="plot one cycle of stage 5 of each form")
    sub.add_argument("parent", metavar="PARENT", help="folder of the run folders")
    sub.add_argument("run", metavar="RUN", help="run folder, as typ_1p20V_25C_freq_100000000.0")
    sub.add_argument("png", metavar="OUT.png")
    sub.set_defaults(handler=command_cycle)

    sub = commands.add_parser("energy", help="plot the energy per cycle and stage")
    sub.add_argument("parent", metavar="PARENT", help="folder of the run folders")
    sub.add_argument("png", metavar="OUT.png")
    sub.set_defaults(handler=command_energy)
    return found


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.handler(arguments)
    except (BenchDocError, RawError, chain.ChainError, screen.ScreenError) as error:
        print(f"walc benchdoc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
