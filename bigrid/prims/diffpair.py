"""Differential pair with its tail, in 2-D common centroid with end dummies, inside its ring."""

from bigrid import tech
from bigrid.prims import pattern as patterns
from bigrid.prims.array import array


def pair_pattern(pair, tail):
    """The pair in common centroid between two tail rows, each row the pair's width."""
    rows = patterns.common_centroid({"A": pair, "B": pair}).split("/")
    width = len(rows[0])
    if tail != 2 * width:
        raise ValueError(f"a pair of {pair} units a side is {width} units wide, so its tail takes "
                         f"{2 * width} units (one row above and one below), not {tail}")
    return "/".join(["T" * width] + rows + ["T" * width])


def diffpair(backend, name, device, w, l, fingers, pair, tail, pattern, dummies):
    """A (gate INP, drain OUTN) and B (gate INN, drain OUTP) share the tail net TAIL, the drain of
    T (gate VB, source on the rail)."""
    if pattern == "interdigitated":
        raise ValueError(f"{name}: a pair and its tail take common_centroid or a written pattern "
                         "(such as DTTTTD/DABBAD/DBAABD/DTTTTD)")
    if pattern == "common_centroid":
        try:
            pattern = pair_pattern(pair, tail)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
    rows = patterns.expand(name, {"A": pair, "B": pair, "T": tail}, pattern, dummies)
    rail = "VSS" if tech.device(device).polarity == "n" else "VDD"
    nets = {"A": {"d": "OUTN", "g": "INP", "s": "TAIL"},
            "B": {"d": "OUTP", "g": "INN", "s": "TAIL"},
            "T": {"d": "TAIL", "g": "VB", "s": rail}}
    return array(backend, name, device, w, l, fingers, rows, nets, rail,
                 ["INP", "INN", "OUTP", "OUTN", "VB", rail], source_to_bulk=rail)
