"""Shaper OTA: fully differential two-stage Miller OTA with continuous-time common-mode feedback.

An nfet pair at L = 0.3 um drives pfet loads whose gates the common-mode
amplifier sets, so the common-mode loop owns the whole first-stage current. pfet
common-source stages with nfet current sinks make the outputs, and each side
is compensated by Cc with a nulling resistor Rz. The common mode is sensed by
Rs with Cs across it and compared with vdd/2 from a resistor divider. The
sense node (cm_sense) and the amplifier's input (cm_in) are separate pins,
which the shaper joins, so that a bench can open the common-mode loop there.
"""

from remlay.block import Block
from remlay.primitives.capacitors import CapacitorArray
from remlay.primitives.resistors import ResistorArray
from remlay.primitives.transistors import CurrentMirror, DifferentialPair, Mos

NAME = "shaper_ota"
PORTS = ["inp", "inn", "outp", "outn", "iref", "vdd", "vss", "cm_sense", "cm_in"]

# units of two fingers; iref (10 uA) in one pfet unit sets every current
PFET_BIAS = (1, 2)  # iref diode, feed of the nfet bias
PFET_CMFB = (1, 6, 6)  # common-mode amplifier's diode, the two stage-1 loads
NFET_BIAS = (1, 24, 48, 48, 4)  # diode, stage-1 tail, two output sinks, common-mode tail

MILLER_UNIT_UM = 10.0  # four units make Cc = 0.82 pF
MILLER_UNITS = 4
NULLING_LENGTH_UM = 1.36  # 5.73 um wide, 150 ohm
SENSE_LENGTH_UM = 39.2  # 0.35 um wide, 40 kohm
DIVIDER_LENGTH_UM = 49.3  # 0.35 um wide, 50 kohm a unit, two a side


def primitives() -> list[tuple[str, object, list[str]]]:
    """(instance, primitive, nets) of every part, in netlist order."""
    bias_p = CurrentMirror(f"{NAME}_bias_p", "pfet_01v8", 4.0, 1.0, PFET_BIAS, reference="iref",
                           outputs=("n_vbn",), source="vdd", body="vdd")
    cmfb_p = CurrentMirror(f"{NAME}_cmfb_p", "pfet_01v8", 4.0, 0.5, PFET_CMFB, reference="n_vcmfb",
                           outputs=("n_d1", "n_d2"), source="vdd", body="vdd")
    cref_p = Mos(f"{NAME}_cref_p", "pfet_01v8", 4.0, 0.5, 2, drain="n_cref", gate="n_cref",
                 source="vdd", body="vdd")
    # With the outputs low, the inputs follow them in stage 1 and the pair is
    # off; these 10 uA sinks then pull the first-stage outputs down, which
    # turns the output pfets on.
    start = Mos(f"{NAME}_start", "nfet_01v8", 5.0, 0.5, 1, drain="d", gate="g", source="vss", body="vss")
    bias_n = CurrentMirror(f"{NAME}_bias_n", "nfet_01v8", 5.0, 0.5, NFET_BIAS, reference="n_vbn",
                           outputs=("n_tail", "outp", "outn", "n_ctail"), source="vss", body="vss")
    input_pair = DifferentialPair(f"{NAME}_input", "nfet_01v8", 4.0, 0.3, 24, drain_a="n_d1",
                                  gate_a="inp", drain_b="n_d2", gate_b="inn", source="n_tail",
                                  body="vss", dummy_row_width_um=4.0)
    output_pair = DifferentialPair(f"{NAME}_output", "pfet_01v8", 10.0, 0.3, 60, drain_a="outp",
                                   gate_a="n_d1", drain_b="outn", gate_b="n_d2", source="vdd",
                                   body="vdd", dummy_row_width_um=10.0)
    cm_pair = DifferentialPair(f"{NAME}_cm", "nfet_01v8", 4.0, 0.5, 4, drain_a="n_vcmfb",
                               gate_a="cm_in", drain_b="n_cref", gate_b="n_vref", source="n_ctail",
                               body="vss", dummy_row_width_um=4.0)
    miller = CapacitorArray(f"{NAME}_cc", MILLER_UNIT_UM, MILLER_UNIT_UM, (MILLER_UNITS, MILLER_UNITS),
                            plates=(("n_d1", "n_zp"), ("n_d2", "n_zn")), dummy="vss")
    nulling = ResistorArray(f"{NAME}_rz", 5.73, NULLING_LENGTH_UM, (1, 1),
                            ends=(("outp", "n_zp"), ("outn", "n_zn")), body="vss")
    sense = ResistorArray(f"{NAME}_rs", 0.35, SENSE_LENGTH_UM, (1, 1),
                          ends=(("outp", "cm_sense"), ("outn", "cm_sense")), body="vss")
    sense_caps = CapacitorArray(f"{NAME}_cs", 10.0, 10.0, (1, 1),
                                plates=(("cm_sense", "outp"), ("cm_sense", "outn")), dummy="vss")
    divider = ResistorArray(f"{NAME}_ref", 0.35, DIVIDER_LENGTH_UM, (2, 2),
                            ends=(("vdd", "n_vref"), ("n_vref", "vss")), body="vss")

    return [
        ("bias_p", bias_p, bias_p.ports),
        ("cmfb_p", cmfb_p, cmfb_p.ports),
        ("cref_p", cref_p, cref_p.ports),
        ("start_p", start, ["n_d1", "n_vbn", "vss"]),
        ("start_n", start, ["n_d2", "n_vbn", "vss"]),
        ("bias_n", bias_n, bias_n.ports),
        ("input", input_pair, input_pair.ports),
        ("output", output_pair, output_pair.ports),
        ("cm", cm_pair, cm_pair.ports),
        ("cc", miller, miller.ports),
        ("rz", nulling, nulling.ports),
        ("rs", sense, sense.ports),
        ("cs", sense_caps, sense_caps.ports),
        ("ref", divider, divider.ports),
    ]


def build() -> Block:
    """The schematic of the OTA as a Block; its layout is a later step, so no straps are drawn."""
    block = Block(NAME, PORTS)
    for item in primitives():
        block.row([item])
    return block
