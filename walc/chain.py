# ------------------------------------------------------------------------
# chain.py  Five-stage chain bench and its figures
# ------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from walc import kit, spice
from walc.cells import CELLS
from walc.energy import agreement, measures, source_energy, trapezoid
from walc.levels import stage_levels
from walc.raw import vector


class ChainError(Exception):
    pass


@dataclass(frozen=True)
class Form:
    key: str
    title: str
    stages: tuple


# The paper's three forms. The sixth stage of PAL-2NF2 only feeds stage 5
# back, so every form is divided by five stages of the shift register.
FORMS = (
    Form("n",   "PAL-2N",   ("wa_pal2n_buf",) * 5),
    Form("nf1", "PAL-2NF1", ("wa_pal2n_buf",) + ("wa_pal2nf_buf_1",) * 3 + ("wa_pal2nb_buf",)),
    Form("nf2", "PAL-2NF2", ("wa_pal2n_buf",) + ("wa_pal2nf_buf_1",) * 4 + ("wa_pal2nb_buf",)),
)
CMOS_CELL = "sg13g2_buf_1"
CMOS_KEY  = "cmos"

# stages of the shift register, the one with 20 fF on each output
STAGES = 5
LOADED = 5
LOAD   = "20f"

# cycles of settling, cycles judged, and the run length in periods
SETTLE  = 4
CYCLES  = 8
PERIODS = 13

# Energy is taken over the judged cycles from the peak of PC0, where no
# input edge and no CMOS current spike lies on the ends of the window.
ENERGY_START = SETTLE + 0.5

# edge of the CMOS chain's input, as a kit cell drives it
CMOS_EDGE = "50p"

RAW = "chain.raw"


def phase(stage):
    """Power clock phase of a stage, counted from 1."""
    return (stage - 1) % 4


def offset(stage, period):
    """Start of a stage's cycle 0, the minimum of its clock."""
    return (stage - 1) * period / 4


# ------------------------------------------------------------------------
# sources
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Source:
    name: str
    node: str
    kind: str

    @property
    def element(self):
        return "V" + self.name


def sources(form):
    found = []
    for stage in range(1, len(form.stages) + 1):
        found.append(Source(f"{form.key}_pc{stage}", f"{form.key}_pc{stage}", "clock"))
        found.append(Source(f"{form.key}_vdd{stage}", f"{form.key}_vdd{stage}", "well"))
    found.append(Source(f"{form.key}_a", f"{form.key}_a", "input"))
    found.append(Source(f"{form.key}_ab", f"{form.key}_ab", "input"))
    return found


def cmos_sources():
    found = [Source(f"{CMOS_KEY}_vdd{stage}", f"{CMOS_KEY}_vdd{stage}", "supply")
             for stage in range(1, STAGES + 1)]
    found.append(Source(f"{CMOS_KEY}_a", f"{CMOS_KEY}_a", "input"))
    return found


def all_sources():
    return {form.key: sources(form) for form in FORMS} | {CMOS_KEY: cmos_sources()}


# ------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------

def kit_ports(cell, kit_name=kit.KIT):
    netlist = kit.kit_root(kit_name) / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
    if not netlist.is_file():
        raise ChainError(f"the kit's cell netlist {netlist.name} is not installed")
    return spice.subckt_ports(netlist, cell)


def stage_nets(form, stage):
    """Nets of each pin of a stage's cell."""
    key = form.key
    last = len(form.stages)
    before = (f"{key}_a", f"{key}_ab") if stage == 1 else (f"{key}_y{stage - 1}", f"{key}_yb{stage - 1}")
    nets = {"A": before[0], "AB": before[1], "Y": f"{key}_y{stage}", "YB": f"{key}_yb{stage}",
            "PCy": f"{key}_pc{stage}", "VDD": f"{key}_vdd{stage}", "VSS": "0"}
    if stage < last:
        nets.update(Z=f"{key}_y{stage + 1}", ZB=f"{key}_yb{stage + 1}")
    return nets


def instance(form, stage):
    cell = CELLS[form.stages[stage - 1]]
    nets = stage_nets(form, stage)
    missing = [pin for pin, _ in cell.pins if pin not in nets]
    if missing:
        raise ChainError(f"{form.title} stage {stage} ({cell.name}) has no net for {' '.join(missing)}")
    return f"X{form.key}_{stage} " + " ".join(nets[pin] for pin, _ in cell.pins) + f" {cell.name}"


def clock_line(source, stage):
    # vdd/2 (1 - cos(2 pi f t - k pi/2)) as a sine with its phase in degrees
    return (f"{source.element} {source.node} 0 "
            f"SIN({{vdd/2}} {{vdd/2}} {{freq}} 0 0 {-90 - 90 * phase(stage)})")


def input_lines(key, edge):
    # 0101 from cycle 0, each edge centred on a minimum of PC0
    pulse = f"{{period-{edge}/2}} {{{edge}}} {{{edge}}} {{period-{edge}}} {{2*period}}"
    return [f"V{key}_a {key}_a 0 PULSE(0 {{vdd}} {pulse})",
            f"V{key}_ab {key}_ab 0 PULSE({{vdd}} 0 {pulse})"]


