"""Sizes of the A0 input stage and its bias, shared by the input array and the tail mirror."""

from dataclasses import dataclass

from remlay.primitives.base import need_int, need_number

IREF_UA = 10.0
MIRROR_RATIO = 10  # pfet mirror from iref into the tail's diode
DIODE_FINGERS = 3
TAIL_FINGER_WIDTH_UM = 10.0
TAIL_LENGTH_UM = 0.5
TAIL_ROWS = 5


@dataclass(frozen=True)
class A0Size:
    """The input devices; the tail follows their width at a fixed current density."""

    input_width_um: float = 3000.0
    length_um: float = 0.15
    finger_width_um: float = 18.75
    rows: int = 4
    current_per_side_ma: float = 2.5
    reference_width_um: float = 3000.0  # width at which current_per_side_ma is set

    def __post_init__(self):
        owner = "A0Size"
        need_number(owner, "input_width_um", self.input_width_um, 100.0, 10000.0)
        need_number(owner, "length_um", self.length_um, 0.15, 1.0, step=0.005)
        need_number(owner, "finger_width_um", self.finger_width_um, 1.0, 24.0, step=0.005)
        need_int(owner, "rows", self.rows, 2, 16)
        need_number(owner, "current_per_side_ma", self.current_per_side_ma, 0.5, 10.0)
        need_number(owner, "reference_width_um", self.reference_width_um, 100.0, 10000.0)
        fingers = self.input_width_um / self.finger_width_um
        if abs(fingers - round(fingers)) > 1e-6 or round(fingers) % (2 * self.rows):
            raise ValueError(f"A0Size.input_width_um = {self.input_width_um}: must be a whole number "
                             f"of {self.finger_width_um} um fingers, a multiple of 2 x rows = "
                             f"{2 * self.rows} (now {fingers:g})")
        tail = self.tail_fingers
        if tail % TAIL_ROWS:
            raise ValueError(f"A0Size.input_width_um = {self.input_width_um}: gives {tail} tail "
                             f"fingers, which must split evenly over {TAIL_ROWS} rows")

    @property
    def fingers(self) -> int:
        return round(self.input_width_um / self.finger_width_um)

    @property
    def tail_current_ma(self) -> float:
        density = self.current_per_side_ma / self.reference_width_um
        return 2 * density * self.input_width_um

    @property
    def tail_fingers(self) -> int:
        per_finger_ma = IREF_UA * MIRROR_RATIO / DIODE_FINGERS / 1000
        return round(self.tail_current_ma / per_finger_ma)
