"""Small ngspice runner"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
LEAF_CELLS = ("lna_core", "lna_bias", "lna_follower")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


class SimulationError(RuntimeError):
    pass


def corners():
    """Corners of the locked limits file, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_header(corner, seed=1):
    """Model and corner lines for a run outside signoff, as signoff writes them.

    corner is a locked corner's name, or a dict with name, process, temp and vdd (and res and
    cap, typ if left out) for a crossing that the locked corners do not hold."""
    if isinstance(corner, str):
        corner = dict(corners()[corner], name=corner)
    for key in ("name", "process", "temp", "vdd"):
        if key not in corner:
            raise SimulationError(f"corner {corner.get('name', '?')} has no {key}")
    lines = [
        f"* {corner['name']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {MODELS}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def signoff_sources():
    """Header and cell netlist given by signoff, or None outside a signoff run."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header and not netlist:
        return None
    if not (header and netlist):
        raise SimulationError("only one of SIGNOFF_HEADER and SIGNOFF_NETLIST is set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"signoff file missing: {path}")
    return header, netlist


def leaf_netlist():
    """Include lines for the schematic leaf cells, for runs outside signoff."""
    lines = [f".include {ROOT}/circuits/{cell}.spice\n" for cell in LEAF_CELLS]
    return "".join(lines) + f".include {ROOT}/circuits/wiring_schematic.spice\n"


def preamble(corner=None):
    """Models, corner and leaf cells: signoff's inside a run, else the given corner's."""
    sources = signoff_sources()
    if sources:
        header, netlist = sources
        return f".include {header}\n.include {netlist}\n"
    if corner is None:
        raise SimulationError("no corner given and no signoff header set")
    return corner_header(corner) + leaf_netlist()


def core_schematic(corner=None):
    """Preamble for a run that keeps the core's schematic and its own wiring estimate.

    Where signoff's netlist leaves lna_core out (its layout stands in the configuration), the
    core's schematic and the estimate are included here. The estimate's switch is set after the
    header, because the last value of a parameter is the one ngspice keeps."""
    text = preamble(corner)
    sources = signoff_sources()
    if not sources:
        return text
    netlist = Path(sources[1]).read_text()
    if re.search(r"^\.subckt\s+lna_core\s", netlist, re.MULTILINE | re.IGNORECASE):
        return text
    return (text + f".include {ROOT}/circuits/lna_core.spice\n"
            f".include {ROOT}/circuits/wiring_schematic.spice\n")


def spice_options(config=ROOT / "signoff" / "lna.toml"):
    """The [spice] options that signoff adds to every simulation."""
    with open(config, "rb") as handle:
        return tomllib.load(handle).get("spice", {}).get("options", "")


def write_spiceinit(folder):
    text = "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"):
        path = OSDI / model
        if not path.is_file():
            raise SimulationError(f"kit model missing: {path}")
        text += f"osdi {path}\n"
    (Path(folder) / ".spiceinit").write_text(text)


def run(deck, folder, name="run", timeout=1800):
    """Run one deck in batch mode and return its log; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=folder, env=env,
            capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    # A singular matrix that gmin stepping gets past is only a warning; a failed step is not
    problems = [line for line in log.splitlines()
                if re.search(r"\berror\b|stepping failed|transient op|iteration limit"
                             r"|timestep too small|no such vector|could not find|not available",
                             line, re.IGNORECASE)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed: {detail} (see {folder / name}.log)")
    return log


def figures(log):
    """Every 'name = number' line of a log, the last value of each name."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def read_table(path):
    """Columns of an ngspice wrdata file (x and y pairs), as a list of rows of floats."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        rows.append([float(item) for item in line.split()])
    if not rows:
        raise SimulationError(f"empty data file: {path}")
    return rows


def read_raw(path):
    """Vectors of the first plot of an ASCII ngspice raw file; complex values stay complex."""
    lines = Path(path).read_text().splitlines()
    names, vectors, index = [], {}, 0
    count = points = None
    while index < len(lines):
        line = lines[index]
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for offset in range(1, count + 1):
                names.append(lines[index + offset].split()[1])
            index += count
        elif line.startswith("Values:"):
            index += 1
            break
        index += 1
    if not names or points is None:
        raise SimulationError(f"no plot in raw file: {path}")
    values = " ".join(lines[index:]).split()
    columns = [[] for _ in names]
    position = 0
    for _ in range(points):
        position += 1
        for column in columns:
            text = values[position]
            position += 1
            if "," in text:
                real, imaginary = text.split(",")
                column.append(complex(float(real), float(imaginary)))
            else:
                column.append(float(text))
    for name, column in zip(names, columns):
        vectors[name] = column
    return vectors
