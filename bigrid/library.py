"""bigrid's primitives as laygo2 templates, so a generator script can place them and route to their pins."""

import numpy as np

from bigrid import cells
from bigrid.design import resolve
from bigrid.tech import sky130
from bigrid.tech import units

KINDS = ("row", "mirror", "array", "diffpair", "ring", "resistor", "capacitor")


def cell_size(cell):
    """The cell's bounding box, rounded up to whole placement pitches."""
    return [-(-int(value) // step) * step for value, step in zip(cell.size, sky130.PLACEMENT_PITCH)]


def template_size(cell):
    """The cell with its keep-out on every side, so that templates may abut."""
    return [size + 2 * margin for size, margin in zip(cell_size(cell), cell.keepout)]


def as_instance(backend, cell, name, params, transform="R0"):
    """A VirtualInstance holding a built cell's shapes inside its keep-out, with its pins."""
    elements = {key: item for key, item in cell.design.elements.items()
                if not isinstance(item, (backend.Pin, backend.Text))}
    shift = np.array(cell.keepout)
    core = backend.VirtualInstance(xy=shift, libname="bigrid", cellname=cell.name,
                                   native_elements=elements, unit_size=np.array(cell_size(cell)),
                                   name="core")
    pins = {str(pin.netname): backend.Pin(xy=np.array(pin.xy) + shift, layer=pin.layer,
                                          name=pin.name, netname=pin.netname)
            for pin in cell.design.pins.values()}
    return backend.VirtualInstance(xy=np.array([0, 0]), libname="bigrid", cellname=cell.name,
                                   native_elements={"core": core},
                                   unit_size=np.array(template_size(cell)),
                                   pins=pins, name=name, params=params, transform=transform)


def _template(backend, kind):
    built = {}

    def cell_of(params):
        if not isinstance(params, dict) or "name" not in params:
            raise ValueError(f"bigrid {kind}: params must be a dict with a cell name and the keys "
                             f"{sorted(cells.KEYS[kind])}")
        missing = cells.KEYS[kind] - set(params)
        extra = cells.unknown_keys(kind, params)
        if missing or extra:
            raise ValueError(f"bigrid {kind} {params['name']}: missing {sorted(missing)}, "
                             f"unknown {sorted(extra)}")
        key = repr(sorted(params.items()))
        if key not in built:
            built[key] = cells.build(backend, kind, dict(params))
        return built[key]

    def bbox(params=None):
        return np.array([[0, 0], template_size(cell_of(params))])

    def pins(params=None):
        return as_instance(backend, cell_of(params), None, params).pins

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        if shape is not None:
            raise units.TemplateError(f"bigrid {kind}: arrays are not drawn; place each instance")
        return as_instance(backend, cell_of(params), name, params, transform)

    template = backend.UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate,
                                           name=kind)
    template.cell = cell_of
    return template


def templates(where=None):
    """TemplateLibrary of bigrid's primitives (row, mirror, array, diffpair, ring, resistor,
    capacitor), built on the backend of the design they will be placed in (a laygo2 or fallback
    Design), of a Backend, or the probe's."""
    backend = resolve(where)
    library = backend.TemplateLibrary(name="bigrid")
    for kind in KINDS:
        library.append(_template(backend, kind))
    return library
