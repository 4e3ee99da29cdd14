#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup.py   Start-up deck run on the drawn core
# ----------------------------------------------------------------------------

# The start-up transients are in bench/startup.sp. They probe the tail loop's
# start-up devices by name, and the extracted core numbers its devices, so the
# deck is run from here with each name swapped for the extracted device that
# has the same nets. post.py judges the run.

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from recalsense.measure import MeasureError                                 # noqa: E402
from recalsense.saturation import SaturationError, parse_netlist, schematic_names  # noqa: E402
from recalsense.tester import CORE, LEVELS, SCHEMATIC, BenchError, run_batch, setup  # noqa: E402

TEMPLATE  = ROOT / "bench" / "startup.sp"
# Probed start-up devices of the core: pg's pull-down and nt's follower
DEVICES = ("xota.xmsl", "xota.xmsn")


def probe(device):
    return f"xdut.xcore.{device}."


def extracted_instances(netlist_text, schematic_text):
    """Extracted instance of each start-up device, or None when the core in the
    netlist is the schematic's."""
    subcircuits, _ = parse_netlist([netlist_text])
    if CORE not in subcircuits:
        raise BenchError(f"{CORE} is not in the netlist")
    if any(cell == "recalsense_ota" for _, _, cell in subcircuits[CORE]):
        return None
    names = schematic_names(netlist_text, schematic_text, CORE)
    instances = {}
    for device in DEVICES:
        matches = sorted(name for name, drawn in names.items() if drawn.path == device)
        if len(matches) != 1:
            raise BenchError(f"{len(matches)} extracted devices are {device}")
        instances[device] = matches[0]
    return instances


def deck_text(template, header, netlist, levels, instances):
    """The template with the sign-off's files in place of its includes."""
    lines = template.splitlines()
    if not lines or lines[0].startswith("."):
        raise BenchError("the template has no title line")
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    text = "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"',
                      *[f'.include "{level}"' for level in levels], *body]) + "\n"
    for device in DEVICES:
        if probe(device) not in text:
            raise BenchError(f"the template does not probe {probe(device)}")
    if instances is not None:
        for device in DEVICES:
            text = text.replace(probe(device), f"xdut.xcore.{instances[device]}.")
    return text


def load_post():
    spec = importlib.util.spec_from_file_location("post", ROOT / "bench" / "post.py")
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    return post


def main():
    try:
        run = setup(LEVELS)
        schematic = "\n".join((ROOT / name).read_text() for name in SCHEMATIC)
        instances = extracted_instances(run.netlist.read_text(), schematic)
        deck = run.folder / "startup.sp"
        deck.write_text(deck_text(TEMPLATE.read_text(), run.header, run.netlist, run.levels, instances))
        run_batch(run.folder, deck, "run.log")
        for device in DEVICES:
            drawn = instances[device] if instances else device
            print(f"startup: core start-up device {device} is {drawn}", file=sys.stderr)
        load_post().startup(run.folder)
    except (BenchError, SaturationError, MeasureError, OSError) as exc:
        print(f"startup: failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
