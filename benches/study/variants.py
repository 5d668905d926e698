# ==============================================================================
# variants.py    Variant netlists of the conveyor for the bias study
# ==============================================================================

# Each variant is the committed device list with some sizes changed and, for
# the earlier attempts, the VG pull-down fed from IREF as in the landed core.

import copy
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from mikbody import ddcc, emit, kit, xschem
from mikbody.ddcc import nfet
from mikbody.sizes import read_sizes

ROOT = Path(__file__).resolve().parents[2]
SIZES = ROOT / "design" / "ddcc.sizes.toml"
LIMITS = ROOT / "signoff" / "ddcc.limits.toml"


# ------------------------------------------------------------------------------
# Device lists
# ------------------------------------------------------------------------------

def cell(changes=(), single_pull_down=False, sink=None):
    """The core with sizes changed, as (group.key, value) pairs."""
    sizes = copy.deepcopy(read_sizes(SIZES))
    for key, value in changes:
        group, name = key.split(".")
        sizes[group][name] = value
    core = ddcc.core(sizes)
    if single_pull_down:
        # MA3 copies IREF, as in the landed core, and NA is not drawn
        width, length, fingers = sink or (sizes["sink"]["w"], sizes["sink"]["l"], sizes["sink"]["nf"])
        devices = [device for device in core.devices if device.name not in ("MFP", "MAD", "MNA")]
        core.devices = [nfet("MA3", "VG", "IREF", "VSS", fingers * width, length, fingers)
                        if device.name == "MA3" else device for device in devices]
    return core


def spice(core):
    # netlisted by xschem from the emitted schematic, as the committed netlist is
    with tempfile.TemporaryDirectory() as folder:
        xschem.write_symbol(core, Path(folder) / f"{core.name}.sym")
        xschem.write_schematic(core, Path(folder) / f"{core.name}.sch", command="benches/study/variants.py")
        return emit.write_netlist(Path(folder) / f"{core.name}.sch", folder).read_text()


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

def configuration(folder, netlist, limits=LIMITS, decks=ROOT / "benches"):
    # signoff/ddcc.toml with its schematic moved to the variant and the layout left out
    text = (ROOT / "signoff" / "ddcc.toml").read_text()
    text = text.replace('include = "signoff/ddcc.limits.toml"', f'include = "{limits}"')
    text = text.replace('layout    = "build/gds/ddcc.gds"\n', "")
    text = text.replace('schematic = "build/netlist/ddcc.spice"', f'schematic = "{netlist}"')
    text = re.sub(r'deck = "benches/', f'deck = "{decks}/', text)
    text = re.sub(r'(?s)# -{10,}\n# Committed views.*', '', text)
    path = Path(folder) / "ddcc.toml"
    path.write_text(text)
    return path


def bench(folder, netlist_text, benches, options=(), bias_share=None):
    """The printed figures of signoff sim --schematic on a variant, as {(bench, point): {figure: value}}."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    netlist = folder / "ddcc.spice"
    netlist.write_text(netlist_text)
    config = configuration(folder, netlist)
    if " NA " not in netlist_text:
        # without NA, MA3 copies IREF and is a copy device of the list again, as in the landed core
        deck = folder / "op.sp"
        text = (ROOT / "benches" / "op.sp").read_text()
        text = text.replace("let vds_na    = v(xd.na)\nlet vsd_na    = v(vdd) - v(xd.na)\n", "let vds_vg    = v(xd.vg)\n")
        text = text.replace("vds_na vsd_na", "vds_vg")
        deck.write_text(text)
        config.write_text(config.read_text().replace(f'deck = "{ROOT}/benches/op.sp"', f'deck = "{deck}"'))
    if bias_share is not None:
        # the bias bench's ideal rise follows the variant's widths
        deck = folder / "bias.sp"
        deck.write_text(re.sub(r"(?m)^let share = \S+", f"let share = {bias_share:g}",
                               (ROOT / "benches" / "bias.sp").read_text()))
        config.write_text(config.read_text().replace(f'deck = "{ROOT}/benches/bias.sp"', f'deck = "{deck}"'))
    command = ["signoff", "sim", str(config), *benches, "--schematic", "--out", str(folder / "run"), *options]
    output = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ)).stdout
    figures = {}
    for line in output.splitlines():
        match = re.match(r"(\w+) (\S+(?: code=\S+)?): (.*)", line)
        if not match or match.group(1) not in benches:
            continue
        values = dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", match.group(3)))
        figures[(match.group(1), match.group(2))] = {key: float(value) for key, value in values.items()}
    if not figures:
        raise RuntimeError(f"{' '.join(command)} printed no figures:\n{output[-2000:]}")
    return figures


def corners():
    return {corner.name: corner for corner in kit.read_corners(LIMITS)}
