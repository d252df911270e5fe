import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

DECKS = {
    "vco": [f"{kind}_b{band}_v{level}" for kind in ("f", "i") for band in (0, 31) for level in (330, 370, 410)]
    + ["i_idle_v330"],
    "converter": ["rout_m0", "rout_m1", "rout_m2", "rout_m3", "rout_m4", "rout_full_f2200", "rout_full_f2700"],
    "comparator": ["trip_lo_rise", "trip_lo_fall", "trip_hi_rise", "trip_hi_fall", "tau_filter"],
    "startup": ["i_pre_low", "i_pre_high", "v_detect", "v_restart", "t_trip", "t_osc", "t_kick"],
}

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
# ngspice prints a measure that found no event as "Error: measure ..." and "meas ... failed!".
ERROR = re.compile(
    r"^\s*error\b|\bfailed!|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid|undefined parameter|unable to open|cannot open|"
    r"too (few|many) parameters|unknown model|could not find|can't find",
    re.IGNORECASE,
)


class BlockError(RuntimeError):
    pass


INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
COSIM = re.compile(r'sim_args=\["([^"]+)"\]')
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]


def inline(text, root):
    """Project files included through $ROOT, written out in place, so that paths inside them
    are seen too."""
    text = INCLUDE.sub(lambda match: inline((Path(root) / match[1]).read_text(), root), text)
    return text.replace("$ROOT", str(root))


def assemble(deck, header, netlist, root):
    """Deck text with the corner's header and cell netlist included after its title line."""
    title, _, body = Path(deck).read_text().partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{inline(body, root)}"


def prepare(workdir, text):
    """Run folder with the kit's compiled models and a copy of each co-simulated logic image.

    ngspice lower-cases a netlist line, so each d_cosim image is copied under a lower-case name
    beside the deck.
    """
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / name}.osdi" for name in OSDI]
    (workdir / ".spiceinit").write_text("\n".join(lines) + "\n")
    images = {}

    def copy(match):
        source = Path(match[1])
        if source not in images:
            images[source] = f"cosim{len(images)}.vvp"
            shutil.copyfile(source, workdir / images[source])
        return f'sim_args=["./{images[source]}"]'

    return COSIM.sub(copy, text)


def parse_log(text, names, source="log"):
    """The values of names from the `name = number` lines of an ngspice log."""
    problems = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if problems:
        raise BlockError(f"{source}: " + "; ".join(problems[:3]))

    wanted = set(names)
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match[1] not in wanted:
            continue
        name, word = match[1], match[2]
        try:
            value = float(word)
        except ValueError:
            raise BlockError(f"{source}: {name} reads '{word}', not a number") from None
        if not math.isfinite(value):
            raise BlockError(f"{source}: {name} is {word}")
        if name in values and values[name] != value:
            raise BlockError(f"{source}: {name} is printed twice, as {values[name]} and {value}")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"{source}: no value for {', '.join(missing)}")
    return {name: values[name] for name in names}


class Running:
    """One deck at a corner, running in its own folder."""

    def __init__(self, deck, header, netlist, root, workdir, name=None):
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        name = name or Path(deck).stem
        path = workdir / f"{name}.sp"
        path.write_text(prepare(workdir, assemble(deck, Path(header).resolve(), Path(netlist).resolve(),
                                                  Path(root).resolve())))
        self.log = workdir / f"{name}.log"
        self.handle = open(self.log, "w")
        # Line buffering keeps a message on stderr from landing inside a printed number.
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=workdir,
                                        stdout=self.handle, stderr=subprocess.STDOUT)

    def wait_done(self):
        """The log's text, once ngspice has ended without an error; its CPU time is appended."""
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = code = os.waitstatus_to_exitcode(status)
        self.handle.write(f"\nCPU time of ngspice: {usage.ru_utime + usage.ru_stime:.1f} s\n")
        self.handle.close()
        text = self.log.read_text(errors="replace")
        if code != 0:
            raise BlockError(f"{self.log}: ngspice exited with code {code}")
        parse_log(text, [], str(self.log))
        return text


def run_deck(deck, header, netlist, root, workdir, name, names=None):
    """Run one deck at a corner in workdir and return its values.

    Without names, every `name = number` line of the log counts, so a deck whose results are
    in its raw file returns what it printed, possibly nothing.
    """
    run = Running(deck, header, netlist, root, workdir, name)
    text = run.wait_done()
    if names is None:
        names = [match[1] for match in map(VALUE.match, text.splitlines())
                 if match and re.fullmatch(r"[-+0-9.eE]+|[-+]?(nan|inf)", match[2], re.IGNORECASE)]
        names = list(dict.fromkeys(names))
    return parse_log(text, names, str(run.log))


def block_params(header, netlist, root, workdir):
    """Model parameters at one corner, from the block decks in benches/model, in SI units."""
    decks = Path(root) / "benches" / "model"
    values = {}
    for name, names in DECKS.items():
        values.update(run_deck(decks / f"{name}.sp", header, netlist, root, workdir, name, names))
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        sys.exit("usage: python3 -m measure.model_params HEADER NETLIST WORKDIR")
    header, netlist, workdir = argv
    root = Path(__file__).resolve().parent.parent
    for name, value in block_params(header, netlist, root, workdir).items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    main()
