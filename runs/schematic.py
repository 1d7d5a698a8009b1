import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PROJECT_CONFIG = ROOT / "signoff" / "wisp_column.toml"
DRAWN = re.compile(r'^(layout|parasitics) = .*\n', re.MULTILINE)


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
