from wheelwright_cells.units import ureg, um, nm
from wheelwright_cells.kits import Kit, KitError, get_kit

__all__ = ["ureg", "um", "nm", "Kit", "KitError", "get_kit"]
