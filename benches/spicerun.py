"""ngspice runs for the benches and the design scripts."""

import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
# The blocks drawn in layout/ and the folder of each one's extraction. The ring's 611 fingers are
# merged back into one instance for each schematic device; the detector, pump, divider and output
# buffer run from Magic's own netlist. The drawn blocks' schematics carry no wire loads, so a run never
# reads them.
DRAWN = {"pfd": ROOT / "build/extracted", "cp": ROOT / "build/extracted", "vco": ROOT / "build/merged",
         "div": ROOT / "build/extracted", "outbuf": ROOT / "build/extracted"}
# The levels above the blocks in analog/, which decks read as text and which are no cells
LEVELS = ("dobrix", "monitor")

# Crossings run outside CI, beside the specification's three corners
CROSSINGS = {
    "ss_1v14_m40c": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs"),
    "ff_1v14_125c": dict(process="ff", vdd=1.14, temp=125, res="bcs", cap="bcs"),
    "ss_1v14_125c_bcs": dict(process="ss", vdd=1.14, temp=125, res="bcs", cap="bcs"),
    "ff_1v26_m40c_wcs": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs"),
    "sf_1v14_m40c": dict(process="sf", vdd=1.14, temp=-40, res="typ", cap="typ"),
    "fs_1v14_m40c": dict(process="fs", vdd=1.14, temp=-40, res="typ", cap="typ"),
    "tt_1v26_m40c": dict(process="tt", vdd=1.26, temp=-40, res="typ", cap="typ"),
    "tt_1v14_125c": dict(process="tt", vdd=1.14, temp=125, res="typ", cap="typ"),
}

# Every crossing of the supply and temperature ranges with typical, slow and fast transistors, the
# passives at the transistors' side (slow with wcs, fast with bcs), for the loop-gain sweep outside CI
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
SUPPLY_TEMPERATURE = {f"{process}_{vdd:.2f}_{'m' if temp < 0 else ''}{abs(temp)}c".replace(".", "v", 1):
                      dict(process=process, vdd=vdd, temp=temp, res=side, cap=side)
                      for process, side in PASSIVES.items() for vdd in (1.14, 1.2, 1.26) for temp in (-40, 25, 125)}

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)


class SimulationError(RuntimeError):
    pass


def corners():
    """The specification's corners, the crossings and the supply and temperature grid, by name."""
    text = (ROOT / "signoff/dobrix.limits.toml").read_text()
    found = {}
    for corner in tomllib.loads(text)["corner"]:
        found[corner["name"]] = dict(process=corner["process"], vdd=corner["vdd"], temp=corner["temp"],
                                     res=corner.get("res", "typ"), cap=corner.get("cap", "typ"))
    return SUPPLY_TEMPERATURE | found | CROSSINGS


def corner_header(name, seed=None):
    """Model and corner lines for a run outside signoff, in the form that signoff gives."""
    corner = corners()[name]
    end = "_mismatch" if seed else ""
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}{end}",
             f".lib {MODELS}/cornerRES.lib res_{corner['res']}{end}",
             f".lib {MODELS}/cornerCAP.lib cap_{corner['cap']}{end}",
             f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def context():
    """(corner name, vdd, header text): signoff's when a bench runs under it, else from CORNER."""
    if os.environ.get("SIGNOFF_HEADER"):
        name = os.environ["SIGNOFF_CORNER"]
        return name, float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]).read_text()
    name = os.environ.get("CORNER", "tt_1v20_25c")
    return name, corners()[name]["vdd"], corner_header(name)


def cells_netlist(schematics=()):
    """The block subcircuits. Under signoff: its netlist, and the blocks named in schematics that it
    lacks from their files in analog/. Outside signoff: the drawn blocks' extractions from the folders
    in DRAWN (make layout), and every other block from analog/. A drawn block is never read from its
    schematic."""
    blocks = sorted(path.stem for path in (ROOT / "analog").glob("*.spice") if path.stem not in LEVELS)
    if os.environ.get("SIGNOFF_NETLIST"):
        text, wanted = Path(os.environ["SIGNOFF_NETLIST"]).read_text(), list(schematics)
    else:
        text, wanted = "", blocks
        for cell, folder in DRAWN.items():
            path = folder / f"{cell}.spice"
            if not path.exists():
                raise SimulationError(f"{path} is missing: run make layout")
            text += path.read_text() + "\n"
    held = subcircuits(text)
    for cell, view in views(text).items():
        if cell in held and view != "extracted":
            raise SimulationError(f"the netlist holds the drawn block {cell} as a schematic, which has no wire "
                                  "loads: simulate its extraction")
    for name in wanted:
        if name not in held:
            if name in DRAWN:
                raise SimulationError(f"the drawn block {name} is missing from the netlist, and its schematic, "
                                      "which has no wire loads, is never simulated")
            text += "\n" + (ROOT / "analog" / f"{name}.spice").read_text()
    return text


def extracted(cells, held=None):
    """The drawn blocks among held (every block when held is None) that the netlist holds extracted."""
    return [cell for cell, view in views(cells).items() if view == "extracted" and (held is None or cell in held)]


