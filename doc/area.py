"""Area of the analog macro by block"""

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Contacted diffusion beside each finger and the gate's end caps, in um
DIFFUSION = 0.55
END_CAPS = 0.5

# Every latch and switch driver of the top is one kuscal_latch
BLOCKS = ["kuscal_array", "kuscal_caldac", "kuscal_bias", "kuscal_route", "kuscal_cmp", "kuscal_latch"]


class AreaError(RuntimeError):
    pass


def value(text, scope):
    """A card's number, or a {expression} of the subcircuit's parameters."""
    if text.startswith("{") and text.endswith("}"):
        return float(eval(text[1:-1], {"__builtins__": {}}, dict(scope)))
    return float(text)


def subcircuits(path):
    """Every subcircuit of a file and its cards, continuations joined."""
    found, current, cards = {}, None, []
    for line in path.read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
            continue
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current, cards = words[1], []
            continue
        if words[0].lower() == ".ends":
            found[current] = cards
            current = None
            continue
        if current is not None:
            cards.append(line)
    return found


def defaults_of(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return {key.lower(): float(number) for key, number in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
    return {}


def devices(path, name=None, scope=None):
    """(model, W, L, nf, m) of every device of a subcircuit, through its own subcircuits."""
    name = name or path.stem
    table = subcircuits(path)
    if name not in table:
        raise AreaError(f"{path.name} has no subcircuit {name}")
    scope = {**defaults_of(path, name), **(scope or {})}
    found = []
    for card in table[name]:
        words = card.split()
        if words[0][:1].lower() != "x":
            continue
        keys = {key.lower(): text for key, text in re.findall(r"(\w+)=(\{[^}]*\}|[-+0-9.eE]+)", card)}
        positional = [word for word in words[1:] if "=" not in word]
        model = next((word for word in positional if word.startswith("sky130_fd_pr__")), None)
        if model is not None:
            numbers = {key: value(text, scope) for key, text in keys.items() if key in ("w", "l", "nf", "m")}
            found.append((model, numbers))
        elif positional and positional[-1] in table:
            inner = {key: value(text, scope) for key, text in keys.items()}
            found += devices(path, positional[-1], inner)
    return found


def footprint(model, values):
    """Gate, MIM and drawn-area estimate of one device, in um^2."""
    count = values.get("m", 1.0)
    width, length = values.get("w"), values.get("l")
    if width is None or length is None:
        raise AreaError(f"{model} has no W or L")
    if "cap_mim" in model:
        return 0.0, count * width * length, count * width * length
    if "res_" in model:
        return 0.0, 0.0, count * (width + END_CAPS) * (length + 2 * DIFFUSION)
    fingers = values.get("nf", 1.0)
    drawn = (width / fingers + END_CAPS) * (fingers * (length + DIFFUSION) + DIFFUSION)
    return count * width * length, 0.0, count * drawn


def instances():
    """How often the top instantiates each block."""
    text = (ROOT / "spice" / "kuscal.spice").read_text()
    return {block: len(re.findall(rf"(?m)\s{block}\s*$", text)) for block in BLOCKS}


def core_area(report):
    """The drawn core's area figure from a sign-off report of signoff/core.toml."""
    data = json.loads(Path(report).read_text())
    match = re.search(r'"kuscal_array\.area_um2"\s*:\s*([0-9.eE+-]+)', json.dumps(data))
    if not match:
        raise AreaError(f"{report} holds no kuscal_array.area_um2 figure")
    return float(match[1])


def main():
    if len(sys.argv) != 2:
        print("usage: area.py build/signoff/core/report.json", file=sys.stderr)
        sys.exit(2)
    drawn_core = core_area(sys.argv[1])
    count = instances()
    totals = {}
    for block in BLOCKS:
        parts = [footprint(model, values) for model, values in devices(ROOT / "spice" / f"{block}.spice", block)]
        if not parts:
            raise AreaError(f"no device found in spice/{block}.spice")
        totals[block] = [sum(part[index] for part in parts) * count[block] for index in range(3)]

    # Wiring factor of the drawn core, applied to the blocks not yet drawn
    factor = drawn_core / totals["kuscal_array"][2]
    print(f"drawn core {drawn_core:.0f} um^2 against {totals['kuscal_array'][2]:.0f} um^2 of devices: "
          f"factor {factor:.2f}")
    print("| block | instances | gate area (um^2) | MIM (um^2) | area (um^2) | source |")
    print("|---|---|---|---|---|---|")
    macro = 0.0
    for block in BLOCKS:
        gate, mim, devices_area = totals[block]
        if block == "kuscal_array":
            area, source = drawn_core, "drawn, sign-off extraction"
        else:
            area, source = mim + factor * (devices_area - mim), "estimate from device sizes"
        macro += area
        print(f"| {block} | {count[block]} | {gate:,.0f} | {mim:,.0f} | {area:,.0f} | {source} |")
    print(f"| macro | | | | {macro:,.0f} | |")


if __name__ == "__main__":
    try:
        main()
    except (AreaError, OSError, ValueError) as error:
        print(f"area: error: {error}", file=sys.stderr)
        sys.exit(1)
