"""Stand-in netlists of kit devices for running the mismatch benches by hand."""


def pair(shift_v: float) -> str:
    """The pair's ports, with side B's gate raised by shift_v inside, so its offset is exactly shift_v."""
    return "\n".join([
        ".subckt pair da ga db gb s b",
        "XA da ga s b sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=16",
        f"Vshift gate_b gb {shift_v}",
        "XB db gate_b s b sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=16",
        ".ends pair", ""])


def res_ratio(first_units: int, second_units: int) -> str:
    """Two series strings of res_high_po 1.41 x 8 um units."""
    lines = [".subckt res_ratio a0 b0 a1 b1 vss"]
    for side, units in ((0, first_units), (1, second_units)):
        nodes = [f"a{side}"] + [f"n{side}_{index}" for index in range(1, units)] + [f"b{side}"]
        lines += [f"XR{side}_{index} {nodes[index]} {nodes[index + 1]} vss sky130_fd_pr__res_high_po_1p41 l=8"
                  for index in range(units)]
    return "\n".join(lines + [".ends res_ratio", ""])


def cap_ratio(first_units: int, second_units: int) -> str:
    """Two parallel groups of cap_mim_m3_1 10 x 10 um units."""
    lines = [".subckt cap_ratio t0 b0 t1 b1 vss"]
    for side, units in ((0, first_units), (1, second_units)):
        lines += [f"XC{side}_{index} t{side} b{side} sky130_fd_pr__cap_mim_m3_1 w=10 l=10" for index in range(units)]
    return "\n".join(lines + [".ends cap_ratio", ""])
