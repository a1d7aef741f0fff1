from wheelwright_cells.kits import get_kit
from wheelwright_cells.primitives.guarded import GuardedMos
from wheelwright_cells.primitives.mos import Mos
from wheelwright_cells.units import um


def primitives_sg13g2():
    kit = get_kit("sg13g2")
    return [
        GuardedMos("nmos_f4_w1_l0p5", Mos(kit, "n", 1 * um, 0.5 * um, 4)),
        GuardedMos("pmos_f4_w2_l0p5", Mos(kit, "p", 2 * um, 0.5 * um, 4)),
        GuardedMos("nmos_f16_w2_l1", Mos(kit, "n", 2 * um, 1 * um, 16)),
        GuardedMos("pmos_f16_w4_l1", Mos(kit, "p", 4 * um, 1 * um, 16)),
    ]


TEST_CELLS = {"sg13g2": primitives_sg13g2}
