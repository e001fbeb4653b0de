"""Start-up search at one baseline: ilocap_cal in d_cosim drives the transistors."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilocap.bench import Setup, capdac_at  # noqa: E402
from ilocap.search import compile_logic, run_search  # noqa: E402


def main() -> None:
    setup = Setup.from_environment()
    cx = float(os.environ["SIGNOFF_CX"])
    compile_logic(setup)
    search = run_search(setup, cx)
    cz = capdac_at(setup, search.code)
    print(f"code = {search.code}")
    print(f"range = {search.range_flag}")
    print(f"cz_ff = {cz * 1e15:.4f}")
    print(f"cpu_s = {search.cpu:.1f}")
    print(f"resid_ff = {(cx - cz) * 1e15:.4f}")


if __name__ == "__main__":
    main()
