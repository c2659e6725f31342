import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
SIM_ARGS = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")')


class SimulationError(RuntimeError):
    pass


def environment(name: str, bench: str) -> str:
    """A variable that signoff sets for a command bench; a bench without it stops."""
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{bench}: {name} is not set")
    return value


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimulationError(f"no ihp-sg13g2 kit under {root}")
    return kit


def write_spiceinit(folder: Path) -> None:
    kit = kit_root()
    osdi = kit / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / model).is_file():
            raise SimulationError(f"missing kit model {osdi / model}")
        lines.append(f"osdi {osdi / model}")
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} "
                 f"{kit / 'libs.ref/sg13g2_stdcell/spice'} )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def parse_figures(text: str) -> dict:
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def link_cosim_files(deck: str, folder: Path) -> str:
    """The deck with each d_cosim file linked into folder and named relative to it.

    ngspice lowers the case of sim_args, so a path with a capital letter would not be found and
    the logic outputs would stay unknown. A lower-case name in the run folder survives.
    """
    def link(match):
        target = Path(match.group(2))
        if not target.is_absolute():
            return match.group(0)
        if not target.is_file():
            raise SimulationError(f"no co-simulation file {target}")
        place = folder / f"cosim_{len(links)}.vvp"
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        links.append(place)
        return f"{match.group(1)}./{place.name}{match.group(3)}"

    links = []
    return SIM_ARGS.sub(link, deck)


def run(deck: str, folder: Path, name: str, expect: tuple = (), timeout: int = 1800) -> dict:
    """Run one deck in folder and return the figures it printed.

    Every name in expect must be printed, else the run counts as failed.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.cir"
    path.write_text(link_cosim_files(deck, folder))
    log = folder / f"{name}.log"
    try:
        completed = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                   text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    output = completed.stdout + completed.stderr
    log.write_text(output)
    failure = re.search(r"^.*(Error|error:|simulation\(s\) aborted|Timestep too small).*$",
                        output, re.MULTILINE)
    if completed.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {completed.returncode}"
        raise SimulationError(f"{name}: {reason} (log {log})")
    figures = parse_figures(output)
    missing = [key for key in expect if key not in figures]
    if missing:
        raise SimulationError(f"{name}: no figure {', '.join(missing)} (log {log})")
    return figures


def subcircuit(path: Path, name: str) -> str:
    """The text of one .subckt block of a SPICE file, from its .subckt line to its .ends."""
    lines, inside = [], False
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(lines) + "\n"
    raise SimulationError(f"no subcircuit {name} in {path}")


def bench_text(path: str) -> str:
    """A bench include with the names that signoff fills in its own decks, $ROOT and $PDK_ROOT."""
    text = (ROOT / path).read_text()
    return text.replace("$PDK_ROOT", str(kit_root().parent)).replace("$ROOT", str(ROOT))


def channel_parents() -> str:
    """Levels above the listed cells, which the command benches write into their decks.

    The parent ctia joins the two drawn CTIA halves, so it is never a listed cell and the
    netlist that signoff gives holds only its halves.
    """
    return subcircuit(Path("spice/ctia.spice"), "ctia")
