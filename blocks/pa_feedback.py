"""PA feedback network: Rf1, the Cf2/Cg divider with its four trim segments, and Rbias."""

from remlay.block import Block
from remlay.primitives.capacitors import CapacitorArray
from remlay.primitives.resistors import ResistorArray
from remlay.primitives.transistors import Mos

NAME = "pa_feedback"
PORTS = ["fb_p", "fb_n", "in", "vn", "vcm", "rtrim0", "rtrim1", "rtrim2", "rtrim3", "vss"]

# one MIM unit is 3.23 pF at tt; k moves by TRIM_STEP_UNITS / CF2_UNITS per code
UNIT_UM = 40.0
CF2_UNITS = 6
CG_UNITS = 25
TRIM_STEP_UNITS = 2
TRIM_BITS = 4

# Rf1 is res_high_po in series with res_xhigh_po, whose negative tc cancels the
# drift of the first. Each xhigh half is eight units in parallel on two rows, one
# half on each side of the res_high_po units.
RF1_WIDTH_UM = 2.85
RF1_LENGTH_UM = 12.925  # 1616 ohm a unit at tt, four in parallel
RF1_XHIGH_WIDTH_UM = 5.73
RF1_XHIGH_LENGTH_UM = 1.0  # 385 ohm a unit at tt, eight in parallel a half
RF1_XHIGH_UNITS = 8
HIGH_OHM_WIDTH_UM = 0.35
HIGH_OHM_LENGTH_UM = 45.0  # 45.7 kohm a unit at tt, 22 in series
HIGH_OHM_UNITS = 22

SWITCH_FINGER_UM = 20.0


def build() -> Block:
    segments = [f"n_seg{bit}" for bit in range(TRIM_BITS)]
    capacitors = CapacitorArray(
        f"{NAME}_caps", UNIT_UM, UNIT_UM,
        (CF2_UNITS, CG_UNITS) + tuple(TRIM_STEP_UNITS << bit for bit in range(TRIM_BITS)),
        plates=(("vn", "fb_p"), ("vn", "vss")) + tuple(("vn", segment) for segment in segments),
        dummy="vss")
    rf1 = ResistorArray(f"{NAME}_rf1", RF1_WIDTH_UM, RF1_LENGTH_UM, (4,), connection="parallel",
                        ends=(("a", "b"),), body="vss")
    rf1_xhigh = ResistorArray(f"{NAME}_rf1x", RF1_XHIGH_WIDTH_UM, RF1_XHIGH_LENGTH_UM, (RF1_XHIGH_UNITS,),
                              connection="parallel", ends=(("a", "b"),), body="vss", columns=4,
                              device="res_xhigh_po")
    # Rbias and the pull-downs of the open segments are one 1 Mohm string
    string = ResistorArray(f"{NAME}_1meg", HIGH_OHM_WIDTH_UM, HIGH_OHM_LENGTH_UM, (HIGH_OHM_UNITS,),
                           connection="series", ends=(("a", "b"),), body="vss")

    block = Block(NAME, PORTS)
    row = []
    for bit, segment in enumerate(segments):
        switch = Mos(f"{NAME}_sw{bit}", "nfet_01v8", SWITCH_FINGER_UM, 0.15, 1 << bit,
                     drain="d", gate="g", source="vss", body="vss")
        row.append((f"sw{bit}", switch, [segment, f"rtrim{bit}", "vss"]))
    for bit, segment in enumerate(segments):
        row.append((f"rpd{bit}", string, [segment, "vss", "vss"]))
    row.append(("rbias", string, ["vcm", "vn", "vss"]))
    block.row(row)
    block.row([("rf1x0", rf1_xhigh, ["fb_n", "n_rf1_0", "vss"]),
               ("rf1", rf1, ["n_rf1_0", "n_rf1_1", "vss"]),
               ("rf1x1", rf1_xhigh, ["n_rf1_1", "in", "vss"])])
    block.row([("caps", capacitors, capacitors.ports)])
    block.straps()
    return block
