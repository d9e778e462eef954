"""Reset test of the logic in Icarus (command bench, no corners)."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "tb" / "tb_reset.sv", ROOT / "rtl" / "fritfold_logic.sv"]
TOP = "tb_reset"


def fail(message):
    print(f"logic_reset: {message}", file=sys.stderr)
    return 1


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "reset")
    folder.mkdir(parents=True, exist_ok=True)
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        return fail("iverilog or vvp is not on PATH")
    image = folder / "tb_reset.vvp"
    if image.exists():
        image.unlink()
    done = subprocess.run([iverilog, "-g2012", "-s", TOP, "-o", str(image), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not image.exists():
        return fail(f"iverilog failed:\n{done.stdout}{done.stderr}")
    done = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / "tb_reset.log").write_text(log)
    if done.returncode != 0:
        return fail(f"vvp failed ({done.returncode}):\n{log}")
    unknown = re.search(r"(?m)^unknown_outputs = (\d+)$", log)
    errors = re.search(r"(?m)^errors = (\d+)$", log)
    if not unknown or not errors:
        return fail(f"the reset bench printed no count:\n{log}")
    print(f"unknown_outputs = {unknown[1]}")
    print(f"reset_errors = {int(errors[1]) - int(unknown[1])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
