"""Shaper OTA: fully differential two-stage Miller OTA with continuous-time common-mode feedback.

A low-threshold pfet pair drives nfet loads whose gates the common-mode
amplifier sets, so the common-mode loop owns the whole first-stage current.
pfet common-source stages with nfet current sinks make the outputs, and each
side is compensated by Cc with a nulling resistor Rz. The common mode is
sensed from the sense pins, which the shaper ties to the outputs, by Rs with
Cs across it, scaled by 3/4 to leave the common-mode pair's tail some room,
and compared with 3/8 of vdd from a resistor divider. A small pfet pair with its
gate at 5/8 of vdd takes over the tail current when the inputs rise too high.
"""

from remlay.block import Block
from remlay.primitives.capacitors import CapacitorArray
from remlay.primitives.resistors import ResistorArray
from remlay.primitives.transistors import CurrentMirror, DifferentialPair, Mos

NAME = "shaper_ota"
PORTS = ["inp", "inn", "outp", "outn", "sense_p", "sense_n", "iref", "vdd", "vss"]

# units of two fingers; iref (10 uA) in two pfet units sets every current
PFET_BIAS = (2, 4, 84, 88, 2, 2)  # iref diode, nfet bias feed, stage-1 tail, common-mode tail, two keepers
# The diode carries as much as a load, so that the pole at its gate stays
# well above the common-mode crossover with loads long enough for low noise.
NFET_LOADS = (5, 5, 5)  # common-mode diode, the two stage-1 loads
NFET_BIAS = (1, 48, 48)  # diode, two output sinks

# The input stage sits at the output common mode (about 0.9 V), so a pfet pair
# only fits with the low threshold: it leaves the tail 0.33 V at ss_hot.
INPUT_DEVICE = "pfet_01v8_lvt"

MILLER_UNIT_UM = 9.5  # three units make Cc = 0.56 pF
MILLER_UNITS = 3
NULLING_LENGTH_UM = 4.0  # 5.73 um wide, 300 ohm
SENSE_LENGTH_UM = 19.13  # 0.35 um wide, 20 kohm a unit
SENSE_UNITS = (2, 2, 3)  # Rs from each sense pin, and the 3/4 tap to vss
SENSE_CAP_UM = 12.0  # 0.29 pF across each Rs
DIVIDER_LENGTH_UM = 49.3  # 0.35 um wide, 50 kohm a unit
DIVIDER_UNITS = (5, 3)
# The clamp gate has a divider of its own, 5/8 of vdd. On the reference
# divider its gate-drain capacitance moved n_vref with the stage-1 outputs and
# cost 2.6 degrees of common-mode margin.
CLAMP_DIVIDER_UNITS = (3, 5)
CLAMP_FINGERS = 8  # 8 um at L 0.5 um, a sixth of a pair side


