import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
from bigrid.sizing import ngspice  # noqa: E402

OUT = Path("/tmp/review")
LIB = re.compile(r"^(\.lib\s+\S+sky130\.lib\.spice\s+)tt\s*$", re.M)


def run(deck, corner, temperature=None):
    text = (HERE / deck).read_text()
    # the decks name tt, and every other corner is a copy with the section changed
    text, count = LIB.subn(r"\g<1>" + corner, text)
    if count != 1:
        raise SystemExit(f"{deck}: no tt .lib line")
    stem = Path(deck).stem + "_" + corner
    if temperature is not None:
        text = text.replace("\n.control", f"\n.temp {temperature}\n.control", 1)
        stem += f"_t{temperature}"
    # the runner writes the kit's .spiceinit beside the deck and refuses a log without its mode
    log = ngspice.run(text, str(OUT), stem)
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return corner, values


def main():
    deck = sys.argv[1]
    corners = sys.argv[2].split(",")
    temperature = sys.argv[3] if len(sys.argv) > 3 else None
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(pool.map(lambda c: run(deck, c, temperature), corners))
    names = list(dict.fromkeys(n for c in corners for n in results[c]))
    print("name".ljust(24) + "".join(c.rjust(12) for c in corners))
    for name in names:
        print(name.ljust(24) + "".join(f"{results[c].get(name, float('nan')):12.4g}" for c in corners))


if __name__ == "__main__":
    main()