def meter_lines(source):
    """Positive and negative power of a source by B-sources, and their integrals."""
    start, stop = f"{{{ENERGY_START}*period}}", f"{{{ENERGY_START + CYCLES}*period}}"
    power = f"v({source.node})*i({source.element})"
    return [
        f"B{source.name}_p {source.name}_p 0 V = max(-{power}, 0)",
        f"B{source.name}_n {source.name}_n 0 V = max({power}, 0)",
        f".meas tran m_{source.name}_drawn integ v({source.name}_p) from={start} to={stop}",
        f".meas tran m_{source.name}_returned integ v({source.name}_n) from={start} to={stop}",
    ]


def form_lines(form):
    lines = [f"* {form.title}: " + ", ".join(form.stages)]
    found = sources(form)
    clocks = [source for source in found if source.kind == "clock"]
    lines += [clock_line(source, stage) for stage, source in enumerate(clocks, 1)]
    lines += [f"{source.element} {source.node} 0 {{vdd}}" for source in found if source.kind == "well"]
    lines += input_lines(form.key, "edge")
    lines += [instance(form, stage) for stage in range(1, len(form.stages) + 1)]
    lines += [f"C{form.key}_y{LOADED} {form.key}_y{LOADED} 0 {LOAD}",
              f"C{form.key}_yb{LOADED} {form.key}_yb{LOADED} 0 {LOAD}"]
    return lines


def cmos_lines(kit_name=kit.KIT):
    ports = kit_ports(CMOS_CELL, kit_name)
    lines = [f"* CMOS reference: five {CMOS_CELL}, one VDD source each"]
    lines += [f"V{CMOS_KEY}_vdd{stage} {CMOS_KEY}_vdd{stage} 0 {{vdd}}" for stage in range(1, STAGES + 1)]
    lines.append(input_lines(CMOS_KEY, "cmos_edge")[0])
    for stage in range(1, STAGES + 1):
        nets = {"A": f"{CMOS_KEY}_a" if stage == 1 else f"{CMOS_KEY}_y{stage - 1}",
                "X": f"{CMOS_KEY}_y{stage}", "VDD": f"{CMOS_KEY}_vdd{stage}", "VSS": "0"}
        if set(ports) != set(nets):
            raise ChainError(f"{CMOS_CELL} has ports {' '.join(ports)}, not {' '.join(nets)}")
        lines.append(f"X{CMOS_KEY}_{stage} " + " ".join(nets[port] for port in ports) + f" {CMOS_CELL}")
    lines.append(f"C{CMOS_KEY}_y{STAGES} {CMOS_KEY}_y{STAGES} 0 {LOAD}")
    return lines


def saved():
    vectors = []
    for key, found in all_sources().items():
        for source in found:
            vectors += [f"v({source.node})", f"i({source.element})"]
    for form in FORMS:
        for stage in range(1, len(form.stages) + 1):
            vectors += [f"v({form.key}_y{stage})", f"v({form.key}_yb{stage})"]
    vectors += [f"v({CMOS_KEY}_y{stage})" for stage in range(1, STAGES + 1)]
    return vectors


def deck(kit_name=kit.KIT):
    rule = "* " + "-" * 72
    lines = [
        "WALC chain bench, PAL-2N, PAL-2NF1 and PAL-2NF2 beside sg13g2_buf_1",
        rule,
        "* chain.sp  Five-stage adiabatic chains and the CMOS buffer chain",
        rule,
        "* Generated by 'walc benches' from walc/chain.py.",
        "",
        "* vdd and freq come from the sign-off run",
        f".param period={{1/freq}} edge={{period/100}} cmos_edge={CMOS_EDGE}",
        "* Gear integration keeps the capacitor currents of the CMOS edges from",
        "* ringing, which splits their power into false drawn and returned parts.",
        ".options reltol=1e-4 method=gear",
        "",
    ]
    for form in FORMS:
        lines += form_lines(form) + [""]
    lines += cmos_lines(kit_name) + [""]

    lines.append("* power of every source, drawn and returned")
    for found in all_sources().values():
        for source in found:
            lines += meter_lines(source)
    lines += [""] + spice.transient_lines(1000, PERIODS, RAW, saved())
    return "\n".join(lines) + "\n"


def write_deck(folder, kit_name=kit.KIT):
    path = Path(folder) / "chain.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck(kit_name))
    return path


# ------------------------------------------------------------------------
# figures of one run
# ------------------------------------------------------------------------

def input_bits(waves, key, vdd, period):
    """Bit of each cycle, read from the input in the middle of PC0's rise."""
    time, wave = vector(waves, "time"), vector(waves, f"v({key}_a)")
    bits = []
    for cycle in range(SETTLE + CYCLES):
        if cycle < SETTLE:
            bits.append(None)
            continue
        level = float(np.interp(cycle * period + period / 2, time, wave))
        if 0.1 * vdd < level < 0.9 * vdd:
            raise ChainError(f"input {key}_a is {level:.3f} V in cycle {cycle}, not a bit")
        bits.append(int(level > vdd / 2))
    return bits


