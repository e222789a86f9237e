import argparse
import sys

from .bench import bench_main
from .sweep import sweep_main


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m virga_model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="fit the model at the signoff corner, then compare it with the transistors")
    sweep = commands.add_parser("sweep", help="every code over temperature and supply with fitted cards")
    sweep.add_argument("--fit", required=True, help="output folder of signoff sim ... model")
    sweep.add_argument("--corner", default="tt,ss,ff", help="corners, with commas between them")
    sweep.add_argument("--out", required=True, help="folder for the tables and summary.txt")
    arguments = parser.parse_args(argv)

    if arguments.command == "bench":
        return bench_main()
    return sweep_main(arguments.fit, arguments.corner.split(","), arguments.out)


sys.exit(main())
