"""The generated netlists and decks are the ones their generators write now."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("generator, path", [("gen_clkgen.py", "cells/clkgen.spice"),
                                             ("gen_trim_array.py", "cells/trim_array.spice"),
                                             ("gen_ota1_bench.py", "benches/ota1.sp")])
def test_generated_file_is_current(generator, path):
    written = subprocess.run([sys.executable, str(ROOT / "tools" / generator), "--stdout"],
                             check=True, capture_output=True, text=True).stdout
    assert written == (ROOT / path).read_text(), f"run tools/{generator}"
