import sys
from pathlib import Path

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS.parent))
sys.path.insert(0, str(TESTS / "cases"))


def run_cli(argv, capsys):
    """Run the measure command; return its exit code, printed figures and stderr."""
    from measure.__main__ import main

    code = main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    return code, figures, err
