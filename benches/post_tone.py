import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.__main__ import main as measure_main


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "tone_hz.txt")) as stream:
        tone_hz = float(stream.read().split()[-1])
    return measure_main(["tone", os.path.join(folder, "tone.raw"), "--f0", f"{tone_hz!r}",
                         "--vin-pp", "0.03", "--release", "1e-3"])


if __name__ == "__main__":
    sys.exit(main())
