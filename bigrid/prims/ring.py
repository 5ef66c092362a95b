"""Guard ring: p+ tap in the substrate around NMOS, n+ tap in an n-well around PMOS."""

from bigrid.grid import Layout
from bigrid.tech import sky130 as tech
from bigrid.tech.sky130 import rule

TAP_WIDTH = rule("licon") + 2 * rule("tap_enc_licon")
LI_WIDTH = rule("licon") + 2 * rule("li_enc_licon")
M1_WIDTH = rule("mcon") + 2 * rule("m1_enc_mcon_end")


def ring(backend, name, hole_w, hole_h, polarity, net):
    """A closed tap ring whose lower-left outer corner is the cell origin."""
    if polarity not in ("n", "p"):
        raise ValueError(f"{name}: ring polarity {polarity!r}, use n (guards NMOS) or p")
    if hole_w < TAP_WIDTH or hole_h < TAP_WIDTH:
        raise ValueError(f"{name}: ring hole {hole_w} x {hole_h} nm is too small")
    cell = Layout(name, backend)
    width = hole_w + 2 * TAP_WIDTH
    height = hole_h + 2 * TAP_WIDTH
    implant = "psdm" if polarity == "n" else "nsdm"

    # TAP, IMPLANT, LI1, MET1 FRAMES
    enc = rule("implant_enc")
    _frame(cell, "tap", 0, 0, width, height, TAP_WIDTH, net)
    _frame(cell, implant, -enc, -enc, width + enc, height + enc, TAP_WIDTH + 2 * enc)
    li_inset = (TAP_WIDTH - LI_WIDTH) // 2
    _frame(cell, "li1", li_inset, li_inset, width - li_inset, height - li_inset, LI_WIDTH, net)
    m1_inset = (TAP_WIDTH - M1_WIDTH) // 2
    _frame(cell, "met1", m1_inset, m1_inset, width - m1_inset, height - m1_inset, M1_WIDTH, net)
    if polarity == "p":
        grow = rule("nwell_enc_ntap")
        cell.rect("nwell", (-grow, -grow, width + grow, height + grow), net)

    # LICON AND MCON ALONG ALL FOUR SIDES
    cut = rule("licon")
    lo = rule("tap_enc_licon")
    far_x, far_y = width - lo - cut, height - lo - cut
    sites = set()
    for x in _steps(lo, far_x):
        sites.update({(x, lo), (x, far_y)})
    for y in _steps(lo, far_y):
        sites.update({(lo, y), (far_x, y)})
    for x, y in sorted(sites):
        cell.rect("licon", (x, y, x + cut, y + cut))
        cell.rect("mcon", (x, y, x + cut, y + cut))

    cell.size = (width, height)
    cell.metal = {"li1": li_inset, "met1": m1_inset, "met1_width": M1_WIDTH}
    cell.record["rings"].append({
        "outer": [0, 0, width, height],
        "hole": [TAP_WIDTH, TAP_WIDTH, width - TAP_WIDTH, height - TAP_WIDTH],
        "tap_width": TAP_WIDTH, "implant": implant,
        "well": "nwell" if polarity == "p" else "substrate", "net": net,
        "licon_pitch_max": tech.RING_TAP_PITCH, "licons": len(sites)})
    return cell


def _frame(cell, layer, x0, y0, x1, y1, thickness, net=None):
    cell.rect(layer, (x0, y0, x1, y0 + thickness), net)
    cell.rect(layer, (x0, y1 - thickness, x1, y1), net)
    cell.rect(layer, (x0, y0 + thickness, x0 + thickness, y1 - thickness), net)
    cell.rect(layer, (x1 - thickness, y0 + thickness, x1, y1 - thickness), net)


def _steps(first, last):
    """Evenly spread cut positions from first to last, at most the ring tap pitch apart."""
    span = last - first
    count = -(-span // tech.RING_TAP_PITCH) + 1
    step = span / (count - 1) if count > 1 else 0
    return [first + int(round(k * step / tech.GRID_NM)) * tech.GRID_NM for k in range(count)]
