import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.__main__ import main

# the raw files are in the run's own folder
os.chdir(os.environ.get("SIGNOFF_DIR", "."))
sys.exit(main(sys.argv[1:]))
