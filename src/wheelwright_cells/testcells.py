from wheelwright_cells.kits import get_kit
from wheelwright_cells.primitives.cascode import Cascode
from wheelwright_cells.primitives.guarded import Bare, Guarded, GuardedMos
from wheelwright_cells.primitives.mim import MimArray
from wheelwright_cells.primitives.mirror import Mirror
from wheelwright_cells.primitives.mos import Mos
from wheelwright_cells.primitives.pair import Pair
from wheelwright_cells.primitives.resistor import Resistor
from wheelwright_cells.primitives.series import Series
from wheelwright_cells.units import um


def primitives_sg13g2():
    kit = get_kit("sg13g2")
    pair_f1 = Mos(kit, "n", 2 * um, 1 * um, 1)
    pair_f2 = Mos(kit, "n", 2 * um, 1 * um, 2)
    return [
        GuardedMos("nmos_f4_w1_l0p5", Mos(kit, "n", 1 * um, 0.5 * um, 4)),
        GuardedMos("pmos_f4_w2_l0p5", Mos(kit, "p", 2 * um, 0.5 * um, 4)),
        GuardedMos("nmos_f16_w2_l1", Mos(kit, "n", 2 * um, 1 * um, 16)),
        GuardedMos("pmos_f16_w4_l1", Mos(kit, "p", 4 * um, 1 * um, 16)),

        # mirrors
        Guarded("nmos_mirror_1to4", Mirror(Mos(kit, "n", 2 * um, 1 * um, 2), 4)),
        Guarded("pmos_mirror_1to1", Mirror(Mos(kit, "p", 2 * um, 1 * um, 4), 1)),

        # pairs
        Guarded("nmos_pair_abba_f1", Pair(pair_f1, "ABBA")),
        Guarded("nmos_pair_abba_f2", Pair(pair_f2, "ABBA")),
        Guarded("nmos_pair_abba_baab_f1", Pair(pair_f1, "ABBA/BAAB")),
        Guarded("nmos_pair_abba_baab_f2", Pair(pair_f2, "ABBA/BAAB")),

        # cascode stacks
        Guarded("nmos_cascode_f2", Cascode(Mos(kit, "n", 2 * um, 1 * um, 2), Mos(kit, "n", 2 * um, 0.5 * um, 2))),
        Guarded("pmos_cascode_f2", Cascode(Mos(kit, "p", 2 * um, 1 * um, 2), Mos(kit, "p", 2 * um, 1 * um, 2))),
        Guarded("pmos_cascode_w4_w2", Cascode(Mos(kit, "p", 4 * um, 1 * um, 2), Mos(kit, "p", 2 * um, 1 * um, 2))),

        # series stacks of in-range devices, as the CSA's servo draws them
        Guarded("nmos_series4_w0p3_l10", Series(Mos(kit, "n", 0.3 * um, 10 * um, 1), 4)),
        Guarded("pmos_series4_w0p3_l10", Series(Mos(kit, "p", 0.3 * um, 10 * um, 1), 4)),

        # rhigh resistor
        Guarded("rhigh_w0p5_l5_s4", Resistor(kit, 0.5 * um, 5 * um, 4)),

        # unit-cap array for C_F and C_inj
        Bare("mim_cf8_cinj1", MimArray(kit, 6.4 * um, (("cf", 8), ("cinj", 1)))),

        # unit sides of an odd number of grid steps
        Bare("mim_u5p215_cf2_cinj3_ctest5", MimArray(kit, 5.215 * um, (("cf", 2), ("cinj", 3), ("ctest", 5)))),
        Bare("mim_u4p045_cf7_cinj6", MimArray(kit, 4.045 * um, (("cf", 7), ("cinj", 6)))),
    ]


TEST_CELLS = {"sg13g2": primitives_sg13g2}
