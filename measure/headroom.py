from string import ascii_lowercase

from .figures import MeasureError, worst


def slices(fcs1, fcs2):
    """Instance names of a VDTA's slices, x1a... for FCS1 and x2a... for FCS2."""
    return tuple(f"x1{letter}" for letter in ascii_lowercase[:fcs1]) + \
        tuple(f"x2{letter}" for letter in ascii_lowercase[:fcs2])


# each section's VDTA with its Z and low-pass nodes
SECTION_NODES = (
    ("a", "xdut.xcore.xa", "xdut.xcore.za", "xdut.xcore.la"),
    ("b", "xdut.xcore.xb", "xdut.zb", "xdut.xcore.lb"),
)


def sections(counts):
    """Each VDTA with its Z and low-pass nodes and its slices, from slice counts as measure.model.slice_counts gives them."""
    return tuple((vdta, z, lowpass, slices(counts[f"slices1{key}"], counts[f"slices2{key}"]))
                 for key, vdta, z, lowpass in SECTION_NODES)
SUPPLY = ("vdd",)
MID_RAIL = ("xdut.vcm", "vcm")


def node_voltage(vectors, *names):
    """Voltage of the first of names held in an operating-point plot, bare or as v(name)."""
    for name in names:
        for key in (name, f"v({name})"):
            if key in vectors:
                values = vectors[key]
                if len(values) != 1:
                    raise MeasureError(f"node {name} holds {len(values)} points, an operating point holds one")
                return float(values[0].real)
    raise MeasureError(f"operating point has no node {' or '.join(names)}")


def slice_margins(vectors, sections):
    """Least quad VDS and source headroom of each FCS slice, keyed by instance path.

    A slice's quads run from its sources sp and sn to the Z node, the low-pass
    node and the mid-rail, whichever leaves the least VDS. The extracted core is
    flat, and its source nodes carry the slice's path joined by underscores.
    """
    vdd = node_voltage(vectors, *SUPPLY)
    vcm = node_voltage(vectors, *MID_RAIL)
    vds = {}
    headroom = {}
    for vdta, z, lowpass, pieces in sections:
        drains = (node_voltage(vectors, z), node_voltage(vectors, lowpass), vcm)
        for piece in pieces:
            path = f"{vdta}.{piece}"
            parent, instance = vdta.rsplit(".", 1)
            flat = f"{parent}.{instance}_{piece}"
            source_p = node_voltage(vectors, f"{path}.sp", f"{flat}_sp")
            source_n = node_voltage(vectors, f"{path}.sn", f"{flat}_sn")
            vds[path] = min(source_p - max(drains), min(drains) - source_n)
            headroom[path] = min(vdd - source_p, source_n)
    return vds, headroom


def margins(vectors, sections):
    """Least quad VDS and least source headroom over all FCS slices, in V."""
    vds, headroom = slice_margins(vectors, sections)
    return worst(vds, "min")[0], worst(headroom, "min")[0]
