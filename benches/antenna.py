# kit antenna rules on every drawn block and on the macro, from Magic's extraction
import functools
import os
import re
import subprocess
import sys

root = os.getcwd()
folder = os.environ.get("SIGNOFF_DIR", os.path.join(root, "build", "antenna"))
cells = {"okestag_core": "core", "okestag_bias": "bias", "okestag_buffer": "buffer", "okestag": "macro"}
magicrc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")


def fail(message):
    print(f"antenna: {message}")
    sys.exit(1)


def devices(ext_folder, cell):
    """Devices of a cell and everything below it, from Magic's .ext files."""
    @functools.lru_cache(None)
    def count(name):
        with open(os.path.join(ext_folder, f"{name}.ext")) as stream:
            lines = stream.read().splitlines()
        total = 0
        for index, line in enumerate(lines):
            if line.startswith(("device ", "fet ")):
                total += 1
            elif line.startswith("use "):
                copies = 1
                if index + 1 < len(lines) and lines[index + 1].startswith("array "):
                    x0, x1, _, y0, y1 = (int(value) for value in lines[index + 1].split()[1:6])
                    copies = (abs(x1 - x0) + 1) * (abs(y1 - y0) + 1)
                total += copies * count(line.split()[1])
        return total
    return count(cell)


def netlist_devices(path, cell):
    with open(path) as stream:
        text = stream.read()
    body = re.search(rf"^\.subckt {cell}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        fail(f"{path} holds no subcircuit {cell}")
    return sum(1 for line in body.group(0).splitlines() if line[:1] in "XxMm")


# the four checks are independent, so they run side by side
runs = {}
for cell in cells:
    gds = os.path.join(root, "build", "layout", f"{cell}.gds")
    if not os.path.exists(gds) or os.path.getsize(gds) == 0:
        fail(f"build/layout/{cell}.gds is missing")
    environment = dict(os.environ, CELL=cell, FOLDER=os.path.join(folder, cell))
    log = open(os.path.join(folder, f"{cell}.log"), "w")
    runs[cell] = (subprocess.Popen(["magic", "-dnull", "-noconsole", "-rcfile", magicrc,
                                    os.path.join(root, "scripts", "antenna.tcl")],
                                   stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment), log)

counts = {}
for cell, (process, log) in runs.items():
    if process.wait() != 0:
        fail(f"magic failed on {cell}")
    log.close()
    with open(os.path.join(folder, f"{cell}.log")) as stream:
        text = stream.read()
    if not re.search(r"^antennacheck finished", text, re.MULTILINE):
        fail(f"no result for {cell}")
    counts[cell] = len(re.findall(r"^Antenna violation detected", text, re.MULTILINE))

# the checked GDS must be the circuit that signoff extracted, so their devices are counted
drawn = devices(os.path.join(folder, "okestag"), "okestag")
extracted = netlist_devices(os.environ["SIGNOFF_NETLIST"], "okestag")
if drawn != extracted:
    fail(f"Magic found {drawn} devices in the macro's GDS against {extracted} in the extracted netlist")

for cell, name in cells.items():
    print(f"{name}_violations = {counts[cell]}")
print(f"macro_devices = {drawn}")
