import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The bench goes first so that its timescale carries over to the RTL
SOURCES = [ROOT / "benches" / "dwa_reset.sv", ROOT / "rtl" / "dwa.sv"]
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.M)


class BenchError(Exception):
    pass


def run(command, folder, step):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{step} did not finish within 300 s")
    output = result.stdout + result.stderr
    (folder / f"{step}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{step} exited with {result.returncode}\n{output[-3000:]}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dwa_reset"))
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for source in SOURCES:
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    image = folder / "dwa_reset.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-s", "dwa_reset", "-o", str(image), *map(str, SOURCES)],
        folder, "iverilog")
    output = run(["vvp", "-n", str(image)], folder, "vvp")
    print(output, end="")

    figures = FIGURE.findall(output)
    if len(figures) != 1:
        raise BenchError(f"the simulation printed {len(figures)} unknown_outputs lines, not one")


if __name__ == "__main__":
    try:
        main()
    except (OSError, BenchError) as error:
        print(f"dwa_reset: {error}", file=sys.stderr)
        sys.exit(1)