def source(cells, held=None):
    """Where a bench's figures come from, for its first line."""
    drawn = extracted(cells, held)
    return "the schematic" + (f" with the extracted {' and '.join(drawn)}" if drawn else "")


def deck_blocks(deck, cells):
    """The subcircuits that a deck instantiates outside its own subcircuits, and every one below them."""
    library = subcircuits(cells + "\n" + deck)
    text = re.sub(r"\n[ \t]*\+", " ", deck)
    text = re.sub(r"(?ims)^\s*\.subckt\b.*?^\s*\.ends\b[^\n]*$", "", text)
    pending = [words for words in (line.split(";")[0].split() for line in text.splitlines()) if words]
    found = set()
    while pending:
        words = pending.pop()
        if not words[0].lower().startswith("x"):
            continue
        name = [word for word in words[1:] if "=" not in word][-1].lower()
        if name in library and name not in found:
            found.add(name)
            pending += library[name][1]
    return found


def views(cells):
    """{block: 'extracted' or 'schematic'} for the drawn blocks in a netlist."""
    found = {}
    for cell in DRAWN:
        match = re.search(rf"(?im)^\*[^\n]*\bextracted\b[^\n]*\n(?:\*[^\n]*\n)*\.subckt\s+{cell}\b", cells)
        found[cell] = "extracted" if match else "schematic"
    return found


def spiceinit(folder):
    """A start-up file for one run folder: kit models, one thread."""
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# Every time-out of a run is tripled: the machines that CI runs on differ in speed, and on a slower one the
# divider's runs took 95 to 173 s against 41 to 49 s where its time-outs were set (Run time)
PATIENCE = 3


def run(deck, folder, name="run", minutes=60):
    """Run one deck in batch mode in its own folder; return the log, raising on any ngspice error. The time-out is
    minutes times PATIENCE."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, text=True,
                              capture_output=True, timeout=minutes * PATIENCE * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}/{name}.sp ran past {minutes * PATIENCE} min") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode or found:
        where = found.group(0) if found else f"exit {done.returncode}"
        raise SimulationError(f"{folder}/{name}.sp failed: {where}; see {name}.log")
    return log


class Session:
    """One ngspice process driven through its pipe, so that a run can stop, be read, and go on."""

    def __init__(self, text, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        spiceinit(self.folder)
        (self.folder / f"{name}.sp").write_text(text)
        environment = os.environ | {"SPICE_USERINIT_DIR": str(self.folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, env=environment, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1)
        self.count = 0
        self.send("echo loaded")

    def send(self, *commands):
        """Run commands and return their output; any ngspice error ends the session."""
        self.count += 1
        mark = f"done{self.count}"
        self.process.stdin.write("\n".join(commands) + f"\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            self.close()
            raise SimulationError(f"ngspice ended during: {'; '.join(commands)}")
        output = "".join(lines)
        found = ERROR.search(output)
        if found:
            self.close()
            raise SimulationError(f"{self.folder}: {found.group(0).strip()} during: {'; '.join(commands)}")
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        if not self.log.closed:
            self.log.close()


def commit_label():
    """The checkout's short commit, and whether its tracked files differ from it."""
    def git(*words):
        return subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True,
                              check=True).stdout.strip()
    try:
        commit, changes = git("rev-parse", "--short", "HEAD"), git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + (" with uncommitted changes" if changes else "")


def cpu_seconds():
    """User and system time of the ngspice runs (and other children) that have ended."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def positional(words):
    """The words of an element line after its name and before its first parameter: for an X line, its nets and
    then its subcircuit or model."""
    found = []
    for word in words[1:]:
        if "=" in word:
            break
        found.append(word)
    return found


def subcircuits(cells):
    """{name: (ports, element lines as word lists)} of a netlist's subcircuits, names and ports in lower case."""
    text = re.sub(r"\n[ \t]*\+", " ", cells)
    found, body = {}, None
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            body = []
            found[words[1].lower()] = ([word.lower() for word in words[2:] if "=" not in word], body)
        elif key.startswith(".ends"):
            body = None
        elif body is not None:
            body.append(words)
    return found


MEASURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)")


def measures(log):
    """The 'name = number' lines of a log, as floats."""
    return {name.lower(): float(value) for name, value in MEASURE.findall(log)}


def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name."""
    data = Path(path).read_bytes()
    names, points, count = [], 0, 0
    lines = iter(data.split(b"\n"))
    header_length = 0
    for line in lines:
        header_length += len(line) + 1
        text = line.decode("latin-1")
        if text.startswith("No. Variables:"):
            count = int(text.split(":")[1])
        elif text.startswith("No. Points:"):
            points = int(text.split(":")[1])
        elif text.startswith("Flags:") and "complex" in text:
            raise SimulationError(f"{path}: complex raw files are not read here")
        elif text.startswith("Variables:"):
            for _ in range(count):
                row = next(lines)
                header_length += len(row) + 1
                names.append(row.decode("latin-1").split()[1].lower())
        elif text.startswith("Binary:"):
            break
    else:
        raise SimulationError(f"{path}: no binary section")
    values = np.frombuffer(data, dtype="<f8", count=points * count, offset=header_length)
    if values.size != points * count:
        raise SimulationError(f"{path}: {values.size} values for {points} points of {count} vectors")
    table = values.reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}