def primitives() -> list[tuple[str, object, list[str]]]:
    """(instance, primitive, nets) of every part, in netlist order."""
    # The keepers lift the stage-1 outputs by 10 uA each. A stage whose inputs
    # follow its outputs has a second state with the outputs high and the input
    # pair off. The keepers alone leave it at ss, 0 C and 1.71 V, where the
    # loads settle at the keepers' current, so the tail clamp below removes it.
    bias_p = CurrentMirror(f"{NAME}_bias_p", "pfet_01v8", 10.0, 1.0, PFET_BIAS, reference="iref",
                           outputs=("n_vbn", "n_tail", "n_ctail", "n_d1", "n_d2"), source="vdd", body="vdd")
    loads = CurrentMirror(f"{NAME}_loads", "nfet_01v8", 2.5, 1.4, NFET_LOADS, reference="n_vcmfb",
                          outputs=("n_d1", "n_d2"), source="vss", body="vss")
    # side B of the common-mode pair sees the same diode as side A
    cref = Mos(f"{NAME}_cref", "nfet_01v8", 2.5, 1.4, 2 * NFET_LOADS[0], drain="n_cref", gate="n_cref",
               source="vss", body="vss")
    bias_n = CurrentMirror(f"{NAME}_bias_n", "nfet_01v8", 5.0, 0.5, NFET_BIAS, reference="n_vbn",
                           outputs=("outp", "outn"), source="vss", body="vss")
    input_pair = DifferentialPair(f"{NAME}_input", INPUT_DEVICE, 8.0, 0.5, 48, drain_a="n_d1",
                                  gate_a="inp", drain_b="n_d2", gate_b="inn", source="n_tail",
                                  body="vdd", dummy_row_width_um=8.0)
    output_pair = DifferentialPair(f"{NAME}_output", "pfet_01v8", 10.0, 0.3, 60, drain_a="outp",
                                   gate_a="n_d1", drain_b="outn", gate_b="n_d2", source="vdd",
                                   body="vdd", dummy_row_width_um=10.0)
    cm_pair = DifferentialPair(f"{NAME}_cm", INPUT_DEVICE, 4.0, 1.0, 16, drain_a="n_vcmfb",
                               gate_a="n_cms", drain_b="n_cref", gate_b="n_vref", source="n_ctail",
                               body="vdd", dummy_row_width_um=4.0)
    miller = CapacitorArray(f"{NAME}_cc", MILLER_UNIT_UM, MILLER_UNIT_UM, (MILLER_UNITS, MILLER_UNITS),
                            plates=(("n_d1", "n_zp"), ("n_d2", "n_zn")), dummy="vss")
    nulling = ResistorArray(f"{NAME}_rz", 5.73, NULLING_LENGTH_UM, (1, 1),
                            ends=(("outp", "n_zp"), ("outn", "n_zn")), body="vss")
    sense = ResistorArray(f"{NAME}_rs", 0.35, SENSE_LENGTH_UM, SENSE_UNITS,
                          ends=(("sense_p", "n_cms"), ("sense_n", "n_cms"), ("n_cms", "vss")), body="vss")
    sense_caps = CapacitorArray(f"{NAME}_cs", SENSE_CAP_UM, SENSE_CAP_UM, (1, 1),
                                plates=(("n_cms", "sense_p"), ("n_cms", "sense_n")), dummy="vss")
    divider = ResistorArray(f"{NAME}_ref", 0.35, DIVIDER_LENGTH_UM, DIVIDER_UNITS,
                            ends=(("vdd", "n_vref"), ("n_vref", "vss")), body="vss")
    # tail clamp
    # When the inputs rise above 5/8 of vdd the pair turns off, and the clamp
    # then steers the tail current into n_d1 and n_d2 as the pair would. The
    # stage-1 outputs are then pushed up and the outputs come down, so there is
    # no state in which the loads only balance the keepers. In normal operation
    # the clamp gate sits 0.2 V above the inputs and the clamp is off.
    clamp_divider = ResistorArray(f"{NAME}_clamp_ref", 0.35, DIVIDER_LENGTH_UM, CLAMP_DIVIDER_UNITS,
                                  ends=(("vdd", "n_vclamp"), ("n_vclamp", "vss")), body="vss")
    clamp_p = Mos(f"{NAME}_clamp_p", INPUT_DEVICE, 8.0, 0.5, CLAMP_FINGERS, drain="n_d1", gate="n_vclamp",
                  source="n_tail", body="vdd")
    clamp_n = Mos(f"{NAME}_clamp_n", INPUT_DEVICE, 8.0, 0.5, CLAMP_FINGERS, drain="n_d2", gate="n_vclamp",
                  source="n_tail", body="vdd")

    parts = [("bias_p", bias_p), ("loads", loads), ("cref", cref), ("bias_n", bias_n), ("input", input_pair),
             ("output", output_pair), ("cm", cm_pair), ("cc", miller), ("rz", nulling), ("rs", sense),
             ("cs", sense_caps), ("ref", divider), ("clamp_ref", clamp_divider), ("clamp_p", clamp_p),
             ("clamp_n", clamp_n)]
    return [(instance, part, part.ports) for instance, part in parts]


def build() -> Block:
    """The schematic of the OTA as a Block; its layout is a later step, so no straps are drawn."""
    block = Block(NAME, PORTS)
    for item in primitives():
        block.row([item])
    return block
