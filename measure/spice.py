import os
import re
import subprocess
from pathlib import Path

from measure.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL_OSDI = ROOT / "build/model/channel.osdi"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# ngspice often exits 0 after an error in a .control section, so its log is read as well
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|"
                     r"doanalyses|incomplete or empty netlist|unknown subckt|could not find",
                     re.IGNORECASE | re.MULTILINE)
ECHOED = re.compile(r"^\s*([a-z][a-z0-9_]*) = (\S+)\s*$", re.MULTILINE)


class Session:
    """A run folder with the corner's header and cells from signoff, where decks run one by one."""

    def __init__(self, folder=None, header=None, netlist=None):
        folder = folder or os.environ.get("SIGNOFF_DIR")
        header = header or os.environ.get("SIGNOFF_HEADER")
        netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
        for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
            if not value:
                raise MeasureError(f"{name} is not set; run the bench through signoff")
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        self.stdcells = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        osdi = [kit / "libs.tech/ngspice/osdi" / name for name in KIT_OSDI] + [MODEL_OSDI]
        for path in [self.header, self.netlist, self.stdcells] + osdi:
            if not path.is_file():
                hint = " (make model builds it)" if path == MODEL_OSDI else ""
                raise MeasureError(f"{path}: missing{hint}")
        self.folder.mkdir(parents=True, exist_ok=True)
        init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        init += [f"osdi {path}" for path in osdi]
        (self.folder / ".spiceinit").write_text("\n".join(init) + "\n")

    def includes(self):
        return "\n".join(f".include {path}" for path in (
            self.header, self.netlist, self.stdcells,
            ROOT / "benches/testbed.spice", ROOT / "benches/model.spice"))

    def run(self, name, title, body):
        """Write NAME.sp from its title and body, run it, and return the values it echoed."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{title}\n{self.includes()}\n{body.strip()}\n.end\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            try:
                result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                        stdout=handle, stderr=subprocess.STDOUT)
            except FileNotFoundError as error:
                raise MeasureError(f"cannot run ngspice: {error}") from error
        text = log.read_text(errors="replace")
        failure = FAILURE.search(text)
        if result.returncode != 0 or failure:
            reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
            raise MeasureError(f"{name}: ngspice failed ({reason}), see {log}")
        return {key: float(value) for key, value in ECHOED.findall(text) if _number(value)}

    def path(self, name):
        return str(self.folder / name)


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def card(name, module, params):
    """A .model line of the Verilog-A model."""
    values = " ".join(f"{key}={value:.8g}" if isinstance(value, float) else f"{key}={value}"
                      for key, value in params.items())
    return f".model {name} {module} {values}"


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"the deck echoed no {', '.join(missing)}")
    return [values[name] for name in names]
