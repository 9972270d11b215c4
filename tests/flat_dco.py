"""The dco schematic flattened with the net and instance names that signoff gives an extraction."""

from pathlib import Path

from baftune import loop

ROOT = Path(__file__).resolve().parent.parent


def headers(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            found[words[1].lower()] = [w.lower() for w in words[2:] if "=" not in w]
    return found


def flat_dco(text=None):
    """.subckt dco with every device at the top, x1/n written x1_n."""
    text = text if text is not None else (ROOT / "circuits" / "dco.sp").read_text()
    cells, ports = loop.subcircuits(text), headers(text)
    lines = []

    def walk(cell, prefix, outer):
        for words in cells[cell]:
            name = words[0].lower()
            positional = [w.lower() for w in words[1:] if "=" not in w]
            parameters = [w for w in words[1:] if "=" in w]
            if name.startswith("x"):
                model, nets = positional[-1], positional[:-1]
            else:
                model, nets, parameters = None, positional[:2], positional[2:] + parameters
            nets = [outer.get(net, prefix + net) for net in nets]
            if model in cells:
                walk(model, f"{prefix}{name}_", dict(zip(ports[model], nets)))
            else:
                # an element keeps its own letter first, so that ngspice reads a capacitor as one
                element = prefix + name if model else name[0] + prefix + name
                lines.append(" ".join([element] + nets + ([model] if model else []) + parameters))

    walk("dco", "", {port: port for port in ports["dco"]})
    return "\n".join([f".subckt dco {' '.join(ports['dco'])}"] + lines + [".ends dco", ""])
