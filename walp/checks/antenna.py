import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from walp import kit

SCRIPT = Path(__file__).with_name("antenna.tcl")
# Magic prints these as it goes; without both, antennacheck did not run on an extraction
STEPS = ("Running antenna checks.", "antennacheck finished.")
COUNT = re.compile(r"^antenna_violations = (\d+)$", re.MULTILINE)
TIME_LIMIT = 600


class AntennaError(Exception):
    pass


def magicrc(pdk_root=None, pdk=None):
    root = kit.kit_root(pdk_root, pdk)
    path = root / "libs.tech" / "magic" / f"{root.name}.magicrc"
    if not path.is_file():
        raise AntennaError(f"no magicrc at {path}")
    return path


def check(gds, cell, pdk_root=None, pdk=None):
    """Number of antenna violations that Magic finds in cell of gds; raises when the check cannot run."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise AntennaError(f"no GDS {gds}")
    environment = dict(os.environ, WALP_GDS=str(gds), WALP_CELL=cell)
    with tempfile.TemporaryDirectory(prefix="walp_antenna.") as folder:
        try:
            result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc(pdk_root, pdk)),
                                     str(SCRIPT)], cwd=folder, env=environment, capture_output=True, text=True,
                                    timeout=TIME_LIMIT)
        except FileNotFoundError:
            raise AntennaError("magic is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise AntennaError(f"magic did not finish within {TIME_LIMIT} s") from None
    output = result.stdout + result.stderr
    found = COUNT.findall(output)
    if result.returncode not in (0, 1) or len(found) != 1 or any(step not in output for step in STEPS):
        raise AntennaError(f"magic exited with {result.returncode} without a complete antenna check:\n"
                           f"{output[-1500:]}")
    violations = int(found[0])
    if (violations > 0) != (result.returncode == 1):
        raise AntennaError(f"magic exited with {result.returncode} after {violations} violations")
    return violations, output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m walp.checks.antenna")
    parser.add_argument("gds")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        violations, output = check(arguments.gds, arguments.cell)
    except (AntennaError, kit.KitError) as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 2
    print(f"{arguments.cell}: {violations} antenna violations")
    if violations:
        print("\n".join(line for line in output.splitlines() if "ntenna" in line), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
