"""MOS capacitance against bias at tt and ss"""

# python3 doc/runs/moscap/run.py        (from anywhere; runs in build/moscap/tt and build/moscap/ss)

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from ginkgo_pump import ngspice  # noqa: E402

DECK = Path(__file__).with_name("cv.sp")
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
KIT_LIBRARY = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
EPS0 = 8.854e-12
CORNERS = ["tt", "ss"]


def run(corner):
    """cv.sp at a corner in build/moscap/CORNER; returns the log's text."""
    folder = ROOT / "build" / "moscap" / corner
    folder.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text()
    if f"{KIT_LIBRARY} tt" not in text:
        sys.exit("moscap: cv.sp no longer loads the combined library at tt")
    print(f"moscap: running {folder.relative_to(ROOT)}/cv.sp", flush=True)
    try:
        run = ngspice.run(text.replace(f"{KIT_LIBRARY} tt", f"{KIT_LIBRARY} {corner}"), folder, "cv.sp")
    except ngspice.RunError as error:
        sys.exit(f"moscap: {error}")
    if run.errors:
        sys.exit(f"moscap: ngspice reported {run.errors[0]} at {corner}, see {run.log_path}")
    text = run.log
    return text


def curves(text):
    """{bias: [square ac, square cgg, finger ac, finger cgg, mim ac]} in fF/um2."""
    found = {}
    for line in re.findall(r"(?m)^cv (.*)$", text):
        bias, *values = line.split()
        found[bias] = [float(value) for value in values]
    return found


def cards(text):
    """Each gate's card as showmod printed it: {name: value} in order square, finger."""
    found = []
    for block in re.split(r"(?m)^ *BSIM4\S* models", text)[1:]:
        found.append(dict(re.findall(r"(?m)^\s+(\w+)\s+(\S+)\s*$", block)))
    return found


def mim_area(corner):
    """The MIM's area capacitance (fF/um2) and edge growth (um) from the parameters file that the corner loads."""
    library = (COMBINED / "sky130.lib.spice").read_text()
    section = re.search(rf"(?ms)^\.lib {corner}\s*$(.*?)^\.endl", library)[1]
    name = re.search(r"(?m)^\.include (continuous/parameters_cap_\w+\.spice)", section)[1]
    parameters = (COMBINED / name).read_text()
    area = float(re.search(r"sw_cap_mim_ca = \{([-+\d.eE]+)\+", parameters)[1])
    growth = float(re.search(r"sw_cap_mim_dw = \{([-+\d.eE]+)\+", parameters)[1])
    return area * 1e15, growth * 1e6, name


def main():
    results = {corner: run(corner) for corner in CORNERS}

    # Read the oxide from each corner's card, and check that both gates took the same
    oxide = {}
    for corner, text in results.items():
        square, finger = cards(text)
        for name, card in (("square", square), ("finger", finger)):
            lengths = f"L {float(card['lmin']) * 1e6:g} to {float(card['lmax']) * 1e6:g} um"
            widths = f"W {float(card['wmin']) * 1e6:g} to {float(card['wmax']) * 1e6:g} um"
            print(f"{corner} {name}: bin {lengths}, {widths}, toxe {float(card['toxe']) * 1e9:.4g} nm, epsrox {card['epsrox']}, "
                  f"cgso {float(card['cgso']) * 1e9:.4g} fF/um")
        if square["toxe"] != finger["toxe"]:
            sys.exit(f"moscap: the two gates' cards differ in toxe at {corner}")
        oxide[corner] = 3.9 * EPS0 / float(square["toxe"]) * 1e3

    # Print the table
    tables = {corner: curves(text) for corner, text in results.items()}
    devices = (("5 um by 5 um nfet_01v8_lvt, gate against drain, source and body tied, 27 C, fF/um2 of drawn area", 0,
                " hand Cox tt | hand Cox ss |", f" {oxide['tt']:.2f} | {oxide['ss']:.2f} |"),
               ("20 um by 4 um finger, same bench", 2, "", ""))
    for title, column, extra, hand in devices:
        print(f"\n{title}")
        print("| bias (V) | tt AC | tt cgg | ss AC | ss cgg |" + extra)
        print("|---|---|---|---|---|" + "---|" * extra.count("|"))
        for bias, row in tables["tt"].items():
            slow = tables["ss"][bias]
            print(f"| {bias} | {row[column]:.2f} | {row[column + 1]:.2f} | {slow[column]:.2f} | {slow[column + 1]:.2f} |" + hand)

    # Compare the strong-inversion end and the MIM
    for corner in CORNERS:
        top = list(tables[corner])[-1]
        square = tables[corner][top]
        print(f"\n{corner} at {top} V: square AC {square[0]:.2f}, cgg {square[1]:.2f} fF/um2, that is {100 * square[0] / oxide[corner]:.0f} % "
              f"and {100 * square[1] / oxide[corner]:.0f} % of the hand Cox {oxide[corner]:.2f} fF/um2; AC less cgg "
              f"{(square[0] - square[1]) * 25:.2f} fF on the square, {(square[2] - square[3]) * 80:.2f} fF on the finger")
        area, growth, name = mim_area(corner)
        mim = tables[corner][top][4]
        print(f"{corner} MIM: {area:.3g} fF/um2 on (w + {growth:g} um) x (l + {growth:g} um) in {name}; "
              f"5 um by 5 um by AC {mim:.3f} fF/um2 of drawn area, {area * (5 + growth) ** 2 / 25:.3f} by hand")


if __name__ == "__main__":
    main()
