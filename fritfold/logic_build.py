"""Build the Icarus image of the logic that ngspice's d_cosim loads, and optionally run the demo deck."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "fritfold_cosim.sv", ROOT / "rtl" / "fritfold_logic.sv"]
TOP = "fritfold_cosim"
OUT = ROOT / "build" / "logic"
IMAGE = OUT / "fritfold_cosim.vvp"
DEMO = ROOT / "benches" / "cosim_demo.sp"
# the demo's figures: cal_done at the 22nd falling edge after rst_n rises, the first valid code
# two edges later, trim1 from det = 0, 1, 0, 1 (MSB first), and code 42 from g = 111111
DEMO_EXPECTED = {"cal_done_cycle": 22, "valid_cycle": 24, "trim1_code": 5, "code_bit5": 1,
                 "code_bit0": 0, "range_flag1": 0}


class BuildError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BuildError(f"{name} is not on PATH")
    return path


def build(out=OUT):
    """Compile the co-simulation wrapper and the engine; return the image's path."""
    out.mkdir(parents=True, exist_ok=True)
    image = out / IMAGE.name
    if image.exists():
        image.unlink()
    cmd = [tool("iverilog"), "-g2012", "-Wall", "-s", TOP, "-o", str(image), *map(str, SOURCES)]
    done = subprocess.run(cmd, capture_output=True, text=True)
    (out / "iverilog.log").write_text(" ".join(cmd) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not image.exists():
        raise BuildError(f"iverilog failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return image


def figures(text):
    """The 'name = number' lines that ngspice printed."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        found[match[1]] = float(match[2])
    return found


def run_demo(out=OUT):
    """Run the demo deck with $ROOT filled in; return its figures, or raise on any failure."""
    folder = out / "demo"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "cosim_demo.sp"
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, "sky130A").is_dir():
        raise BuildError("PDK_ROOT does not name a folder holding sky130A")
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), DEMO.read_text())
    deck.write_text(re.sub(r"\$PDK_ROOT\b|\$\{PDK_ROOT\}", pdk, text))
    # the kit's models need ngspice's HSPICE compatibility, as signoff sets it
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run([tool("ngspice"), "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, env=env)
    log = done.stdout + done.stderr
    (folder / "cosim_demo.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)^\s*error|fatal|mismatched XSPICE|already run|shim failed|Unable to find", line)]
    if done.returncode != 0 or bad:
        raise BuildError(f"ngspice failed on the demo ({done.returncode}): {bad[:5]}; see {folder / 'cosim_demo.log'}")
    found = figures(log)
    missing = [name for name in DEMO_EXPECTED if name not in found]
    if missing:
        raise BuildError(f"the demo printed no {missing}; see {folder / 'cosim_demo.log'}")
    wrong = {name: found[name] for name, want in DEMO_EXPECTED.items() if round(found[name]) != want}
    for name in DEMO_EXPECTED:
        print(f"{name} = {found[name]:g}")
    if wrong:
        raise BuildError(f"demo figures differ from {DEMO_EXPECTED}: {wrong}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--demo", action="store_true", help="also run benches/cosim_demo.sp")
    args = parser.parse_args(argv)
    try:
        image = build()
        print(f"image = {image}")
        if args.demo:
            run_demo()
    except BuildError as error:
        print(f"logic_build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
