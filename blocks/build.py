"""Write every view of every cell: python3 -m blocks.build [BUILD_DIR]."""

import sys
from pathlib import Path

from blocks import pa_feedback, pa_input_array, pa_tail_mirror

CELLS = {
    pa_input_array.NAME: pa_input_array.build,
    pa_tail_mirror.NAME: pa_tail_mirror.build,
    pa_feedback.NAME: pa_feedback.build,
}


def main(argv: list[str]) -> int:
    build_dir = Path(argv[0]) if argv else Path("build")
    for name, make in CELLS.items():
        block = make()
        paths = block.write(build_dir, f"blocks.{name}")
        print(f"{name}: " + ", ".join(str(path) for path in paths.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
