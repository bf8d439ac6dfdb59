# ============================================================================
# corners.py -- corner headers and ngspice set-up for own runs
# ============================================================================
import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "refdrive.limits.toml"
CONFIG = ROOT / "signoff" / "refdrive.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"


def corners():
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def spice():
    """The [spice] section that signoff applies, so that own runs use the same."""
    return tomllib.loads(CONFIG.read_text())["spice"]


def options():
    return spice()["options"]


def header(name, seed=None):
    """Model, temperature and supply cards of one corner, in the form signoff writes them."""
    corner = corners()[name]
    process = corner["process"]
    end = "_mismatch" if seed else ""
    sections = {
        "MOSlv": f"mos_{process}{end}",
        "MOShv": f"mos_{process}{end}",
        "RES": f"res_{corner.get('res', 'typ')}{end}",
        "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {MODELS}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".include {MODELS}/sg13g2_bondpad.lib"]
    lines += [f".option seed={seed or 1} {options()}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def environment():
    """SIGNOFF_* variables for a run outside signoff, so that the command benches see the same names."""
    return {key: value for key, value in os.environ.items() if key.startswith("SIGNOFF_")}


def spiceinit(folder):
    """ngspice start-up file in a run folder: the kit's OSDI models and one thread."""
    osdi = sorted((PDK / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    osdi += [ROOT / path for path in spice().get("osdi", [])]
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(deck, folder):
    """Run a deck in batch mode in its folder. Returns the log text; raises on any error line or a transient operating point."""
    folder = Path(folder)
    if not (folder / ".spiceinit").exists() and "SPICE_USERINIT_DIR" not in os.environ:
        spiceinit(folder)
    env = dict(os.environ, PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower() or "simulation(s) aborted" in line.lower()]

    # A transient operating point is rejected. ngspice takes it only after Newton,
    # gmin and source stepping have failed, and it leaves latches metastable.
    if "transient op started" in log.lower():
        bad.append("the operating point did not converge, and ngspice fell back to a transient operating point")

    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed on {deck}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log
