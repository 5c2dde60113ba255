from .errors import DesignError

LIBRARY = "SG13_dev"


def _db():
    try:
        import pya
    except ImportError:
        import klayout.db as pya
    return pya


def _text(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{round(value * 1000) / 1000:g}u"


def device(layout, name, **params):
    """A variant of one of the kit's SG13_dev PCells, with sizes in um as the PCell wants them ('2u')."""
    pya = _db()
    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        raise DesignError(f"PCell library {LIBRARY} is not loaded: run inside klayout -zz with KLAYOUT_PATH set to the kit")
    if library.layout().pcell_declaration(name) is None:
        raise DesignError(f"{LIBRARY} has no PCell named {name}")
    cell = layout.create_cell(name, LIBRARY, {key: _text(value) for key, value in params.items()})
    if cell is None or cell.bbox().empty():
        raise DesignError(f"{LIBRARY} {name} {params} gave no geometry")
    return cell
