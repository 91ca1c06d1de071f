import sys

from walp.blocks.reference_netlist import SizingError, command, count, field, fingers, size
from walp.blocks.reference_netlist import NAME as REFERENCE

NAME = "walp_follower"
PORTS = ("in", "fb", "out", "vdd", "vss")
NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"


class Netlist:
    def __init__(self, data):
        self.data = data
        self.lines = []
        self.units = {flavour: (size(data, "units", flavour, "width_um"), size(data, "units", flavour, "length_um"))
                      for flavour in (NFET, PFET)}

    def devices(self, key):
        flavour = field(self.data, "devices", key, "device")
        if flavour not in self.units:
            raise SizingError(f"sizing.json: devices.{key}.device = {flavour!r} is not a unit flavour")
        return flavour, count(self.data, "devices", key, "fingers")

    def setting(self, key):
        return count(self.data, "follower", key)

    def shape(self, key):
        value = field(self.data, "follower", key)
        if not (isinstance(value, list) and len(value) == 2
                and all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in value)):
            raise SizingError(f"sizing.json: follower.{key} = {value!r} is not [width, length]")
        return tuple(float(v) for v in value)

    def unit(self, name, drain, gate, source, flavour, number):
        body = "vss" if flavour == NFET else "vdd"
        fingers(self.lines, name, drain, gate, source, body, flavour, self.units[flavour], number)

    def ratio(self, name, drain, gate, source, key):
        flavour, number = self.devices(key)
        self.unit(name, drain, gate, source, flavour, number)

    def single(self, name, drain, gate, source, flavour, shape):
        body = "vss" if flavour == NFET else "vdd"
        self.lines.append(f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{flavour} "
                          f"W={shape[0]:g} L={shape[1]:g}")

    def mim(self, name, top, bottom, side):
        self.lines.append(f"X{name} {top} {bottom} {MIM} W={side:g} L={side:g}")


