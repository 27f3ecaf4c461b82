# =============================================================================
# cli.py  Command line of the post scripts
# =============================================================================

import argparse
import os


class UsageError(Exception):
    pass


def bench_arguments(prog, description, benches, holding, argv=None):
    """The bench, its run folder and the supply voltage, from the command line or signoff's environment."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help=f"run folder holding {holding} (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"),
                        help="supply voltage in V (default $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    if not arguments.folder:
        raise UsageError(f"{arguments.bench}: no run folder given and SIGNOFF_DIR is not set")
    try:
        vdd = float(arguments.vdd)
    except (TypeError, ValueError):
        raise UsageError(f"{arguments.bench}: supply voltage {arguments.vdd!r} is not a number "
                         "(set SIGNOFF_VDD or --vdd)") from None
    if not vdd > 0:
        raise UsageError(f"{arguments.bench}: supply voltage {vdd} V is not positive")
    return arguments, vdd
