"""The kit's models for kirlo's own ngspice runs, and the corners of the locked specification.

A `.lib` call on the combined library takes about 6 s to load; including the files that the
corner's section lists takes about 0.3 s, so every run here does the latter.
"""

import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cdc_frontend.limits.toml"


class KitError(RuntimeError):
    pass


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"no combined model library at {path}")
    return path


def section(name):
    """The .param and .include lines of one section of the combined library, with absolute paths."""
    path = library()
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.lower() == f".lib {name}":
            inside = True
            continue
        if inside and line.lower().startswith(".endl"):
            break
        if not inside or not line or line.startswith("*"):
            continue
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            lines.append(f".include {path.parent / target}")
        elif line.lower().startswith(".param"):
            lines.append(line)
        else:
            raise KitError(f"unexpected line in section {name} of {path}: {raw!r}")
    if not inside:
        raise KitError(f"no section {name} in {path}")
    if not lines:
        raise KitError(f"section {name} of {path} is empty")
    return lines


def corners():
    """The corners of the locked specification, in its order."""
    with open(LIMITS, "rb") as handle:
        data = tomllib.load(handle)
    return data["corner"]


def corner(name):
    for entry in corners():
        if entry["name"] == name:
            return entry
    raise KitError(f"no corner {name} in {LIMITS}")


def header(entry):
    """Model lines and temperature of one corner: the process section with its res and cap parameters."""
    lines = section(entry["process"])
    swaps = {"res": "parameters_res_nom.spice", "cap": "parameters_cap_nom.spice"}
    for key, nominal in swaps.items():
        level = entry.get(key)
        if level is None:
            continue
        if level not in ("high", "low"):
            raise KitError(f"corner {entry['name']}: {key} = {level!r}, not high or low")
        found = [k for k, line in enumerate(lines) if line.endswith(nominal)]
        if len(found) != 1:
            raise KitError(f"section {entry['process']} has no single {nominal}")
        lines[found[0]] = lines[found[0]].replace(nominal, nominal.replace("_nom", f"_{level}"))
    lines.append(f".temp {entry['temp']}")
    return "\n".join(lines)


def run(deck, folder):
    """Run one deck with ngspice in batch mode in its own folder; return what it printed.

    The deck must set num_threads=1 itself. Raises KitError when ngspice fails or reports an error.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # HSPICE compatibility makes BSIM4 bin a multi-finger device on its finger width, as the kit's
    # spinit asks; without it a 4 x 2 um pfet bins as 8 um wide and carries 40 percent less current
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)
    if result.returncode != 0:
        raise KitError(f"ngspice failed ({result.returncode}) in {folder}:\n{output[-2000:]}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "could not find a valid modelname" in lowered:
            raise KitError(f"ngspice reported an error in {folder}: {line}")
    return output


def measures(output, names):
    """The values that ngspice printed as 'name = number' for each name; a missing one raises."""
    found = {}
    for line in output.splitlines():
        if "=" not in line:
            continue
        key, _, rest = line.partition("=")
        key = key.strip().lower()
        if key in names and rest.split():
            try:
                found[key] = float(rest.split()[0])
            except ValueError:
                continue
    missing = [name for name in names if name not in found]
    if missing:
        raise KitError(f"ngspice did not print {', '.join(missing)}")
    return found