def netlist(data):
    net = Netlist(data)
    add, ratio, single = net.unit, net.ratio, net.single
    setting = net.setting
    pair_device, _ = net.devices("pair")
    if pair_device != NFET:
        raise SizingError(f"sizing.json: the pair is {pair_device}, the follower is drawn with {NFET}")
    net.lines += [
        f"* {NAME}: adaptive-bias follower, written from walp/sizing.json by python3 -m walp.blocks.follower_netlist",
        f".subckt {NAME} {' '.join(PORTS)}",
        # i_0 joins the folded current below its cascode, away from x
        f"Xreference vdd vss v_max v_min fold_source {REFERENCE}",
    ]

    # pair and tail
    ratio("MA", "da", "in", "tail", "pair")
    ratio("MB", "db", "fb", "tail", "pair")
    ratio("M3", "tail", "v_min", "vss", "m3")
    ratio("M1", "tail", "g1", "path", "m1")
    ratio("M2", "path", "v_max", "vss", "m2")

    # loads, output and the left branch's cascoded copy
    ratio("MPA", "da", "da", "vdd", "mirror_p_diode")
    ratio("MPB", "db", "db", "vdd", "mirror_p_diode")
    ratio("MPO", "po", "da", "vdd", "mirror_p_out")
    ratio("MPOC", "out", "vcp", "po", "cascode_p_out")
    ratio("MPL", "pl", "db", "vdd", "mirror_p_out")
    ratio("MPLC", "nd", "vcp", "pl", "cascode_p_out")
    ratio("MND", "nds", "nd", "vss", "mirror_n_diode")
    ratio("MNDC", "nd", "vcn", "nds", "cascode_n")
    ratio("MNO", "nos", "nd", "vss", "mirror_n_out")
    ratio("MNOC", "out", "vcn", "nos", "cascode_n")
    side = size(data, "follower", "c_int_unit_um")
    for index in range(1, count(data, "capacitors", "c_int_units") + 1):
        net.mim(f"CINT{index}", "out", "vss", side)

    # cascode gates follow the tail: copies of both loads into narrow long diodes
    narrow = (size(data, "follower", "cascode_bias_width_um"), size(data, "follower", "cascode_bias_length_um"))
    add("MKA", "vcn", "da", "vdd", PFET, setting("cascode_copy_fingers"))
    add("MKB", "vcn", "db", "vdd", PFET, setting("cascode_copy_fingers"))
    single("MKN", "vcn", "vcn", "vss", NFET, narrow)
    single("MKM", "vcp", "vcn", "vss", NFET, narrow)
    single("MKP", "vcp", "vcp", "vdd", PFET, narrow)

    # replica of the output at 1/k
    ratio("MPR", "prs", "da", "vdd", "replica_p")
    ratio("MPRC", "r", "vcp", "prs", "replica_p")
    ratio("MNR", "nrs", "nd", "vss", "replica_n")
    ratio("MNRC", "r", "vcn", "nrs", "replica_n")

    # rectifier: common gates on the replica node, both signs into one diode
    add("MRN", "rp", "vbn", "r", NFET, setting("rectifier_gate_fingers"))
    add("MRP", "rn", "vbp", "r", PFET, setting("rectifier_gate_fingers"))
    ratio("MRPD", "rp", "rp", "vdd", "rectifier_p")
    ratio("MRPO", "rps", "rp", "vdd", "rectifier_p")
    ratio("MRPC", "rn", "vcp", "rps", "rectifier_p")
    ratio("MRD", "rn", "rn", "vss", "rectifier_n_in")
    ratio("MRO", "ros", "rn", "vss", "rectifier_n_out")
    add("MROC", "x", "vcn", "ros", NFET, setting("rectifier_cascode_fingers"))

    # rectifier gate bias: a stack of the common gates' own flavours sets their standing current
    add("MBT", "vbn", "vbn", "vdd", PFET, setting("rectifier_bias_fingers"))
    add("MBN", "vbn", "vbn", "rb", NFET, setting("rectifier_bias_fingers"))
    add("MBP", "vbp", "vbp", "rb", PFET, setting("rectifier_bias_fingers"))
    add("MBS", "vbp", "v_min", "vss", NFET, 1)

    # bias lines pb and nb from v_min
    add("MPBN", "pb", "v_min", "vss", NFET, setting("bias_fingers"))
    add("MPBD", "pb", "pb", "vdd", PFET, 1)
    add("MNBS", "nb", "pb", "vdd", PFET, 1)
    add("MNBD", "nb", "nb", "vss", NFET, 1)

    # tail copy at 1/scale, its cascode on in, and the folding mirror into x
    ratio("M3C", "tc", "v_min", "vss", "m3_copy")
    ratio("M1C", "tc", "g1c", "pathc", "m1_copy")
    ratio("M2C", "pathc", "v_max", "vss", "m2_copy")
    ratio("MTC", "fc", "in", "tc", "tail_cascode")
    ratio("MFDC", "fc", "vcp", "fds", "fold")
    ratio("MFD", "fds", "fc", "vdd", "fold")
    ratio("MFO", "fold_source", "fc", "vdd", "fold")
    add("MFOC", "x", "vcp", "fold_source", PFET, setting("fold_cascode_fingers"))

    # current comparator at x: gain stage with source followers back into x
    single("MCN", "y", "x", "vss", NFET, net.shape("comparator_input_um"))
    add("MCL", "y", "pb", "vdd", PFET, setting("comparator_load_fingers"))
    single("MXN", "vdd", "y", "x", NFET, net.shape("comparator_follower_um"))
    single("MXP", "vss", "y", "x", PFET, net.shape("comparator_follower_um"))
    single("MSN", "z", "y", "vss", NFET, net.shape("comparator_input_um"))
    add("MSL", "z", "pb", "vdd", PFET, setting("driver_load_fingers"))

    # switch signal, starved against the slow edges of z
    logic_n, logic_p = net.shape("logic_n_um"), net.shape("logic_p_um")
    single("MI1P", "sw", "z", "swp", PFET, logic_p)
    add("MI1S", "swp", "pb", "vdd", PFET, setting("switch_starve_fingers"))
    single("MI1N", "sw", "z", "vss", NFET, logic_n)
    single("MI2P", "swb", "sw", "vdd", PFET, logic_p)
    single("MI2N", "swb", "sw", "vss", NFET, logic_n)

    # low on-level for M1 and M1': a diode stack and a follower with its own MIM
    add("MVS", "von_stack", "pb", "vdd", PFET, 1)
    stack = setting("on_level_stack")
    for index in range(stack):
        top = "von_stack" if index == 0 else f"von_stack{index}"
        bottom = "vss" if index == stack - 1 else f"von_stack{index + 1}"
        add(f"MVD{index + 1}", top, top, bottom, NFET, 1)
    add("MVF", "vdd", "von_stack", "von", NFET, 1)
    add("MVK", "von", "v_min", "vss", NFET, 1)
    net.mim("CVON", "von", "vss", size(data, "follower", "c_on_level_um"))

    # M1 drive; the turn-off is a ramp, so that the mirrors follow the falling tail
    single("MD1P", "g1", "swb", "von", PFET, net.shape("drive_p_um"))
    single("MD1N", "g1", "swb", "g1_ramp", NFET, logic_n)
    add("MD1S", "g1_ramp", "nb", "vss", NFET, setting("ramp_fingers"))
    # M2's drain steps up at every turn-on; swb falls then and takes v_max back down
    net.mim("CCANCEL", "swb", "v_max", size(data, "follower", "c_cancel_um"))

    # delayed copy switch: two starved stages on small MIMs. The copy turns on through ME1S and
    # ME2T and off through ME1T and ME2S, so the two delays are set apart; the off delay holds the
    # comparator's reference up while the sensing path recovers from the turn-off.
    delay_on, delay_off = setting("delay_on_fingers"), setting("delay_off_fingers")
    single("ME1P", "swd1", "swb", "swd1p", PFET, logic_p)
    add("ME1S", "swd1p", "pb", "vdd", PFET, delay_on)
    single("ME1N", "swd1", "swb", "swd1n", NFET, logic_n)
    add("ME1T", "swd1n", "nb", "vss", NFET, delay_off)
    single("ME2P", "swbd", "swd1", "swbdp", PFET, logic_p)
    add("ME2S", "swbdp", "pb", "vdd", PFET, delay_off)
    single("ME2N", "swbd", "swd1", "swbdn", NFET, logic_n)
    add("ME2T", "swbdn", "nb", "vss", NFET, delay_on)
    net.mim("CDELAY1", "swd1", "vss", size(data, "follower", "c_delay_um"))
    net.mim("CDELAY2", "swbd", "vss", size(data, "follower", "c_delay_um"))
    single("MD2P", "g1c", "swbd", "von", PFET, net.shape("drive_copy_p_um"))
    single("MD2N", "g1c", "swbd", "g1c_ramp", NFET, logic_n)
    add("MD2S", "g1c_ramp", "nb", "vss", NFET, setting("ramp_copy_fingers"))

    net.lines.append(f".ends {NAME}")
    return "\n".join(net.lines) + "\n"


def main(argv=None):
    return command(NAME, "walp.blocks.follower_netlist", netlist, argv)


if __name__ == "__main__":
    sys.exit(main())
