"""ngspice runs of the command benches, on the corner and cells that the sign-off gives them."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
FAILURES = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|no such vector|"
    r"could not find|unknown subckt|unable to find definition",
    re.IGNORECASE | re.MULTILINE,
)


class SpiceError(RuntimeError):
    pass


def signoff_file(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SpiceError(f"SIGNOFF_{name} is not set: run this bench through signoff")
    path = Path(value)
    if not path.is_file():
        raise SpiceError(f"SIGNOFF_{name} names {path}, which does not exist")
    return path


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _resolve_includes(text, base):
    def absolute(match):
        target = match.group(2)
        if target.startswith("/"):
            return match.group(0)
        return f"{match.group(1)}{(base / target).resolve()}"

    return re.sub(r"^(\s*\.include\s+)(\S+)", absolute, text, flags=re.IGNORECASE | re.MULTILINE)


def deck(bench, params, control):
    """One run: the corner's header, the cells, a bench body from benches/, its parameters
    (after the body, so that they override its defaults) and its .control block."""
    body_path = ROOT / "benches" / bench
    body = body_path.read_text().splitlines()
    title, body = body[0], "\n".join(body[1:])
    if re.search(r"^\s*\.(end|control)\b", body, re.IGNORECASE | re.MULTILINE):
        raise SpiceError(f"{body_path} must hold only the circuit, without .control or .end")
    lines = [
        title,
        f".include {signoff_file('HEADER')}",
        f".include {signoff_file('NETLIST')}",
        _resolve_includes(body, body_path.parent),
        *(f".param {name}={value}" for name, value in params.items()),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        control.strip(),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"]
    for name in OSDI:
        path = kit / f"{name}.osdi"
        if not path.is_file():
            raise SpiceError(f"the kit's compiled model {path} is missing")
        lines.append(f"osdi '{path}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, text, timeout=900):
    """Runs one deck in folder and returns its log; any ngspice error fails the bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck_path} ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice stopped with code {result.returncode} on {deck_path}")
    found = FAILURES.search(log)
    if found:
        raise SpiceError(f"ngspice reported '{found.group(0).strip()}' on {deck_path}")
    return log
