import shutil
import subprocess

import numpy as np
import pytest

from imprill import rawfile


def write_raw(path, names, table, flags="real", points=None, count=None):
    points = len(table) if points is None else points
    count = len(names) if count is None else count
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.asarray(table, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_known_table(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(OUT)"], [[0.0, 0.1], [1e-9, 0.2], [2e-9, 0.4]])
    waves = rawfile.read_raw(path)
    assert list(waves) == ["time", "v(out)"]
    assert waves["v(out)"] == pytest.approx([0.1, 0.2, 0.4])
    assert waves["time"] == pytest.approx([0.0, 1e-9, 2e-9])


@pytest.mark.parametrize("change", ["truncated", "no_binary", "count", "complex", "nan"])
def test_garbled_file_fails(tmp_path, change):
    path = tmp_path / "bad.raw"
    table = [[0.0, 1.0], [1.0, 2.0]]
    if change == "count":
        write_raw(path, ["time", "v(a)"], table, count=3)
    elif change == "complex":
        write_raw(path, ["time", "v(a)"], table, flags="complex")
    elif change == "nan":
        write_raw(path, ["time", "v(a)"], [[0.0, 1.0], [1.0, float("nan")]])
    else:
        write_raw(path, ["time", "v(a)"], table)
        data = path.read_bytes()
        path.write_bytes(data[:-4] if change == "truncated" else data.replace(b"Binary:\n", b"Data:\n"))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_raw(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        rawfile.read_raw(tmp_path / "none.raw")


def test_ngspice_divider(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "divider.sp"
    deck.write_text("""divider
V1 a 0 PWL(0 0 1n 1)
R1 a b 3k
R2 b 0 1k
.control
tran 0.1n 1n
write divider.raw v(b) i(v1)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    waves = rawfile.read_raw(tmp_path / "divider.raw")
    assert waves["time"][-1] == pytest.approx(1e-9)
    assert waves["v(b)"][-1] == pytest.approx(0.25)
    assert waves["i(v1)"][-1] == pytest.approx(-0.25e-3)
