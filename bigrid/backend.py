"""The class namespace a layout is drawn in: laygo2 itself, or bigrid's fallback with laygo2's names."""

KINDS = ("Design", "Rect", "Pin", "Text", "Instance", "VirtualInstance", "OneDimGrid",
         "PlacementGrid", "RoutingGrid", "CircularMapping", "CircularMappingArray",
         "NativeInstanceTemplate", "UserDefinedTemplate", "TemplateLibrary", "GridLibrary")


class Backend:
    """One namespace of laygo2's classes, from laygo2 or from bigrid.grid."""

    def __init__(self, name, classes):
        self.name = name
        for kind in KINDS:
            setattr(self, kind, classes[kind])

    def owns(self, design):
        return isinstance(design, self.Design)


def laygo2_backend():
    """laygo2's own classes; raises when laygo2 or one of its imports is missing."""
    import laygo2.object.database as database
    import laygo2.object.grid as grid
    import laygo2.object.physical as physical
    import laygo2.object.template as template

    classes = {}
    for module in (database, grid, physical, template):
        for kind in KINDS:
            if hasattr(module, kind) and kind not in classes:
                classes[kind] = getattr(module, kind)
    return Backend("laygo2", classes)


def own_backend():
    from bigrid import grid
    return Backend("klayout", {kind: getattr(grid, kind) for kind in KINDS})


def backend_of(design):
    """The backend whose Design class made this design."""
    from bigrid import grid
    if isinstance(design, grid.Design):
        return own_backend()
    try:
        backend = laygo2_backend()
    except ImportError as error:
        raise TypeError(f"{type(design).__name__} is not a bigrid fallback Design, and laygo2 "
                        f"cannot be imported ({error})") from None
    if backend.owns(design):
        return backend
    raise TypeError(f"{type(design).__module__}.{type(design).__name__} is neither laygo2's "
                    "Design nor bigrid's fallback Design")


def named(name):
    """The backend of a name: laygo2 or klayout (the fallback)."""
    if name == "klayout":
        return own_backend()
    if name == "laygo2":
        return laygo2_backend()
    raise ValueError(f"unknown backend {name!r}: use laygo2 or klayout")


def resolve(where):
    """A Backend from a Backend, a Design of either kind or a backend name."""
    if isinstance(where, Backend):
        return where
    if where is None:
        raise TypeError("the technology layer draws on the backend of a Design or a Backend; give "
                        "one (bigrid.templates() and bigrid.design.select_backend() choose by the probe)")
    if isinstance(where, str):
        return named(where)
    return backend_of(where)
