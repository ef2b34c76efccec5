# ------------------------------------------------------------------------
# spice.py  ngspice decks, corners and batch runs
# ------------------------------------------------------------------------

import os
import queue
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from walc import kit


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float


# corners of the Liberty files
CORNERS = {
    "typ_1p20V_25C":   Corner("typ_1p20V_25C",   "mos_tt", 1.20,  25),
    "slow_1p08V_125C": Corner("slow_1p08V_125C", "mos_ss", 1.08, 125),
    "slow_1p08V_m40C": Corner("slow_1p08V_m40C", "mos_ss", 1.08, -40),
}

# compiled device models of the kit
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# accuracy of every characterisation run
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17"


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise SpiceError(f"no corner {name}; corners are {', '.join(CORNERS)}")


def models_folder(kit_name=kit.KIT):
    folder = kit.kit_root(kit_name) / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise SpiceError(f"cornerMOSlv.lib not found under {folder / 'models'}")
    return folder


def write_spiceinit(folder, kit_name=kit.KIT):
    """Start-up file of a run folder: the kit's compiled models and one thread."""
    osdi = models_folder(kit_name) / "osdi"
    lines = ["set num_threads=1"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise SpiceError(f"compiled model {name} not found under {osdi}")
        lines.append(f"osdi '{osdi / name}'")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def header(title, corner_name, netlist, kit_name=kit.KIT):
    chosen = corner(corner_name)
    library = models_folder(kit_name) / "models" / "cornerMOSlv.lib"
    if not Path(netlist).is_file():
        raise SpiceError(f"netlist {netlist} not found; run 'make extract' first")
    return "\n".join([
        f"* {title}",
        f".lib '{library}' {chosen.section}",
        f".temp {chosen.temperature}",
        f".param vdd={chosen.vdd}",
        f".include '{Path(netlist).resolve()}'",
        OPTIONS,
    ])


def transient_lines(divisor, periods, raw, vectors):
    """A transient of whole periods at a largest step of period/divisor, written to a raw file."""
    return [
        f".tran {{period/{divisor}}} {{{periods}*period}} 0 {{period/{divisor}}}",
        "",
        ".control",
        "run",
        f"write {raw} " + " ".join(vectors),
        "quit",
        ".endc",
        "",
        ".end",
    ]


def subckt_ports(netlist, cell):
    """Port order of a cell in a SPICE netlist."""
    lines = Path(netlist).read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            ports = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise SpiceError(f"no subcircuit {cell} in {Path(netlist).name}")


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def failures(log):
    """Lines of an ngspice log that tell of an error or an aborted run."""
    found = []
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered \
                or "timestep too small" in lowered or "aborted" in lowered:
            found.append(line.strip())
    return found


def run(deck, folder, kit_name=kit.KIT):
    """Run one deck in batch in its own folder; an error or a missing output fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, kit_name)
    path = folder / "deck.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the PATH")
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}")
    for line in failures(log):
        raise SpiceError(f"{folder}: {line}")
    return log


class Session:
    """One ngspice in pipe mode that keeps a circuit loaded for batches of commands.

    Raw files are written in binary. Each batch ends with an echoed
    marker, and the log of every batch is appended to session.log in the
    folder. An error line, or ngspice ending before the marker, fails the
    batch.
    """

    def __init__(self, lines, folder, kit_name=kit.KIT):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder, kit_name)
        (self.folder / "circuit.sp").write_text("\n".join(lines + [".end", ""]))
        (self.folder / "session.log").write_text("")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            raise SpiceError("ngspice is not on the PATH")
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self.read, daemon=True)
        self.reader.start()
        self.count = 0
        self.run(["set noaskquit", "set filetype=binary", "source circuit.sp"])

    def read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run(self, commands):
        """Send a batch of control lines and wait for its end; returns its log."""
        self.count += 1
        marker = f"walc batch {self.count} done"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SpiceError(f"ngspice ended before batch {self.count} in {self.folder}")
        got = []
        while True:
            line = self.lines.get()
            if line is None:
                raise SpiceError(f"ngspice ended during batch {self.count} in {self.folder}")
            got.append(line)
            if line.strip() == marker:
                break
        log = "".join(got)
        with open(self.folder / "session.log", "a") as written:
            written.write(log)
        for line in failures(log):
            raise SpiceError(f"{self.folder}: {line}")
        return log

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            self.process.wait()
        self.reader.join()
