"""Copy a model bench's parameter file to the start-up logic's test case, with its origin."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilocap.model import Parameters  # noqa: E402

ORIGIN = ("written by `make model-typical` from the model bench's tt run "
          "(signoff sim signoff/ilocap.toml model --corner tt --samples 0)")


def main() -> None:
    if len(sys.argv) != 3:
        raise SystemExit("usage: typical_params.py SOURCE TARGET")
    params = Parameters.read(sys.argv[1])
    if params.notes[:1] != ["corner tt"]:
        raise SystemExit(f"{sys.argv[1]} does not come from a tt run without mismatch")
    Parameters(params.values, [ORIGIN] + params.notes).write(sys.argv[2])


if __name__ == "__main__":
    main()
