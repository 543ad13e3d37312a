import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from imprill.dwa import bits_of, reference_selection, thermometer, word_of

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "dwa_cosim.sp"
DVDD = 1.2

# Codes applied by the deck, one a cycle, and its enable
THERM = [0b0011111, 0b0000011, 0b0111111, 0b0011111, 0b0111111, 0b0000001, 0b0000001,
         0b0000000, 0b0001011, 0b0111111, 0b0001011, 0b1011111, 0b0000001, 0b0000000,
         0b1011111, 0b0001011, 0b0000011, 0b0000011, 0b0001111, 0b0000101, 0b0000111,
         0b0000001, 0b0000111, 0b0111111, 0b1111111, 0b1111111, 0b0011111, 0b0000011,
         0b0001111, 0b1111111, 0b0000101, 0b0000000, 0b0000111, 0b0000001, 0b0001111,
         0b1111111, 0b0011111, 0b1111111, 0b0001111, 0b0000001]
ENABLE = [1] * 28 + [0] * 4 + [1] * 8

# The synchroniser holds the pointer at 0 until the second rising edge after
# rst_n rises (cycle 3), so the reference starts there.
FIRST_COUNTED = 3

SAMPLE = re.compile(r"^sample (\d+) therm (\d+) enable (\d+) sel (\d+) held (\d+) dout (\d+)\s*$",
                    re.M)


def run_deck(folder, logic_delay):
    subprocess.run(["make", "cosim"], cwd=ROOT, check=True)

    header = folder / "header.spice"
    header.write_text(f".param dvdd={DVDD}\n")
    title, body = DECK.read_text().split("\n", 1)
    body = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), body)
    body, found = re.subn(r"(?m)^\.param logic_delay=\S+$", f".param logic_delay={logic_delay}", body)
    assert found == 1
    deck = folder / "dwa_cosim.sp"
    deck.write_text(f"{title}\n.include {header}\n{body}")

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "error" not in result.stderr.lower(), result.stderr[-2000:]

    samples = [tuple(int(field) for field in match) for match in SAMPLE.findall(result.stdout)]
    assert [sample[0] for sample in samples] == list(range(len(THERM))), result.stdout[-2000:]
    return samples


# The slow delay checks that sel settles before the falling edge, the short
# one that nothing moves after it.
@pytest.mark.parametrize("logic_delay", ["3.2n", "0.1n"])
def test_cosimulated_selection_matches_the_reference(tmp_path, logic_delay):
    samples = run_deck(tmp_path, logic_delay)
    therm = [sample[1] for sample in samples]
    enable = [sample[2] for sample in samples]
    sel = [sample[3] for sample in samples]
    held = [sample[4] for sample in samples]
    dout = [sample[5] for sample in samples]
    assert therm == THERM
    assert enable == ENABLE

    codes = [bits_of(word) for word in THERM]
    counts = [int(code.sum()) for code in codes]

    # Pointer held in reset
    for cycle in range(FIRST_COUNTED):
        assert sel[cycle] == word_of(thermometer(counts[cycle])), cycle

    expected = reference_selection(codes[FIRST_COUNTED:], enable=ENABLE[FIRST_COUNTED:])
    got = [bits_of(word) for word in sel[FIRST_COUNTED:]]
    wrong = [FIRST_COUNTED + cycle for cycle in range(len(got))
             if not np.array_equal(got[cycle], expected[cycle])]
    assert wrong == []
    assert held == sel

    # Count registered on the rising edge
    assert dout[:FIRST_COUNTED + 1] == [0] * (FIRST_COUNTED + 1)
    assert dout[FIRST_COUNTED + 1:] == counts[FIRST_COUNTED:-1]
