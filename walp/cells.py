import sys

from walp.blocks import follower_netlist, reference_layout, reference_netlist
from walp.primitives.fet import Fet
from walp.primitives.layout import build_all
from walp.primitives.matched import DiffPair, GuardedUnit, Mirror
from walp.primitives.mim import MimArray
from walp.primitives.serpentine import Serpentine

# Test sizes until walp/sizing.json sets the block's own.
FETS = (
    Fet("walp_nfet", "nfet_01v8", width=1.0, length=0.5, fingers=2, gate_side="top"),
    Fet("walp_pfet", "pfet_01v8", width=1.0, length=0.5, fingers=4, gate_side="bottom"),
    Fet("walp_nfet_lvt", "nfet_01v8_lvt", width=4.0, length=2.0, fingers=4, gate_side="top"),
    Fet("walp_pfet_lvt", "pfet_01v8_lvt", width=2.0, length=2.0, fingers=2, gate_side="top"),
)

# Smallest and largest drawn forms, signed off so that the generator's edges stay clean.
EDGE_FETS = (
    Fet("walp_nfet_edge_min", "nfet_01v8", width=0.42, length=0.15, fingers=1, gate_side="bottom"),
    Fet("walp_pfet_edge_min", "pfet_01v8", width=0.42, length=0.15, fingers=5, gate_side="top"),
    Fet("walp_nfet_lvt_edge_min", "nfet_01v8_lvt", width=0.42, length=0.15, fingers=3, gate_side="bottom"),
    Fet("walp_pfet_lvt_edge_min", "pfet_01v8_lvt", width=0.42, length=0.35, fingers=4, gate_side="bottom"),
    Fet("walp_nfet_edge_large", "nfet_01v8", width=7.0, length=8.0, fingers=3, gate_side="top"),
    Fet("walp_pfet_lvt_edge_large", "pfet_01v8_lvt", width=5.0, length=4.0, fingers=6, gate_side="top"),
)

RINGS = (
    GuardedUnit("walp_ring_substrate", "nfet_01v8_lvt"),
    GuardedUnit("walp_ring_nwell", "pfet_01v8_lvt"),
)

MATCHED = (
    Mirror("walp_mirror_cc_n_1to1", "nfet_01v8_lvt", 4, 4),
    Mirror("walp_mirror_cc_n_1to4", "nfet_01v8_lvt", 2, 8),
    Mirror("walp_mirror_cc_p_1to1", "pfet_01v8_lvt", 4, 4),
    Mirror("walp_mirror_cc_p_1to5", "pfet_01v8_lvt", 4, 20),
    DiffPair("walp_diffpair_4", 4),
    DiffPair("walp_diffpair_8", 8),
)

# The narrowest fingers that take three metal 2 tracks, the shortest L, and a large size.
EDGE_MATCHED = (
    Mirror("walp_mirror_cc_n_edge_min", "nfet_01v8_lvt", 2, 4, width=1.99, length=0.15),
    Mirror("walp_mirror_cc_p_edge_min", "pfet_01v8_lvt", 4, 2, width=1.99, length=0.35),
    DiffPair("walp_diffpair_edge_min", 2, width=1.99, length=0.15),
    Mirror("walp_mirror_cc_p_edge_large", "pfet_01v8_lvt", 4, 4, width=7.0, length=8.0),
    DiffPair("walp_diffpair_edge_large", 4, width=7.0, length=8.0),
)

# The plan's first reference resistor near 1.5 MOhm, a shorter odd string and the smallest form.
SERPENTINES = (
    Serpentine("walp_res_serpentine", legs=12, leg_length=17.0),
    Serpentine("walp_res_serpentine_odd", legs=5, leg_length=10.0),
    Serpentine("walp_res_serpentine_edge_min", legs=1, leg_length=0.51),
)

# The plan's first C_int near 2 pF, a bias decoupling capacitor and the smallest and widest units.
MIM_ARRAYS = (
    MimArray("walp_mim_array", unit_width=10.4, unit_length=10.4, columns=3, rows=3),
    MimArray("walp_mim_decap", unit_width=8.0, unit_length=8.0, columns=2, rows=1),
    MimArray("walp_mim_edge_min", unit_width=2.0, unit_length=2.0, columns=1, rows=1),
    MimArray("walp_mim_edge_large", unit_width=30.0, unit_length=2.0, columns=2, rows=2),
)

CELLS = FETS + EDGE_FETS + RINGS + MATCHED + EDGE_MATCHED + SERPENTINES + MIM_ARRAYS

# cells that come with a guard ring, one each
RINGED = RINGS + MATCHED + EDGE_MATCHED
RINGED_PASSIVES = SERPENTINES


BLOCKS = ("walp_reference",)


def main():
    status = build_all(CELLS)
    for step in (reference_netlist.main, reference_layout.main, follower_netlist.main):
        status = status or step([])
    return status


if __name__ == "__main__":
    sys.exit(main())
