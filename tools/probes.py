"""Find device probes (@x.path.device[param]) in bench decks that name a device of a drawn leaf that its
extracted netlist does not hold. Extraction renumbers devices, so such a probe fails once the leaf is drawn."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INSTANCES = {"xcore": "vref_core", "xamp": "vref_amp", "xbias": "vref_bias", "xstart": "vref_startup"}
PROBE = re.compile(r"@([a-z])\.([\w.]+)\[", re.IGNORECASE)


class ProbeError(RuntimeError):
    pass


def devices(netlist):
    """Instance names, in lower case, of the first subcircuit in an extracted netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise ProbeError(f"no extracted netlist {path}")
    names = set()
    for line in re.sub(r"\n\+\s*", " ", path.read_text()).splitlines():
        words = line.split()
        if words and words[0][0] in "XxMmRrCcQqDd":
            names.add(words[0].lower())
    if not names:
        raise ProbeError(f"{path} holds no device")
    return names


def missing(text, drawn):
    """(probe, leaf) for each probe into a drawn leaf whose device the leaf's netlist lacks. drawn maps a
    leaf cell to the set of its device names."""
    found = []
    for match in PROBE.finditer(text):
        path = match[2].lower().split(".")
        for index, part in enumerate(path[:-1]):
            cell = INSTANCES.get(part)
            if cell and cell in drawn:
                device = path[index + 1]
                if device not in drawn[cell]:
                    found.append((match[0].rstrip("["), cell))
                break
    return found


def decks():
    """Every deck that runs on the extracted leaves: the sign-off configurations' decks, the model
    bench's decks and the datasheet's curves."""
    paths = set()
    for config in (ROOT / "signoff").glob("*.toml"):
        if config.name.endswith(".limits.toml"):
            continue
        for bench in tomllib.loads(config.read_text()).get("bench", []):
            if "deck" in bench:
                paths.add(ROOT / bench["deck"])
    paths.update((ROOT / "bench" / "model").glob("*.sp"))
    paths.update((ROOT / "bench" / "plot").glob("*.sp"))
    for path in paths:
        if not path.is_file():
            raise ProbeError(f"no deck {path}")
    return sorted(paths)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--leaf", action="append", default=[], metavar="CELL=NETLIST", required=True,
                        help="extracted netlist of a drawn leaf, such as vref_amp=build/layout/vref_amp.extracted.spice")
    options = parser.parse_args(argv)
    try:
        drawn = {}
        for item in options.leaf:
            cell, _, netlist = item.partition("=")
            if cell not in INSTANCES.values() or not netlist:
                raise ProbeError(f"--leaf takes CELL=NETLIST with a leaf cell, not {item}")
            drawn[cell] = devices(netlist)
        count = 0
        for deck in decks():
            for probe, cell in missing(deck.read_text(), drawn):
                print(f"{deck.relative_to(ROOT)}: {probe} names no device of the extracted {cell}")
                count += 1
    except ProbeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"missing = {count}")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
