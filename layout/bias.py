from blocks import Block, degenerated_block, mos_block, resistor_block, sense
from channels import SUPPLIES, Router
from drawing import ColumnError, Drawing

ITEM_GAPS = (1200, 2000, 3200, 4800)
RAIL_PAD = 1500  # three rows of cuts from XRSIL's vss pad to the rail
# Nets that leave the bias block, at the channel ends on these sides.
EXITS = {"vss": ("right",), "nfilter": ("left", "right"), "replica": ("right",)}


def bias_devices(layout, values):
    """The nmos, pmos and resistor rows: the constant-gm reference, start-up, mirror with trim, cascode replica and bias resistors."""
    v = values
    nmos, pmos = [], []

    def block(kind, name, width, length, fingers, top, bottom, gate, kelvin=True):
        role = "rail" if top in SUPPLIES else "local" if top in ("nr", "nreplica") else "pin"
        return mos_block(layout, name, kind, width, length, fingers, top, bottom, gate, role, kelvin)

    def n(*arguments):
        nmos.append(block("nmos", *arguments))

    def p(*arguments):
        pmos.append(block("pmos", *arguments))

    # DEVICES
    # The top comb faces away from the channel that the nmos and pmos rows share,
    # so it takes the source where that is a supply. Each mirror gate is on the
    # sense net of its diode, XMN1, XMP2 or XM2.
    # XRREF lies left of XMN2 at the start of the nmos row, and XRSIL along the
    # resistor row above it, so that their nrsil pads meet in a Metal1 strap.
    mirror = block("nmos", "XMN2", v["ref_n_finger_width_um"], v["ref_n_length_um"], v["ref_n2_fingers"], "nr", "pb", sense("nb"))
    resistor = resistor_block(layout, "XRREF", v["ref_r_width_um"], v["ref_r_length_um"], "nrsil", "nr", extension=1000)
    nmos.append(degenerated_block(layout, mirror, resistor, side="left"))
    n("XMN1", v["ref_n_finger_width_um"], v["ref_n_length_um"], v["ref_n1_fingers"], "vss", "nb", "nb")
    n("XMS1", v["start_inject_width_um"], v["start_inject_length_um"], 1, "nb", "pb", "su")
    n("XMS3", v["start_sense_width_um"], v["start_sense_length_um"], 1, "vss", "su", sense("nb"))
    n("XM2", v["m2_finger_width_um"], v["m2_length_um"], v["m2_fingers"], "vss", "nbias", "nbias")
    for bit in range(3):
        weight = 1 << bit
        n(f"XMT{bit}", v["m2_finger_width_um"], v["m2_length_um"], weight * v["trim_unit_fingers"], "vss", f"seg{bit}", sense("nbias"))
        n(f"XSW{bit}", v["switch_width_um"], v["switch_length_um"], weight, "nbias", f"seg{bit}", f"trim[{bit}]")
    replica = block("nmos", "XM3R", v["replica_n_finger_width_um"], v["replica_n_length_um"], v["replica_n_fingers"],
                    "nreplica", "replica", "replica", kelvin=False)
    resistor = resistor_block(layout, "XRREPLICA", v["replica_r_width_um"], v["replica_r_length_um"], "nreplica", "vss", extension=1000)
    nmos.append(degenerated_block(layout, replica, resistor))
    # XRFILTER faces up only, so that nfilter leaves the block in the channel above
    # the nmos row, clear of XRDECAP beside the pmos row.
    nmos.append(resistor_block(layout, "XRFILTER", v["rfilter_width_um"], v["rfilter_length_um"], "nfilter", sense("nbias"), faces=("up",)))
    p("XMP1", v["ref_p_finger_width_um"], v["ref_p_length_um"], v["ref_p_fingers"], "vdd", "nb", sense("pb"))
    p("XMP2", v["ref_p_finger_width_um"], v["ref_p_length_um"], v["ref_p_fingers"], "vdd", "pb", "pb")
    p("XMP3", v["ref_p_finger_width_um"], v["ref_p_length_um"], v["ref_out_fingers"], "vdd", "nbias", sense("pb"))
    p("XMS2", v["start_pullup_width_um"], v["start_pullup_length_um"], 1, "vdd", "su", "vss")
    p("XMP4", v["replica_p_finger_width_um"], v["replica_p_length_um"], v["replica_p_fingers"], "vdd", "replica", sense("pb"))

    # The reference current returns through XRSIL's vss pad, which a stack of cuts
    # takes straight up to the vss rail.
    silicide = resistor_block(layout, "XRSIL", v["ref_rsil_width_um"], v["ref_rsil_length_um"], "nrsil", "vss",
                              extension=2000, kind="rsil", pad_height=RAIL_PAD)
    (_, nrsil_pad, _), (_, vss_pad, _) = silicide.pins
    resistors = [Block(silicide.name, silicide.cell, [], rails=[("vss", vss_pad)], straps=[("nrsil", nrsil_pad)])]
    return nmos, pmos, resistors


def bias_block(layout, values):
    """The bias rows, wired with the narrowest spacing of devices that leaves every wire a place."""
    nmos, pmos, resistors = bias_devices(layout, values)
    for gap in ITEM_GAPS:
        drawing = Drawing(layout, "bias")
        try:
            return Router(drawing, resistors, nmos, pmos, gap, EXITS).wire()
        except ColumnError as error:
            layout.delete_cell(drawing.cell.cell_index())
            failure = error
    raise failure
