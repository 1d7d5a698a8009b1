import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PROJECT_CONFIG = ROOT / "signoff" / "wisp_column.toml"
WORK = ROOT / "build" / "sweeps"
DRAWN = re.compile(r'^(layout|parasitics) = .*\n', re.MULTILINE)


def copy_netlist(name):
    """A fresh copy of netlist/ under build/sweeps/NAME, for a sweep to edit."""
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(ROOT / "netlist", folder / "netlist")
    return folder


def schematic_config(name, netlist):
    """The project's configuration on the schematic in netlist/ of a copy, for sweeps that edit it.

    The drawn buffer's layout and parasitics keys are dropped, so the copy's netlists are simulated."""
    text = PROJECT_CONFIG.read_text()
    text, count = DRAWN.subn("", text)
    if count != 2:
        raise SystemExit(f"{PROJECT_CONFIG}: expected one layout and one parasitics key, found {count}")
    folder = Path(netlist).relative_to(ROOT).as_posix()
    text, count = re.subn(r'"netlist/', f'"{folder}/', text)
    if count == 0:
        raise SystemExit(f"{PROJECT_CONFIG}: no schematic in netlist/")
    return f'name = "{name}"\n' + text


def simulate(config, bench, corner, settings):
    command = ["signoff", "sim", str(Path(config).relative_to(ROOT)), bench, "--corner", corner]
    for setting in settings.split():
        command += ["--at", setting]
    # a missed row exits non-zero, which is a result here; a run that printed no figure is
    # caught by printed()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.stdout + result.stderr


def printed(output, figure, program):
    match = re.search(rf"\b{figure}=([-+0-9.eE]+)", output)
    if match is None:
        raise SystemExit(f"{program}: {figure} not printed:\n{output}")
    return float(match.group(1))
