"""laygo2 template-and-grid layout primitives for SKY130."""

__version__ = "0.1.0"


def templates(where=None):
    """bigrid's primitives as a laygo2 TemplateLibrary, on the backend of `where` (a Design)."""
    from bigrid.library import templates as make
    return make(where)