def form_levels(waves, form, vdd, period):
    bits = input_bits(waves, form.key, vdd, period)
    time = vector(waves, "time")
    found = {}
    for stage in range(1, len(form.stages) + 1):
        found[stage] = stage_levels(time, vector(waves, f"v({form.key}_pc{stage})"),
                                    vector(waves, f"v({form.key}_y{stage})"),
                                    vector(waves, f"v({form.key}_yb{stage})"),
                                    bits, vdd, period, offset(stage, period))
    return found


def cmos_works(waves, vdd, period):
    bits = input_bits(waves, CMOS_KEY, vdd, period)
    time, last = vector(waves, "time"), vector(waves, f"v({CMOS_KEY}_y{STAGES})")
    for cycle, bit in enumerate(bits):
        if bit is None:
            continue
        level = float(np.interp((cycle + 0.9) * period, time, last))
        if (bit and level < 0.9 * vdd) or (not bit and level > 0.1 * vdd):
            return 0
    return 1


def energies(waves, period, rule=None):
    """(drawn, returned) of every source over the judged cycles, by numpy."""
    time = vector(waves, "time")
    start, stop = ENERGY_START * period, (ENERGY_START + CYCLES) * period
    found = {}
    for key, group in all_sources().items():
        for source in group:
            found[source.name] = source_energy(time, vector(waves, f"v({source.node})"),
                                               vector(waves, f"i({source.element})"), start, stop,
                                               rule)
    return found


def dissipation(energy, group):
    return sum(energy[source.name][0] - energy[source.name][1] for source in group)


def measured(log):
    """(drawn, returned) of every source from the deck's .meas lines."""
    values = measures(log, "m_")
    found = {}
    for group in all_sources().values():
        for source in group:
            try:
                found[source.name] = (values[f"m_{source.name}_drawn"],
                                      values[f"m_{source.name}_returned"])
            except KeyError as missing:
                raise ChainError(f"the log has no .meas {missing.args[0]}")
    return found


def figures(waves, log, vdd, freq):
    """Figures of one run as (name, value) pairs, energies in fJ per cycle."""
    period = 1 / freq
    numpy_energy = energies(waves, period)
    meas_energy = measured(log)
    groups = all_sources()
    totals = [(key, [source.name for source in group]) for key, group in groups.items()]
    percent, _ = agreement(meas_energy, numpy_energy, totals)

    # the trapezoid rule alone, against the rule of both integrations
    trapezoid_energy = energies(waves, period, trapezoid)
    quadrature = max(abs(dissipation(trapezoid_energy, group) / dissipation(numpy_energy, group) - 1)
                     for group in groups.values())

    femto = 1e15 / CYCLES
    rows = []
    per_stage = {key: dissipation(numpy_energy, group) * femto / STAGES
                 for key, group in groups.items()}
    for form in FORMS:
        levels = form_levels(waves, form, vdd, period)
        loaded = levels[LOADED]
        clocks = [s.name for s in groups[form.key] if s.kind == "clock"]
        drawn = sum(numpy_energy[name][0] for name in clocks)
        returned = sum(numpy_energy[name][1] for name in clocks)
        rows += [
            (f"{form.key}_logic0_v", loaded.logic0),
            (f"{form.key}_hold0_v", loaded.hold0),
            (f"{form.key}_idle_v", loaded.idle),
            (f"{form.key}_droop_v", loaded.droop),
            (f"{form.key}_works", min(level.works for level in levels.values())),
            (f"{form.key}_energy_fj", per_stage[form.key]),
            (f"{form.key}_energy_ratio", per_stage[form.key] / per_stage[CMOS_KEY]),
            (f"{form.key}_returned_pct", 100 * returned / drawn),
        ]
        for stage, level in levels.items():
            rows += [(f"{form.key}_s{stage}_logic0_v", level.logic0),
                     (f"{form.key}_s{stage}_hold0_v", level.hold0),
                     (f"{form.key}_s{stage}_idle_v", level.idle),
                     (f"{form.key}_s{stage}_droop_v", level.droop),
                     (f"{form.key}_s{stage}_works", level.works)]
    rows += [(f"{CMOS_KEY}_energy_fj", per_stage[CMOS_KEY]),
             (f"{CMOS_KEY}_works", cmos_works(waves, vdd, period)),
             ("energy_agreement_pct", percent),
             ("energy_quadrature_pct", 100 * quadrature)]
    for group in groups.values():
        for source in group:
            drawn, returned = numpy_energy[source.name]
            rows += [(f"{source.name}_drawn_fj", drawn * femto),
                     (f"{source.name}_returned_fj", returned * femto),
                     (f"{source.name}_net_fj", (drawn - returned) * femto)]
    return rows
