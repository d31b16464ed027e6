"""Write every view of every cell: python3 -m blocks.build [BUILD_DIR]."""

import sys
from pathlib import Path

from blocks import pa_feedback, pa_input_array, pa_tail_mirror, shaper_ota
from remlay import views

CELLS = {
    pa_input_array.NAME: pa_input_array.build,
    pa_tail_mirror.NAME: pa_tail_mirror.build,
    pa_feedback.NAME: pa_feedback.build,
}

# drawn as schematics only until their layout step
SCHEMATICS = {
    shaper_ota.NAME: shaper_ota.build,
}


def main(argv: list[str]) -> int:
    build_dir = Path(argv[0]) if argv else Path("build")
    for name, make in CELLS.items():
        block = make()
        paths = block.write(build_dir, f"blocks.{name}")
        print(f"{name}: " + ", ".join(str(path) for path in paths.values()))
    for name, make in SCHEMATICS.items():
        text = views.header("*", f"blocks.{name}") + make().spice()
        path = build_dir / "spice" / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"{name}: {path} (schematic only)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
