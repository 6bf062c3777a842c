"""Deck assembly and ngspice runs for the command benches of the vco."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"missing {', '.join(missing)}: run this bench through signoff")
    return {name: os.environ[name] for name in names}


def assemble(deck, env):
    """Put the corner's models and cells in front of a bench deck written for signoff."""
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include "):
            target = line.split(None, 1)[1].strip()
            if not target.startswith("/"):
                target = str(ROOT / target)
            line = f".include {target}"
        body.append(line.replace("$ROOT", str(ROOT)))
    head = [lines[0],
            f".include {env['SIGNOFF_HEADER']}",
            f".include {KIT_CELLS}",
            f".include {env['SIGNOFF_NETLIST']}"]

    # the corner's own parameters again after the fixture's defaults, as signoff does for a deck
    header = Path(env["SIGNOFF_HEADER"]).read_text().splitlines()
    last = max(index for index, line in enumerate(header) if line.lower().startswith(".include"))
    overrides = [line for line in header[last + 1:] if line.lower().startswith(".param")]
    end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
    body = body[:end] + overrides + body[end:]
    return "\n".join(head + body) + "\n"


def run(name, text, env, changes=()):
    """Write a deck into the run folder, apply parameter changes and start ngspice."""
    for old, new in changes:
        if old not in text:
            raise SystemExit(f"{name}: '{old}' not found in the deck")
        text = text.replace(old, new)
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def figures(name, process, env):
    """Wait for a run and return its 'name = number' lines."""
    status = process.wait()
    folder = Path(env["SIGNOFF_DIR"]) / name
    text = (folder / f"{name}.log").read_text(errors="replace")
    if status != 0:
        sys.stderr.write(text[-2000:])
        raise SystemExit(f"{name}: ngspice exited with {status}")
    found = {}
    for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M):
        found[match.group(1)] = float(match.group(2))
    return found, folder


def instances(env, cell):
    """Instance lines of one subcircuit of the netlist, as lower-case words."""
    text = re.sub(r"\n\+", " ", Path(env["SIGNOFF_NETLIST"]).read_text())
    inside, found = False, []
    for line in text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and len(words) > 5:
            found.append(words)
    return found


def drain_currents(env, cell, path, gate, high, low):
    """ngspice vectors of the current through every device of one subcircuit of the netlist with that
    gate, between high and low, so a drawn device's fingers count as well as the schematic's instance."""
    found = [f"@m.{path}.{words[0]}.m{words[5]}[id]" for words in instances(env, cell)
             if words[2] == gate and {words[1], words[3]} == {high, low}]
    if not found:
        raise SystemExit(f"no device of {cell} has its gate on {gate} between {high} and {low}")
    return found


def supply_currents(env, cell, path, supply):
    """ngspice vectors of the current through every transistor of one subcircuit with its source or drain on
    the supply and the other elsewhere, which together carry the subcircuit's current from that supply."""
    found = [f"@m.{path}.{words[0]}.m{words[5]}[id]" for words in instances(env, cell)
             if "fet" in words[5] and (words[1] == supply) != (words[3] == supply)]
    if not found:
        raise SystemExit(f"no transistor of {cell} has its source or drain on {supply}")
    return found


def resistor_currents(env, cell, path, one, other):
    """ngspice vectors of the current through every kit resistor of one subcircuit between two nets,
    read at the body of the kit's model."""
    found = [f"@r.{path}.{words[0]}.rbody[i]" for words in instances(env, cell)
             if words[4].startswith("sky130_fd_pr__res") and {words[1], words[2]} == {one, other}]
    if not found:
        raise SystemExit(f"no resistor of {cell} lies between {one} and {other}")
    return found


def current_lines(name, vectors):
    """Control lines that save the devices' currents and sum them into one vector after the run.
    A finger that the extraction turned round reads with the same sign, because the model swaps its
    source and drain, so every term is added."""
    saves = [f"save {vector}" for vector in vectors]
    return saves, [f"let {name} = 0"] + [f"let {name} = {name} + {vector}" for vector in vectors]


# the loop's part: the VCTRL that tunes the channel at code 16, the search's first trial
BAND_CODE = "bit0=0 bit1=0 bit2=0 bit3=0 bit4=1"
BAND_FIRST = (0.35, 0.75)
BAND_RUN = "tran 10p 160n 0 10p"
BAND_WINDOW = (100e-9, 160e-9)


def band_target(env=None):
    """Channel frequency in Hz, 2.440 GHz unless the run sets f_band_ghz."""
    text = os.environ.get("SIGNOFF_F_BAND_GHZ", "2.44")
    try:
        return float(text) * 1e9
    except ValueError:
        raise SystemExit(f"f_band_ghz {text!r} is not a frequency in GHz")


def band_vctrl(env, name="band"):
    """Two short forced runs, the level interpolated between them, then one more run there and the
    parabola through all three. Prints each run's frequency and returns the VCTRL."""
    sys.path.insert(0, str(ROOT))
    from vcolib import MeasureError, wrdata
    from vcolib.band import level
    from vcolib.waves import differential, frequency, window

    target = band_target(env)
    text = assemble(ROOT / "benches" / "forced.sp", env)

    def start(index, vctrl):
        changes = [("vctrl_dc=0.9", f"vctrl_dc={vctrl:.4f}"), ("bit0=1 bit1=1 bit2=1 bit3=1 bit4=1", BAND_CODE),
                   ("tran 10p 400n 0 10p", BAND_RUN)]
        return run(f"{name}{index}", text, env, changes)

    def hertz(index, process):
        _, folder = figures(f"{name}{index}", process, env)
        try:
            data = wrdata.read(folder / "forced.txt", ["v(outp)", "v(outn)"])
            found = frequency(*window(*differential(data), *BAND_WINDOW))
        except MeasureError as error:
            raise SystemExit(f"{name}{index}: {error}")
        return found

    points = []
    processes = [start(index, vctrl) for index, vctrl in enumerate(BAND_FIRST)]
    for index, (vctrl, process) in enumerate(zip(BAND_FIRST, processes)):
        points.append((vctrl, hertz(index, process)))
    try:
        guess = level(points, target)
        points.append((guess, hertz(2, start(2, guess))))
        found = level(points, target)
    except MeasureError as error:
        raise SystemExit(f"{name}: {error}")
    for vctrl, value in points:
        print(f"{name}: code 16, VCTRL {vctrl:.4f} V, {value / 1e9:.4f} GHz")
    print(f"{name}: {target / 1e9:.4f} GHz at VCTRL {found:.4f} V")
    return found
